import numpy as np
import pytest

from newsa import post
from newsa.measure import MeasureError


def clock(t, period=10e-9, high=1.2):
    return np.where((t % period) < period / 2, high, 0.0)


def write(folder, name, columns):
    np.savetxt(folder / f"{name}.txt", np.column_stack(columns))
    (folder / "run.sp").write_text("deck\n")


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    return tmp_path


def test_tone12_gain_thd_and_power(run_folder):
    t = np.arange(0, 1.5e-6 + 1e-12, 50e-12)
    out = 0.4 * np.sin(2 * np.pi * 1e6 * t) + 0.004 * np.sin(2 * np.pi * 3e6 * t)
    vdd = np.full_like(t, 1.2)
    current = np.full_like(t, -2e-3)
    write(run_folder, "tone12", [t, clock(t), 0.6 + out / 2, 0.6 - out / 2, vdd, current])
    figures = post.tone12()
    assert figures["gain_db"] == pytest.approx(12.0412, abs=0.02)
    assert figures["thd_dbc"] == pytest.approx(-40.0, abs=0.1)
    assert figures["power_mw"] == pytest.approx(2.4, rel=1e-6)


def test_tone12_short_record_fails(run_folder):
    t = np.arange(0, 1.0e-6, 50e-12)
    write(run_folder, "tone12", [t, clock(t), t, t, t, t])
    with pytest.raises(MeasureError):
        post.tone12()


def write_frames(folder, codes):
    period = 10e-9
    bits = []
    for code in codes:
        bits += [(0, 0)] * 26 + [(1, (code >> (5 - i)) & 1) for i in range(6)]
    bits += [(0, 0)] * 10
    t = np.arange(0, len(bits) * period, 0.1e-9)
    index = np.minimum((t / period).astype(int), len(bits) - 1)
    frame = np.array([bits[i][0] for i in index]) * 1.2
    data = np.array([bits[i][1] for i in index]) * 1.2
    t = t * 1.46e-6 / t[-1]
    write(folder, "testcode", [t, clock(t, period * 1.46e-6 / (len(bits) * period - 0.1e-9)), frame, data])


def test_testcode_signs(run_folder):
    write_frames(run_folder, [14, 16, 11, 21])
    figures = post.testcode()
    assert (figures["code_zero"], figures["code_plus"], figures["code_minus"]) == (16, 11, 21)
    assert figures["code_rise"] == 5
    assert figures["code_fall"] == 5


def test_gains_picks_the_worst_setting(run_folder):
    t = np.arange(0, 3.3e-6 + 1e-12, 50e-12)
    amplitude = np.where(t < 1.1e-6, 0.4, np.where(t < 2.2e-6, 0.4 * 0.98, 0.4 * 1.01))
    out = amplitude * np.sin(2 * np.pi * 1e6 * t)
    write(run_folder, "gains", [t, clock(t), 0.6 + out / 2, 0.6 - out / 2])
    figures = post.gains()
    assert figures["gain_6db"] == pytest.approx(6.0206 - 0.1755, abs=0.01)
    assert figures["gain_error_db"] == pytest.approx(0.1755, abs=0.01)


def test_testcode_needs_four_frames(run_folder):
    write_frames(run_folder, [14, 16, 11])
    with pytest.raises(MeasureError):
        post.testcode()


def show_table(devices):
    """Device rows as ngspice's show prints them, names cut to 20 characters."""
    lines = []
    for start in range(0, len(devices), 3):
        group = devices[start:start + 3]
        lines.append("     device " + " ".join(f"{name[:20]:>21}" for name, _ in group))
        for field in ("vds", "vdss", "ids"):
            lines.append(f"{field:>11} " + " ".join(f"{values[field]:>21.6e}" for _, values in group))
    return "\n".join(lines) + "\n"


def balance_log(margins, shares, means, skip=None):
    text = "Circuit: balance_dc\n"
    for level, margin, share, mean in zip(post.LEVELS, margins, shares, means):
        if level == skip:
            continue
        devices = []
        for phase in range(4):
            prefix = f"n.xbalance{phase}"
            for name in post.HOLD_DEVICES:
                low = margin if (phase, name) == (2, "xm25") else margin + 0.1
                devices.append((f"{prefix}.{name}.nsg13_lv_nmos", {"vds": 0.1 + low, "vdss": 0.1, "ids": 1e-8}))
            pair = share if phase == 1 else 0.5
            devices.append((f"{prefix}.xm27.nsg13_lv_pmos", {"vds": -0.3, "vdss": 0.1, "ids": -pair * 2e-6}))
            devices.append((f"{prefix}.xm29.nsg13_lv_pmos", {"vds": -0.3, "vdss": 0.1, "ids": -(1 - pair) * 2e-6}))
        text += f"operating point at level {level}\nout = {float(level):.6e}\nmean = {mean:.6e}\n"
        text += show_table(devices)
    return text


@pytest.mark.parametrize("margins, shares, means", [
    ([0.08, 0.03, 0.06], [0.4, 0.45, 0.25], [0.004, 0.003, 0.0015]),
    ([0.03, 0.08, 0.06], [0.25, 0.45, 0.4], [0.0015, 0.003, 0.004]),
])
def test_balance_dc_worst_margin_share_and_mean(run_folder, margins, shares, means):
    (run_folder / "run.log").write_text(balance_log(margins, shares, means))
    figures = post.balance_dc()
    assert figures["hold_margin_v"] == pytest.approx(0.03, abs=1e-6)
    assert figures["output_share"] == pytest.approx(0.25, abs=1e-6)
    assert figures["mean_move_mv"] == pytest.approx(1.5, abs=1e-6)
    assert figures["output_plus_v"] == pytest.approx(1.0)


def test_balance_dc_missing_level_or_log_fails(run_folder):
    with pytest.raises(MeasureError):
        post.balance_dc()
    (run_folder / "run.log").write_text(balance_log([0.08] * 3, [0.4] * 3, [0.0] * 3, skip="1"))
    with pytest.raises(MeasureError):
        post.balance_dc()
    (run_folder / "run.log").write_text(balance_log([0.08] * 3, [0.4] * 3, [0.0] * 3).replace("mean = ", "mean: "))
    with pytest.raises(MeasureError):
        post.balance_dc()


def test_start_time_of_a_decay():
    t = np.linspace(0, 3e-6, 3001)
    decay = np.where(t < 0.2e-6, 0.5, 0.5 * np.exp(-(t - 0.2e-6) / 0.1e-6))
    quiet = np.zeros_like(t)
    settle = post.start_time(t, [quiet, decay], 0.2e-6, 5e-3)
    assert settle == pytest.approx(0.1e-6 * np.log(100), rel=0.01)
    assert post.start_time(t, [decay, quiet], 0.2e-6, 5e-3) == pytest.approx(settle)
    assert post.start_time(t, [-decay], 0.2e-6, 5e-3) == pytest.approx(settle)


def test_start_time_unsettled_or_garbled():
    t = np.linspace(0, 3e-6, 3001)
    with pytest.raises(MeasureError):
        post.start_time(t, [np.full_like(t, 0.01)], 0.2e-6, 5e-3)
    with pytest.raises(MeasureError):
        post.start_time(t, [np.zeros(10)], 0.2e-6, 5e-3)
    with pytest.raises(MeasureError):
        post.start_time(t, [np.full_like(t, np.nan)], 0.2e-6, 5e-3)


def power_up_record(folder, held):
    t = np.arange(0, 1.2e-6 + 1e-12, 50e-12)
    out = held(t)
    write(folder, "power_up", [t, clock(t), 0.6 + out / 2, 0.6 - out / 2])


@pytest.mark.parametrize("offset", [0.004, -0.007])
def test_power_up_error_against_the_network_gain(run_folder, offset):
    expected = -0.1 * 20e3 / 5.05e3
    power_up_record(run_folder, lambda t: np.where(t < 0.5e-6, 0.0, expected + offset))
    figures = post.power_up()
    assert figures["expected_mv"] == pytest.approx(-396.04, abs=0.01)
    assert figures["error_mv"] == pytest.approx(1e3 * offset, abs=1e-3)
    assert figures["held_drift_mv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("slope", [0.02e6, -0.02e6])
def test_power_up_drifting_output_reads_its_drift(run_folder, slope):
    # 20 mV per us passes zero error inside the window, 4.2 mV between its quarters
    expected = -0.1 * 20e3 / 5.05e3
    power_up_record(run_folder, lambda t: expected + slope * (t - 1.04e-6))
    figures = post.power_up()
    assert figures["held_drift_mv"] == pytest.approx(1e3 * slope * 0.21e-6, rel=0.02)
    assert abs(figures["error_mv"]) < 0.2


def test_power_up_slow_tail_within_its_drift(run_folder):
    expected = -0.1 * 20e3 / 5.05e3
    # samples 1 ns after each falling clock edge, from 0.906 us
    power_up_record(run_folder, lambda t: expected + 0.0015 * np.exp(-(t - 0.9e-6) / 0.2e-6))
    figures = post.power_up()
    assert figures["held_drift_mv"] == pytest.approx(-0.819, abs=0.005)
    assert figures["error_mv"] == pytest.approx(0.803, abs=0.005)


def test_power_up_short_or_missing_record_fails(run_folder):
    with pytest.raises(MeasureError):
        post.power_up()
    t = np.arange(0, 1.0e-6, 50e-12)
    write(run_folder, "power_up", [t, clock(t), t, t])
    with pytest.raises(MeasureError):
        post.power_up()


def enable_step_record(folder, slow_phase, sign, slow=None, output_cm=None, duty_of=None):
    t = np.arange(0, 3.2e-6 + 1e-12, 0.25e-9) + 0.125e-9
    t[-1] = 3.2e-6
    started = np.clip(t - 0.05e-6, 0, None)
    if output_cm is None:
        output_cm = 0.6 + 0.1 * np.exp(-started / 50e-9)
    bump = np.exp(-(((t - 1.09e-6) / 10e-9) ** 2) / 2)
    stepped = t > 1.05e-6
    output = sign * (0.2 * stepped + 0.01 * bump)
    summing = sign * (0.05 * stepped + 0.004 * bump)
    columns = [t, output_cm + output / 2, output_cm - output / 2, 0.35 + summing / 2, 0.35 - summing / 2]
    columns += [np.full_like(t, 0.35), np.full_like(t, 0.35)]

    # phase 1 is kicked at 1.2 us, then swings back by a quarter of the kick
    period = 10e-9
    duty = np.full((4, t.size), 0.5)
    kick = (t >= 1.2e-6) & (t < 1.28e-6)
    rebound = (t >= 1.28e-6) & (t < 1.36e-6)
    duty[1, kick] += 0.1
    duty[1, rebound] -= 0.025
    if duty_of is not None:
        duty = duty_of(t, duty)
    for k in range(4):
        columns.append(np.where((t % period) < duty[k] * period, 1.2, 0.0))
    if slow is None:
        slow = 0.5 + 0.05 * np.exp(-started / 100e-9)
    for k in range(4):
        level = slow if k == slow_phase else np.full_like(t, 0.5)
        columns += [level, level]
    write(folder, "enable_step", columns)


@pytest.mark.parametrize("slow_phase, sign", [(0, 1), (3, -1)])
def test_enable_step_figures(run_folder, slow_phase, sign):
    enable_step_record(run_folder, slow_phase, sign)
    figures = post.enable_step()
    # 50 ns to 1 % of 0.1 V, and 100 ns to 10 mV of 50 mV, each behind its moving average
    assert figures["cm_settle_us"] == pytest.approx(0.115 + 0.005, abs=0.006)
    assert figures["internal_settle_us"] == pytest.approx(0.161 + 0.005, abs=0.006)
    assert figures["overshoot_pct"] == pytest.approx(5.0, abs=0.3)
    assert figures["loop_overshoot_pct"] == pytest.approx(8.0, abs=0.4)
    assert figures["balance_ringing_pct"] == pytest.approx(25.0, abs=1.0)


def linear_approach(t, offset, length):
    started = np.clip(t - 0.05e-6, 0, None)
    return offset * np.clip(1 - started / length, 0, None)


@pytest.mark.parametrize("slow_phase", [1, 2])
def test_enable_step_reads_a_start_past_the_input_step(run_folder, slow_phase):
    # 50 mV falling to zero over 2 us is within 10 mV from 1.6 us after enable
    t = np.arange(0, 3.2e-6 + 1e-12, 0.25e-9) + 0.125e-9
    t[-1] = 3.2e-6
    enable_step_record(run_folder, slow_phase, 1, slow=0.5 + linear_approach(t, 0.05, 2e-6))
    assert post.enable_step()["internal_settle_us"] == pytest.approx(1.6 + 0.005, abs=0.006)


def test_enable_step_output_common_mode_past_the_input_step(run_folder):
    t = np.arange(0, 3.2e-6 + 1e-12, 0.25e-9) + 0.125e-9
    t[-1] = 3.2e-6
    enable_step_record(run_folder, 0, -1, output_cm=0.6 + linear_approach(t, 0.1, 1.8e-6))
    figures = post.enable_step()
    assert figures["cm_settle_us"] == pytest.approx(1.62 + 0.005, abs=0.006)
    assert figures["internal_settle_us"] == pytest.approx(0.166, abs=0.006)


@pytest.mark.parametrize("slope", [5e3, -5e3])
def test_enable_step_slow_drift_fails(run_folder, slope):
    # 5 mV per us never settles, and inside 10 mV of the late level from 0.6 us it would pass
    t = np.arange(0, 3.2e-6 + 1e-12, 0.25e-9) + 0.125e-9
    t[-1] = 3.2e-6
    enable_step_record(run_folder, 2, 1, slow=0.5 + slope * t)
    assert post.enable_step()["internal_settle_us"] == pytest.approx(3.15)
    enable_step_record(run_folder, 2, 1, output_cm=0.6 + slope * t)
    assert post.enable_step()["cm_settle_us"] == pytest.approx(3.15)


def test_enable_step_step_and_kick_on_the_common_mode(run_folder):
    t = np.arange(0, 3.2e-6 + 1e-12, 0.25e-9) + 0.125e-9
    t[-1] = 3.2e-6
    started = np.clip(t - 0.05e-6, 0, None)
    settling = 0.5 + 0.05 * np.exp(-started / 100e-9)

    # 20 mV for 30 ns after the step or the kick is not start-up, a later bump is
    for begin in (1.05e-6, 1.2e-6):
        kicked = settling + 0.02 * ((t >= begin) & (t < begin + 30e-9))
        enable_step_record(run_folder, 1, 1, slow=kicked)
        assert post.enable_step()["internal_settle_us"] == pytest.approx(0.166, abs=0.006)
    late = settling + 0.02 * ((t >= 1.5e-6) & (t < 1.53e-6))
    enable_step_record(run_folder, 1, 1, slow=late)
    assert post.enable_step()["internal_settle_us"] == pytest.approx(1.53 - 0.05 + 0.01, abs=0.006)


def test_enable_step_duty_apart_at_the_kick_fails(run_folder):
    def apart_until(stop):
        def duty_of(t, duty):
            duty[2, t < stop] += 0.06
            return duty
        return duty_of

    enable_step_record(run_folder, 0, 1, duty_of=apart_until(0.6e-6))
    assert post.enable_step()["internal_settle_us"] == pytest.approx(0.55, abs=0.011)
    enable_step_record(run_folder, 0, 1, duty_of=apart_until(1.15e-6))
    assert post.enable_step()["internal_settle_us"] == pytest.approx(3.15)


def test_enable_step_short_record_fails(run_folder):
    enable_step_record(run_folder, 0, 1)
    path = run_folder / "enable_step.txt"
    rows = path.read_text().splitlines()
    path.write_text("\n".join(rows[: len(rows) // 2]) + "\n")
    with pytest.raises(MeasureError):
        post.enable_step()


def test_enable_step_missing_or_garbled_record_fails(run_folder):
    with pytest.raises(MeasureError):
        post.enable_step()
    enable_step_record(run_folder, 0, 1)
    path = run_folder / "enable_step.txt"
    rows = path.read_text().splitlines()
    rows[1000] = rows[1000].replace("e-01", "e-0x", 1)
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(MeasureError):
        post.enable_step()


def headroom_log(margins, held=0.41, target=0.4104):
    devices = []
    for block, names in post.SOURCES.items():
        for name in names:
            margin = margins.get(f"{block}.{name}", 0.3)
            devices.append((f"n.{block}.{name}.nsg13_lv_nmos", {"vds": -(0.15 + margin), "vdss": 0.15, "ids": -2e-6}))
    return f"held_diff_v = {held:.6e}\ntarget_diff_v = {target:.6e}\n" + show_table(devices)


@pytest.mark.parametrize("margins", [
    {"xramp.xm7": -0.04, "xintegrator.xm19": 0.05},
    {"xramp.xm7": 0.05, "xintegrator.xm19": -0.04},
])
def test_headroom_least_margin_in_both_orders(run_folder, margins):
    (run_folder / "run.log").write_text(headroom_log(margins))
    assert post.headroom()["min_margin_v"] == pytest.approx(-0.04, abs=1e-9)


def test_headroom_extreme_not_reached_fails(run_folder):
    for held in (0.3157, -0.41):
        (run_folder / "run.log").write_text(headroom_log({}, held=held))
        with pytest.raises(MeasureError):
            post.headroom()


def test_headroom_missing_or_garbled_log_fails(run_folder):
    with pytest.raises(MeasureError):
        post.headroom()
    text = headroom_log({})
    for old, new in [("n.xramp.xm6.", "n.xramp.xm66."), ("target_diff_v = ", "target_diff_v: "),
                     ("held_diff_v = 4.1", "held_diff_v = x.1")]:
        (run_folder / "run.log").write_text(text.replace(old, new))
        with pytest.raises(MeasureError):
            post.headroom()
