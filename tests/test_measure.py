import math

import numpy as np
import pytest

from newsa import measure
from newsa.measure import MeasureError


def square(t, period, duty, delay=0.0, high=1.2):
    phase = ((t - delay) / period) % 1.0
    return np.where(phase < duty, high, 0.0)


# waveform files

def test_load_wrdata_reads_columns(tmp_path):
    t = np.linspace(0, 1e-6, 11)
    path = tmp_path / "w.txt"
    np.savetxt(path, np.column_stack([t, 2 * t, -t]))
    time, waves = measure.load_wrdata(path, ["a", "b"])
    assert np.allclose(waves["a"], 2 * t)
    assert np.allclose(waves["b"], -t)


def test_load_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        measure.load_wrdata(tmp_path / "none.txt", ["a"])


def test_load_wrdata_garbled(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("0 1\n1e-9 x\n")
    with pytest.raises(MeasureError):
        measure.load_wrdata(path, ["a"])


def test_load_wrdata_wrong_column_count(tmp_path):
    path = tmp_path / "w.txt"
    np.savetxt(path, np.zeros((4, 4)))  # three vectors where one is named
    with pytest.raises(MeasureError):
        measure.load_wrdata(path, ["a"])


def test_load_wrdata_nan(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("0 1\n1e-9 nan\n")
    with pytest.raises(MeasureError):
        measure.load_wrdata(path, ["a"])


# edges and samples

def test_crossings_rise_and_fall_are_not_swapped():
    t = np.linspace(0, 10e-9, 10001)
    v = square(t, 4e-9, 0.25, delay=1e-9)
    rises = measure.crossings(t, v, 0.6, "rise")
    falls = measure.crossings(t, v, 0.6, "fall")
    assert rises[0] == pytest.approx(1e-9, abs=2e-12)
    assert falls[0] == pytest.approx(2e-9, abs=2e-12)


def test_crossings_interpolates():
    t = np.array([0.0, 1.0])
    v = np.array([0.0, 1.0])
    assert measure.crossings(t, v, 0.25, "rise")[0] == pytest.approx(0.25)


def test_sample_outside_record_fails():
    with pytest.raises(MeasureError):
        measure.sample([0, 1], [0, 1], [2])


def test_held_samples_read_after_falling_edge():
    t = np.linspace(0, 100e-9, 100001)
    clock = square(t, 10e-9, 0.5)
    outp = t * 1e7
    outn = np.zeros_like(t)
    times, values = measure.held_samples(t, clock, outp, outn, 0.6, 1e-9, 0.0)
    assert times[0] == pytest.approx(6e-9, abs=1e-11)
    assert values[0] == pytest.approx(0.06, abs=1e-4)


# spectra

def test_tone_amplitude_is_not_doubled():
    n = 128
    x = 0.5 * np.sin(2 * np.pi * 2 * np.arange(n) / n)
    assert abs(measure.tone(x, 2)) == pytest.approx(0.5, rel=1e-9)


def test_thd_of_known_harmonic():
    n = 128
    k = np.arange(n)
    x = np.sin(2 * np.pi * 2 * k / n) + 0.01 * np.sin(2 * np.pi * 6 * k / n)
    assert measure.thd_dbc(x, 2) == pytest.approx(-40.0, abs=0.01)


def test_thd_adds_harmonic_powers():
    n = 128
    k = np.arange(n)
    x = np.sin(2 * np.pi * 2 * k / n) + 0.01 * np.sin(2 * np.pi * 4 * k / n) + 0.01 * np.cos(2 * np.pi * 10 * k / n)
    assert measure.thd_dbc(x, 2) == pytest.approx(-40.0 + 10 * math.log10(2), abs=0.01)


def test_thd_ignores_non_harmonic_bins():
    n = 128
    k = np.arange(n)
    x = np.sin(2 * np.pi * 2 * k / n) + 0.1 * np.sin(2 * np.pi * 5 * k / n) + 1e-3 * np.sin(2 * np.pi * 4 * k / n)
    assert measure.thd_dbc(x, 2) == pytest.approx(-60.0, abs=0.01)


def test_thd_rejects_short_or_bad_records():
    with pytest.raises(MeasureError):
        measure.thd_dbc([1.0, 2.0], 1)
    with pytest.raises(MeasureError):
        measure.thd_dbc(np.full(64, np.nan), 2)
    with pytest.raises(MeasureError):
        measure.tone(np.ones(64), 40)


def test_gain_db():
    assert measure.gain_db(0.4, 0.1) == pytest.approx(12.0412, abs=1e-3)
    assert measure.gain_db(0.1, 0.4) == pytest.approx(-12.0412, abs=1e-3)
    with pytest.raises(MeasureError):
        measure.gain_db(1.0, 0.0)


# bandwidth

def one_pole_db(frequencies, corner, dc_db):
    return dc_db - 10 * np.log10(1 + (np.asarray(frequencies) / corner) ** 2)


def test_bandwidth_of_one_pole_against_dc_reference():
    frequencies = np.arange(1, 17) * 1.5625e6
    gains = one_pole_db(frequencies, 4.7e6, 12.0)
    bw = measure.bandwidth(frequencies, gains, 12.0)
    assert bw == pytest.approx(4.7e6, rel=0.03)


def test_bandwidth_against_first_tone_would_overstate():
    frequencies = np.arange(1, 17) * 1.5625e6
    gains = one_pole_db(frequencies, 4.7e6, 12.0)
    assert measure.bandwidth(frequencies, gains, gains[0]) > 5.0e6


def test_bandwidth_below_first_tone():
    frequencies = np.array([4e6, 8e6])
    bw = measure.bandwidth(frequencies, [7.0, 5.0], 12.0)
    assert bw == pytest.approx(4e6 * 3 / 5)


def test_bandwidth_never_reached_gives_top_tone():
    assert measure.bandwidth([1e6, 2e6], [12.0, 11.5], 12.0) == 2e6


def test_bandwidth_rejects_bad_input():
    with pytest.raises(MeasureError):
        measure.bandwidth([2e6, 1e6], [0.0, -4.0], 0.0)
    with pytest.raises(MeasureError):
        measure.bandwidth([1e6, 2e6], [0.0, np.nan], 0.0)
    with pytest.raises(MeasureError):
        measure.bandwidth([1e6], [0.0], 0.0)


# step response

def second_order_step(t, step_time, zeta, natural, height):
    tau = np.clip(t - step_time, 0, None)
    root = math.sqrt(1 - zeta**2)
    response = 1 - np.exp(-zeta * natural * tau) * (np.cos(natural * root * tau) + zeta / root * np.sin(natural * root * tau))
    return height * response


def test_overshoot_of_known_second_order_step():
    t = np.linspace(0, 1e-6, 200001)
    zeta = 0.5
    v = 0.3 + second_order_step(t, 0.2e-6, zeta, 2 * np.pi * 20e6, 0.2)
    expected = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta**2))
    result = measure.overshoot_pct(t, v, 0.2e-6, 0.1e-9, 50e-9, 100e-9)
    assert result == pytest.approx(expected, rel=0.03)


def test_overshoot_of_falling_step_has_the_same_sign():
    t = np.linspace(0, 1e-6, 200001)
    v = 0.5 - second_order_step(t, 0.2e-6, 0.5, 2 * np.pi * 20e6, 0.2)
    result = measure.overshoot_pct(t, v, 0.2e-6, 0.1e-9, 50e-9, 100e-9)
    assert result == pytest.approx(16.3, abs=0.6)


def test_overshoot_averages_ripple():
    t = np.linspace(0, 1e-6, 400001)
    ripple = 0.1 * np.sign(np.sin(2 * np.pi * 400e6 * t))
    v = 0.3 + second_order_step(t, 0.2e-6, 0.9, 2 * np.pi * 20e6, 0.2) + ripple
    assert measure.overshoot_pct(t, v, 0.2e-6, 2.5e-9, 50e-9, 100e-9) < 1.0


def test_overshoot_without_step_fails():
    t = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasureError):
        measure.overshoot_pct(t, np.ones_like(t), 0.5e-6, 2.5e-9, 50e-9, 100e-9)


# settling

def test_settling_time_of_exponential():
    t = np.linspace(0, 5e-6, 50001)
    v = 0.6 * (1 - np.exp(-np.clip(t - 1e-6, 0, None) / 0.2e-6))
    result = measure.settling_time(t, v, 1e-6, 0.006, final=0.6)
    assert result == pytest.approx(0.2e-6 * math.log(100), rel=0.01)


def test_settling_time_from_either_side():
    t = np.linspace(0, 5e-6, 50001)
    rising = 1 - np.exp(-t / 0.3e-6)
    falling = 1 + np.exp(-t / 0.1e-6)
    slow = measure.settling_time(t, rising, 0.0, 0.01, final=1.0)
    fast = measure.settling_time(t, falling, 0.0, 0.01, final=1.0)
    assert slow == pytest.approx(3 * fast, rel=0.01)


def test_settling_time_never_settled_reads_infinite():
    t = np.linspace(0, 1e-6, 1001)
    v = np.cos(2 * np.pi * 10e6 * t)
    assert measure.settling_time(t, v, 0.0, 0.01, final=0.0) == math.inf


def test_settling_time_of_a_slow_drift_is_infinite():
    t = np.linspace(0, 3e-6, 3001)
    v = 0.4 + 0.02e6 * t
    assert measure.settling_time(t, v, 0.0, 0.01, final=0.45) == math.inf


def test_settling_time_needs_its_hold_at_the_end():
    t = np.linspace(0, 1e-6, 1001)
    v = np.where(t < 0.95e-6, 0.1, 0.0)
    assert measure.settling_time(t, v, 0.0, 0.01, 0.0, hold=0.1e-6) == math.inf
    assert measure.settling_time(t, v, 0.0, 0.01, 0.0, hold=0.04e-6) == pytest.approx(0.95e-6, abs=2e-9)


def test_settling_time_rejects_bad_input():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        measure.settling_time(t, np.zeros_like(t), 0.0, 0.0, 0.0)
    with pytest.raises(MeasureError):
        measure.settling_time(t, np.zeros_like(t), 0.0, 0.01, math.nan)
    with pytest.raises(MeasureError):
        measure.settling_time(t, np.zeros_like(t), 2e-6, 0.01, 0.0)


def test_settled_level_and_drift_of_a_ramp():
    t = np.linspace(0, 3e-6, 3001)
    for slope in (0.01e6, -0.01e6):
        level, drift = measure.settled_level(t, 0.4 + slope * t, 2e-6, 3e-6)
        assert level == pytest.approx(0.4 + slope * 2.5e-6, abs=1e-9)
        assert drift == pytest.approx(slope * 0.75e-6, abs=1e-9)


def test_settled_level_outside_record_fails():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        measure.settled_level(t, np.zeros_like(t), 0.5e-6, 2e-6)


# duty

def test_duties_of_known_square_wave():
    t = np.linspace(0, 100e-9, 100001)
    v = square(t, 10e-9, 0.3)
    d = measure.duties(t, v, 0.6, 10e-9, 10e-9, 5)
    assert np.allclose(d, 0.3, atol=0.005)


def trapezoids(period, high_time, count, edge=20e-12):
    points = [(0.0, 0.0)]
    for k in range(count):
        begin = k * period + 1e-9
        points += [(begin - edge / 2, 0.0), (begin + edge / 2, 1.2)]
        points += [(begin + high_time - edge / 2, 1.2), (begin + high_time + edge / 2, 0.0)]
    points.append((count * period + 1e-9, 0.0))
    t, v = np.array(points).T
    return t, v


def test_duties_resolve_a_small_step():
    t, v = trapezoids(10e-9, 3.013e-9, 10)
    d = measure.duties(t, v, 0.6, 0.0, 10e-9, 10)
    assert np.allclose(d, 0.3013, atol=1e-6)


def test_duties_start_high_and_low():
    t = np.linspace(0, 40e-9, 40001)
    v = square(t, 10e-9, 0.6, delay=-3e-9)
    d = measure.duties(t, v, 0.6, 0.0, 10e-9, 4)
    assert np.allclose(d, 0.6, atol=1e-3)
    assert np.allclose(measure.duties(t, 1.2 - v, 0.6, 0.0, 10e-9, 4), 0.4, atol=1e-3)


def test_duties_outside_record_fail():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        measure.duties(t, np.zeros_like(t), 0.6, 0.0, 10e-9, 2)


# test codes

def serial_frames(codes, period=10e-9, gap=20):
    bits = []
    for code in codes:
        bits += [(0, 0)] * gap
        bits += [(1, (code >> (5 - i)) & 1) for i in range(6)]
    bits += [(0, 0)] * gap
    t = np.linspace(0, len(bits) * period, len(bits) * 100 + 1)
    clock = square(t, period, 0.5)
    index = np.minimum((t / period).astype(int), len(bits) - 1)
    frame = np.array([bits[i][0] for i in index]) * 1.2
    data = np.array([bits[i][1] for i in index]) * 1.2
    return t, clock, frame, data


def test_decode_codes_msb_first():
    t, clock, frame, data = serial_frames([0b100101, 0b000011])
    assert measure.decode_codes(t, clock, frame, data, 0.6) == [37, 3]


def test_decode_codes_rejects_short_frame():
    t, clock, frame, data = serial_frames([5])
    frame[(t > 25.2e-8) & (t < 25.8e-8)] = 0.0
    with pytest.raises(MeasureError):
        measure.decode_codes(t, clock, frame, data, 0.6)


# worst of several

def test_worst_magnitude_in_both_orders():
    assert measure.worst_magnitude([0.1, -0.25]) == 0.25
    assert measure.worst_magnitude([-0.25, 0.1]) == 0.25
    assert measure.worst_magnitude([0.2, 0.05]) == 0.2
    assert measure.worst_magnitude([0.05, 0.2]) == 0.2
    with pytest.raises(MeasureError):
        measure.worst_magnitude([])


# averages and ringing

def test_average_is_time_weighted():
    t = np.array([0.0, 1.0, 1.1, 4.0])
    v = np.array([0.0, 0.0, 3.0, 3.0])
    assert measure.average(t, v, 2.0, 4.0) == pytest.approx(3.0)
    assert measure.average(t, v, 0.0, 1.0) == pytest.approx(0.0)


def test_average_outside_record_fails():
    with pytest.raises(MeasureError):
        measure.average([0.0, 1.0], [1.0, 1.0], 0.5, 2.0)


def test_ringing_of_damped_pulse():
    k = np.arange(200)
    kick = np.where(k >= 20, np.exp(-(k - 20) / 8.0) * np.cos(2 * np.pi * (k - 20) / 20.0), 0.0)
    values = 0.5 + 0.1 * kick
    expected = 100 * math.exp(-9 / 8.0) * math.cos(math.pi / 10)
    assert measure.ringing_pct(values, 20) == pytest.approx(expected, rel=0.01)


def test_ringing_does_not_depend_on_kick_sign():
    k = np.arange(200)
    kick = np.where(k >= 20, np.exp(-(k - 20) / 8.0) * np.cos(2 * np.pi * (k - 20) / 20.0), 0.0)
    assert measure.ringing_pct(0.5 - 0.1 * kick, 20) == pytest.approx(measure.ringing_pct(0.5 + 0.1 * kick, 20))


def test_ringing_of_monotonic_recovery_is_zero():
    k = np.arange(100)
    values = 0.5 + np.where(k >= 10, 0.05 * np.exp(-(k - 10) / 5.0), 0.0)
    assert measure.ringing_pct(values, 10) == 0.0


def test_ringing_without_kick_fails():
    with pytest.raises(MeasureError):
        measure.ringing_pct(np.full(50, 0.5), 10)


def test_block_mean_known_answer_and_short_tail():
    values = [1, 3, 2, 4, 10, 20, 7]
    assert list(measure.block_mean(values, 2)) == [2.0, 3.0, 15.0]


def test_block_mean_hides_period_jitter_but_keeps_a_slow_swing():
    jitter = 0.003 * (-1.0) ** np.arange(400)
    swing = 0.02 * np.sin(2 * np.pi * np.arange(400) / 100)
    means = measure.block_mean(jitter + swing, 8)
    assert np.max(np.abs(means - measure.block_mean(swing, 8))) < 1e-12
    assert np.max(means) == pytest.approx(0.02, rel=0.05)


def test_block_mean_longer_than_series_fails():
    with pytest.raises(measure.MeasureError):
        measure.block_mean([1.0, 2.0], 3)
    with pytest.raises(measure.MeasureError):
        measure.block_mean([1.0, 2.0], 0)
