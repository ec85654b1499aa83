import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def _series(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value must be equal 1-d arrays of two points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds a value that is not finite")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time does not increase")
    return t, v


def load_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale: time, then one per name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable line ({error})") from None
    if table.shape[1] != 1 + len(names) or table.shape[0] < 2:
        raise MeasureError(f"{path}: {table.shape[1]} columns for {len(names)} vectors")
    time = table[:, 0]
    waves = {name: table[:, index + 1] for index, name in enumerate(names)}
    for name in names:
        _series(time, waves[name])
    return time, waves


def crossings(t, v, level, edge):
    t, v = _series(t, v)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge}")
    above = v > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[index], v[index + 1]
    fraction = (level - v0) / (v1 - v0)
    return t[index] + fraction * (t[index + 1] - t[index])


def sample(t, v, times):
    t, v = _series(t, v)
    times = np.asarray(times, dtype=float)
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise MeasureError("sampling time outside the waveform")
    return np.interp(times, t, v)


def held_samples(t, clock, outp, outn, level, delay, start):
    """Differential value held on the load after each falling clock edge past start."""
    edges = crossings(t, clock, level, "fall")
    edges = edges[edges >= start]
    edges = edges[edges + delay <= t[-1]]
    if edges.size == 0:
        raise MeasureError("no sampling edge after the start time")
    times = edges + delay
    return times, sample(t, outp, times) - sample(t, outn, times)


def spectrum(x):
    """Single-sided DFT scaled so that a sine of amplitude A reads A at its bin."""
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or x.size < 8 or not np.all(np.isfinite(x)):
        raise MeasureError("a record of at least 8 finite samples is needed")
    bins = np.fft.rfft(x) / x.size
    bins[1:] *= 2
    if x.size % 2 == 0:
        bins[-1] /= 2
    return bins


def tone(x, cycles):
    bins = spectrum(x)
    if not (isinstance(cycles, (int, np.integer)) and 0 < cycles < len(bins) - 1):
        raise MeasureError(f"tone of {cycles} cycles does not fit a record of {len(x)}")
    return bins[cycles]


def thd_dbc(x, cycles):
    """Harmonics up to the Nyquist bin against a coherently sampled fundamental."""
    bins = spectrum(x)
    fundamental = abs(tone(x, cycles))
    if fundamental == 0:
        raise MeasureError("no fundamental")
    harmonics = np.arange(2 * cycles, len(bins), cycles)
    if harmonics.size == 0:
        raise MeasureError("no harmonic below the Nyquist bin")
    power = np.sum(np.abs(bins[harmonics]) ** 2)
    return 10 * math.log10(max(power, 1e-30) / fundamental**2)


def gain_db(output_amplitude, input_amplitude):
    if input_amplitude == 0 or output_amplitude == 0:
        raise MeasureError("zero amplitude")
    return 20 * math.log10(abs(output_amplitude) / abs(input_amplitude))


def bandwidth(frequencies, gains_db, reference_db):
    """First -3 dB point against reference_db, interpolated in dB over frequency.

    A sweep whose gain never falls 3 dB gives its top frequency, a lower bound.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    gains_db = np.asarray(gains_db, dtype=float)
    if frequencies.size < 2 or frequencies.shape != gains_db.shape:
        raise MeasureError("at least two tones with one gain each are needed")
    if not (np.all(np.isfinite(gains_db)) and np.all(np.diff(frequencies) > 0)):
        raise MeasureError("gains must be finite and tones in rising order")
    target = reference_db - 3.0
    low_f, low_g = 0.0, reference_db
    for frequency, gain in zip(frequencies, gains_db):
        if gain < target:
            return low_f + (low_g - target) / (low_g - gain) * (frequency - low_f)
        low_f, low_g = frequency, gain
    return frequencies[-1]


def moving_average(t, v, window):
    """Mean over the last window at each point of a uniformly resampled record."""
    t, v = _series(t, v)
    step = window / 50
    grid = np.arange(t[0], t[-1], step)
    values = np.interp(grid, t, v)
    kernel = np.ones(50) / 50
    averaged = np.convolve(values, kernel, mode="full")[: grid.size]
    return grid[49:], averaged[49:]


def overshoot_pct(t, v, step_time, window, before, after):
    """Overshoot of a step in either direction, on the moving average over window.

    The initial level is the mean over `before` ahead of the step, the final level
    the mean over the last `after` of the record.
    """
    grid, averaged = moving_average(t, v, window)
    initial_span = (grid >= step_time - before) & (grid < step_time)
    final_span = grid >= grid[-1] - after
    if not initial_span.any() or not final_span.any():
        raise MeasureError("record too short around the step")
    initial = averaged[initial_span].mean()
    final = averaged[final_span].mean()
    height = final - initial
    if height == 0:
        raise MeasureError("no step")
    response = (averaged[grid >= step_time] - final) / height
    return max(0.0, 100 * response.max())


def settling_time(t, v, start, tolerance, final, hold=0.0):
    """Time from start until v stays within tolerance of final to the end of the record.

    A signal outside the band at the end, or inside it for less than hold, has not settled
    within the record and reads infinite.
    """
    t, v = _series(t, v)
    if tolerance <= 0 or hold < 0:
        raise MeasureError("tolerance must be positive and hold not negative")
    if not math.isfinite(final):
        raise MeasureError("final level is not finite")
    span = t >= start
    if not span.any():
        raise MeasureError("start lies after the record")
    times = t[span]
    outside = np.nonzero(np.abs(v[span] - final) > tolerance)[0]
    if outside.size == 0:
        entered = times[0]
    elif outside[-1] + 1 < times.size:
        entered = times[outside[-1] + 1]
    else:
        return math.inf
    if times[-1] - entered < hold:
        return math.inf
    return entered - start


def settled_level(t, v, start, stop):
    """Time-weighted mean of v between start and stop, and its drift over that window.

    The drift is the mean over the last quarter of the window less that over the first.
    """
    level = average(t, v, start, stop)
    quarter = (stop - start) / 4
    drift = average(t, v, stop - quarter, stop) - average(t, v, start, start + quarter)
    return level, drift


def duties(t, v, level, start, period, count):
    """Share of each period that v spends above level, from interpolated crossings."""
    t, v = _series(t, v)
    stop = start + count * period
    if stop > t[-1] * (1 + 1e-9) or start < t[0]:
        raise MeasureError("duty windows outside the record")
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    if v[0] > level:
        rises = np.concatenate([[t[0]], rises])
    if v[-1] > level:
        falls = np.concatenate([falls, [t[-1]]])
    if rises.size != falls.size or np.any(falls < rises):
        raise MeasureError("edges do not alternate")
    window_start = start + period * np.arange(count)
    window_stop = window_start + period
    overlap = np.minimum(falls[None, :], window_stop[:, None]) - np.maximum(rises[None, :], window_start[:, None])
    return np.clip(overlap, 0, None).sum(axis=1) / period


def decode_codes(t, clock, frame, data, level):
    """Codes shifted out most significant bit first, read at falling clock edges."""
    edges = crossings(t, clock, level, "fall")
    if edges.size == 0:
        raise MeasureError("no clock edge")
    framed = sample(t, frame, edges) > level
    bits = sample(t, data, edges) > level
    codes = []
    current = []
    for is_framed, bit in zip(framed, bits):
        if is_framed:
            current.append(int(bit))
        elif current:
            codes.append(current)
            current = []
    if current:
        raise MeasureError("record ends inside a frame")
    result = []
    for word in codes:
        if len(word) != 6:
            raise MeasureError(f"frame of {len(word)} bits, not 6")
        result.append(int("".join(map(str, word)), 2))
    return result


def worst_magnitude(values):
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasureError("no finite values")
    return max(abs(value) for value in values)


def average(t, v, start, stop):
    """Time-weighted mean of v between start and stop."""
    t, v = _series(t, v)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError("averaging window outside the record")
    grid = np.union1d(t[(t > start) & (t < stop)], [start, stop])
    values = np.interp(grid, t, v)
    return np.trapezoid(values, grid) / (stop - start)


def block_mean(values, size):
    """Means of consecutive blocks of size values; a short last block is dropped."""
    values = np.asarray(values, dtype=float)
    if size < 1 or values.size < size:
        raise MeasureError("block longer than the series")
    count = values.size // size
    return values[: count * size].reshape(count, size).mean(axis=1)


def ringing_pct(values, first):
    """Swing to the far side of the baseline after the largest kick, as a share of the kick.

    values is a per-period series; the baseline is the mean of values[:first].
    """
    values = np.asarray(values, dtype=float)
    if not (0 < first < values.size - 1) or not np.all(np.isfinite(values)):
        raise MeasureError("series too short or not finite")
    deviation = values - values[:first].mean()
    after = deviation[first:]
    peak_index = int(np.argmax(np.abs(after)))
    peak = after[peak_index]
    if peak == 0:
        raise MeasureError("no kick after the disturbance")
    rebound = -np.sign(peak) * after[peak_index:]
    return max(0.0, 100 * rebound.max() / abs(peak))
