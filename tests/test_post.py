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


def test_testcode_signs(run_folder):
    period = 10e-9
    codes = [14, 16, 11, 21]
    bits = []
    for code in codes:
        bits += [(0, 0)] * 26 + [(1, (code >> (5 - i)) & 1) for i in range(6)]
    bits += [(0, 0)] * 10
    t = np.arange(0, len(bits) * period, 0.1e-9)
    index = np.minimum((t / period).astype(int), len(bits) - 1)
    frame = np.array([bits[i][0] for i in index]) * 1.2
    data = np.array([bits[i][1] for i in index]) * 1.2
    t = t * 1.46e-6 / t[-1]
    write(run_folder, "testcode", [t, clock(t, period * 1.46e-6 / (len(bits) * period - 0.1e-9)), frame, data])
    figures = post.testcode()
    assert (figures["code_zero"], figures["code_plus"], figures["code_minus"]) == (16, 11, 21)
    assert figures["code_rise"] == 5
    assert figures["code_fall"] == 5


def test_gains_picks_the_worst_setting(run_folder):
    t = np.arange(0, 3.6e-6 + 1e-12, 50e-12)
    amplitude = np.where(t < 1.2e-6, 0.4, np.where(t < 2.4e-6, 0.4 * 0.98, 0.4 * 1.01))
    out = amplitude * np.sin(2 * np.pi * 1e6 * t)
    write(run_folder, "gains", [t, clock(t), 0.6 + out / 2, 0.6 - out / 2])
    figures = post.gains()
    assert figures["gain_6db"] == pytest.approx(6.0206 - 0.1755, abs=0.01)
    assert figures["gain_error_db"] == pytest.approx(0.1755, abs=0.01)


def test_testcode_needs_four_frames(run_folder):
    period = 10e-9
    bits = []
    for code in [14, 16, 11]:
        bits += [(0, 0)] * 26 + [(1, (code >> (5 - i)) & 1) for i in range(6)]
    bits += [(0, 0)] * 10
    t = np.arange(0, len(bits) * period, 0.1e-9)
    index = np.minimum((t / period).astype(int), len(bits) - 1)
    frame = np.array([bits[i][0] for i in index]) * 1.2
    data = np.array([bits[i][1] for i in index]) * 1.2
    t = t * 1.46e-6 / t[-1]
    write(run_folder, "testcode", [t, clock(t, period * 1.46e-6 / (len(bits) * period - 0.1e-9)), frame, data])
    with pytest.raises(MeasureError):
        post.testcode()
