import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from newsa import measure
from newsa.measure import MeasureError

PERIOD = 10e-9
HOLD_DELAY = 1e-9
STOP = {
    "tone0": 2.3e-6,
    "tone12": 1.2e-6,
    "sweep12": 1.25e-6,
    "enable_step": 3.2e-6,
    "testcode": 1.46e-6,
    "gains": 3.3e-6,
    "power_up": 1.2e-6,
    "dc_hold": 20e-6,
}

# 12 dB setting: rf of four 5 kohm units, rin of one, and the 50 ohm source
GAIN_12DB = 20e3 / (5e3 + 50)
DC_INPUT = 0.1


def _load(name, vectors, stop):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    time, waves = measure.load_wrdata(folder / f"{name}.txt", vectors)
    # a simulation that stopped early still writes what it has
    if time[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"{name}: record ends at {time[-1]:.4g} s, before {stop:.4g} s")
    return time, waves


def wall_seconds_per_us(name, stop):
    """Wall time of the run from its deck to its waveform file, per simulated microsecond."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    deck, waves = folder / "run.sp", folder / f"{name}.txt"
    if not (deck.is_file() and waves.is_file()):
        raise MeasureError("no deck or waveform file to time")
    return (waves.stat().st_mtime - deck.stat().st_mtime) / (stop * 1e6)


def _level(waves):
    supply = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    return supply / 2


def _held(time, waves, start, count):
    times, values = measure.held_samples(
        time, waves["ph0"], waves["heldp"], waves["heldn"], _level(waves), HOLD_DELAY, start
    )
    if values.size < count:
        raise MeasureError(f"{values.size} held samples after {start} s, {count} needed")
    return times[:count], values[:count]


def _duty_spread(time, waves, names, start, count):
    level = _level(waves)
    duties = [measure.duties(time, waves[name], level, start, PERIOD, count).mean() for name in names]
    return max(abs(duty - np.mean(duties)) for duty in duties)


def tone0():
    taps = [f"tap{k}" for k in range(4)]
    time, waves = _load("tone0", ["ph0", "heldp", "heldn"] + taps, STOP["tone0"])
    _, held = _held(time, waves, 1e-6, 128)
    amplitude = abs(measure.tone(held, 2))
    return {
        "thd_dbc": measure.thd_dbc(held, 2),
        "gain_db": measure.gain_db(amplitude, 0.5),
        "duty_spread": _duty_spread(time, waves, taps, 1e-6, 128),
    }


def tone12():
    time, waves = _load("tone12", ["ph0", "heldp", "heldn", "vdd", "isupply"], STOP["tone12"])
    _, held = _held(time, waves, 0.2e-6, 100)
    power = -measure.average(time, waves["vdd"] * waves["isupply"], 0.2e-6, 1.2e-6)
    return {
        "gain_db": measure.gain_db(abs(measure.tone(held, 1)), 0.1),
        "thd_dbc": measure.thd_dbc(held, 1),
        "power_mw": 1e3 * power,
    }


def sweep12():
    time, waves = _load("sweep12", ["ph0", "heldp", "heldn"], STOP["sweep12"])
    dc_step = 0.0125
    _, plus = _held(time, waves, 0.1e-6, 10)
    _, minus = _held(time, waves, 0.3e-6, 10)
    dc_gain = measure.gain_db((plus.mean() - minus.mean()) / 2, 2 * dc_step)
    _, held = _held(time, waves, 0.61e-6, 64)
    bins = measure.spectrum(held)
    frequencies = np.arange(1, 17) / (64 * PERIOD)
    gains = [measure.gain_db(abs(bins[k]), 2 * 0.004) for k in range(1, 17)]
    return {
        "dc_gain_db": dc_gain,
        "gain_1p5_db": gains[0],
        "bw_mhz": measure.bandwidth(frequencies, gains, dc_gain) / 1e6,
    }


# common modes settle to their level after 2 us, which the differential step leaves alone
SETTLE_WINDOW = 2e-6
# the 200 mV step moves the integrator common modes by up to 11 mV, and the kick puts 5 fC of
# common-mode charge on phase 1 and some, through ugb_rc, on phase 3; their cmfb removes either
# within about 50 ns, so the integrator common modes skip 0.1 us after each
DISTURBANCE_BLANK = 0.1e-6
# duties must hold their band this long before the kick to count as settled
DUTY_HOLD = 10 * PERIOD


def _common_mode_settling(name, t, v, enable, tolerance, blanks=()):
    """Settling time of a common mode against its level after SETTLE_WINDOW, infinite if it drifts."""
    level, drift = measure.settled_level(t, v, enable + SETTLE_WINDOW, t[-1])
    print(f"# {name}: {1e3 * level:.2f} mV after {SETTLE_WINDOW * 1e6:g} us, drift {1e3 * drift:.3f} mV")
    # a level that still moves by a quarter of its band there is no level to settle to
    if abs(drift) > tolerance / 4:
        return math.inf
    for begin, end in blanks:
        keep = (t < begin) | (t >= end)
        t, v = t[keep], v[keep]
    return measure.settling_time(t, v, enable, tolerance, level)


def enable_step():
    phases = range(4)
    names = ["outp", "outn", "sump", "sumn", "vgp", "vgn"] + [f"tap{k}" for k in phases]
    names += [f"int{side}{k}" for k in phases for side in "pn"]
    time, waves = _load("enable_step", names, STOP["enable_step"])
    enable, step, kick = 0.05e-6, 1.05e-6, 1.2e-6
    span = STOP["enable_step"] - enable

    # common modes
    grid, output_cm = measure.moving_average(time, (waves["outp"] + waves["outn"]) / 2, 10e-9)
    cm_settle = _common_mode_settling("output common mode", grid, output_cm, enable, 0.01)
    internal = {}
    name = "virtual-ground common mode"
    internal[name] = _common_mode_settling(name, time, (waves["vgp"] + waves["vgn"]) / 2, enable, 0.005)
    for k in phases:
        name = f"integrator {k} common mode"
        grid, integrator_cm = measure.moving_average(time, (waves[f"intp{k}"] + waves[f"intn{k}"]) / 2, PERIOD)
        blanks = [(step, step + DISTURBANCE_BLANK), (kick, kick + DISTURBANCE_BLANK)]
        internal[name] = _common_mode_settling(name, grid, integrator_cm, enable, 0.01, blanks)

    # duties against their mean, up to the kick
    count = int(round((kick - enable) / PERIOD)) - 1
    level = _level(waves)
    duties = np.array([measure.duties(time, waves[f"tap{k}"], level, enable, PERIOD, count) for k in phases])
    periods = enable + PERIOD * (np.arange(count) + 1)
    for k in phases:
        relative = duties[k] - duties.mean(axis=0)
        internal[f"phase {k} duty"] = measure.settling_time(periods, relative, enable, 0.02, 0.0, DUTY_HOLD)

    # a figure that never settles reads the whole record after enable, beyond the rows' 2 us
    for name, settle in [("output common mode", cm_settle)] + list(internal.items()):
        if not math.isfinite(settle):
            print(f"# {name} not settled within the record")
    cm_settle = min(cm_settle, span)
    internal_settle = min(max(internal.values()), span)

    # the step is read at the pins and, inside the loop, on the summing nodes
    window = time <= kick
    output = waves["outp"] - waves["outn"]
    overshoot = measure.overshoot_pct(time[window], output[window], step, 2.5e-9, 100e-9, 50e-9)
    summing = waves["sump"] - waves["sumn"]
    loop_overshoot = measure.overshoot_pct(time[window], summing[window], step, 2.5e-9, 100e-9, 50e-9)

    start = kick - 8 * PERIOD
    count = int(round((STOP["enable_step"] - start) / PERIOD)) - 1
    duties = np.array([measure.duties(time, waves[f"tap{k}"], level, start, PERIOD, count) for k in phases])
    # duties jitter by a few thousandths from period to period, so the kick's return is read on
    # means of eight periods, far shorter than the balance loop's own period
    relative = measure.block_mean(duties[1] - duties.mean(axis=0), 8)
    ringing = measure.ringing_pct(relative, 1)
    return {
        "cm_settle_us": cm_settle * 1e6,
        "internal_settle_us": internal_settle * 1e6,
        "overshoot_pct": overshoot,
        "loop_overshoot_pct": loop_overshoot,
        "balance_ringing_pct": ringing,
    }


def _held_dc(name, names, start, count):
    time, waves = _load(name, ["ph0", "heldp", "heldn"] + names, STOP[name])
    _, held = _held(time, waves, start, count)
    expected = -DC_INPUT * GAIN_12DB
    for phase, node in enumerate(names):
        late = measure.average(time, waves[node], start, time[-1])
        print(f"# balance {phase}: integrating node {1e3 * late:7.2f} mV from its reference after {start * 1e6:g} us")
    quarter = count // 4
    drift = held[-quarter:].mean() - held[:quarter].mean()
    error = held.mean() - expected
    print(f"# held output {1e3 * error:.3f} mV from the network gain over {count} samples from "
          f"{start * 1e6:g} us, drift {1e3 * drift:.3f} mV")
    return {
        "held_mv": 1e3 * held.mean(),
        "expected_mv": 1e3 * expected,
        "error_mv": 1e3 * error,
        "held_drift_mv": 1e3 * drift,
    }


BALANCE_ENABLE = 0.2e-6
START_BAND = 10e-3


def start_time(time, nodes, start, band):
    """Time after start from which every node stays within band of zero, its reference."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2 or not (time[0] <= start < time[-1]):
        raise MeasureError("record does not span the start")
    late = time > start
    outside = np.zeros(time.size, dtype=bool)
    for node in nodes:
        node = np.asarray(node, dtype=float)
        if node.shape != time.shape or not np.all(np.isfinite(node)):
            raise MeasureError("node record does not match its time axis")
        outside |= np.abs(node) > band
    outside &= late
    if outside[-1]:
        raise MeasureError("a node is outside the band at the end of the record")
    if not outside.any():
        return 0.0
    return time[np.nonzero(outside)[0][-1] + 1] - start


def balance_start():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    names = [f"hold{k}" for k in range(4)]
    result, ends = {}, []
    for level, rail in (("0", "low"), ("1", "high")):
        time, waves = measure.load_wrdata(folder / f"balance_start_{level}.txt", names)
        settle = start_time(time, [waves[name] for name in names], BALANCE_ENABLE, START_BAND)
        result[f"start_{rail}_us"] = settle * 1e6
        ends.append(np.array([waves[name][-1] for name in names]))
    result["history_mv"] = 1e3 * np.max(np.abs(ends[0] - ends[1]))
    return result


def power_up():
    return _held_dc("power_up", [], 0.9e-6, 28)


def dc_hold():
    return _held_dc("dc_hold", [f"hold{k}" for k in range(4)], 10e-6, 990)


def testcode():
    time, waves = _load("testcode", ["tclk", "tframe", "tdo"], STOP["testcode"])
    codes = measure.decode_codes(time, waves["tclk"], waves["tframe"], waves["tdo"], _level(waves))
    # frame 0 holds the synchroniser fill
    if len(codes) != 4:
        raise MeasureError(f"{len(codes)} frames decoded, 4 expected")
    zero, positive, negative = codes[1], codes[2], codes[3]
    return {
        "code_zero": zero,
        "code_plus": positive,
        "code_minus": negative,
        "code_rise": negative - zero,
        "code_fall": zero - positive,
    }


def gains():
    time, waves = _load("gains", ["ph0", "heldp", "heldn"], STOP["gains"])
    errors = []
    result = {}
    for setting, (start, nominal, amplitude) in enumerate([(0.1e-6, 1, 0.4), (1.2e-6, 2, 0.2), (2.3e-6, 4, 0.1)]):
        _, held = _held(time, waves, start, 100)
        gain = measure.gain_db(abs(measure.tone(held, 1)), amplitude)
        result[f"gain_{6 * setting}db"] = gain
        errors.append(gain - 20 * math.log10(nominal))
    result["gain_error_db"] = measure.worst_magnitude(errors)
    return result


# current sources and tails whose saturation margin the headroom rule bounds
SOURCES = {
    "xintegrator": {"xm5": "input tail", "xm3": "load", "xm4": "load", "xm9": "load reference",
                    "xm11": "cmfb tail", "xm14": "cmfb tail", "xm18": "cmfb sink", "xm19": "cmfb sink",
                    "xm20": "cross-pair tail", "xm6": "reference sink"},
    "xramp": {"xm3": "ramp source", "xm6": "ramp sink", "xm7": "ramp sink", "xm8": "sink reference",
              "xm1": "reference sink", "xm10": "cross-pair tail"},
    "xbalance": {"xm2": "reference sink", "xm5": "integrating tail", "xm8": "integrating tail",
                 "xm13": "proportional tail", "xm16": "proportional tail",
                 "xm21": "common-mode tail", "xm25": "common-mode sink", "xm26": "output tail",
                 "xm28": "output tail"},
    "xslicer": {"xmt1": "pair-1 tail", "xmt2": "pair-2 tail", "xmt3": "pair-3 tail",
                "xmb4": "bleed sink", "xmb5": "bleed sink"},
    "xservo": {"xmnref": "reference sink", "xmpt1": "sense tail", "xmpt2": "sense tail",
               "xmkp1": "sink", "xmkp2": "sink", "xmkn1": "sink", "xmkn2": "sink",
               "xmnsm": "amplifier output", "xmpmo": "amplifier output"},
    "xbias": {"xmncopy": "bench-current copy", "xmpm": "nbias source"},
}


# a held extreme further off than this would read the margins at another operating point
HELD_TOLERANCE = 0.005


def operating_points(log_text):
    """Device rows of ngspice's 'show all : vds vdss ids' for the OSDI transistors."""
    table = {}
    names = []
    for line in log_text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "device":
            names = fields[1:]
        elif fields[0] in ("vds", "vdss", "ids") and names:
            if len(fields) != len(names) + 1:
                raise MeasureError(f"show table row does not match its devices: {line.strip()}")
            for name, value in zip(names, fields[1:]):
                # ngspice cuts names to 20 characters, and devices without the parameter show ?
                if name.startswith("n.x") and not value.startswith("?"):
                    try:
                        table.setdefault(name, {})[fields[0]] = float(value)
                    except ValueError:
                        raise MeasureError(f"unreadable value {value} for {name}") from None
    return table


def headroom():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    log = folder / "run.log"
    if not log.is_file():
        raise MeasureError("no run.log to read")
    text = log.read_text()
    held = re.findall(r"^held_diff_v = (\S+)$", text, flags=re.M)
    target = re.findall(r"^target_diff_v = (\S+)$", text, flags=re.M)
    if len(held) != 1 or len(target) != 1:
        raise MeasureError("held and target differences not printed once each")
    try:
        held, target = float(held[0]), float(target[0])
    except ValueError:
        raise MeasureError("unreadable held or target difference") from None
    if abs(held - target) > HELD_TOLERANCE:
        raise MeasureError(f"integrator outputs held {held:.4f} V apart, {target:.4f} V asked")
    table = operating_points(text)
    margins = {}
    for block, devices in SOURCES.items():
        for device, role in devices.items():
            matches = [name for name in table if name.startswith(f"n.{block}.{device}.")]
            if len(matches) > 1:
                raise MeasureError(f"{block}.{device} is ambiguous in the cut names")
            key = matches[0] if matches else None
            if key is None or set(table[key]) != {"vds", "vdss", "ids"}:
                raise MeasureError(f"no operating point for {block}.{device}")
            point = table[key]
            margins[f"{block}.{device}"] = (abs(point["vds"]) - point["vdss"], abs(point["ids"]), role)
    for name, (margin, current, role) in margins.items():
        print(f"# {name:20s} {role:20s} {current * 1e6:7.2f} uA  margin {margin:6.3f} V")
    worst = min(margins, key=lambda name: margins[name][0])
    print(f"# least margin: {worst}")
    return {"min_margin_v": margins[worst][0]}


# devices whose drain is the balance's integrating node, and its output pair
HOLD_DEVICES = ("xm6", "xm9", "xm25")
OUTPUT_PAIR = ("xm27", "xm29")
LEVELS = ("-1", "0", "1")


def _device(table, prefix):
    matches = [name for name in table if name.startswith(prefix + ".")]
    if len(matches) != 1 or set(table[matches[0]]) != {"vds", "vdss", "ids"}:
        raise MeasureError(f"no single operating point for {prefix}")
    return table[matches[0]]


def balance_points(log_text):
    """Per level of balance_dc: the printed output and mean, and the device table."""
    parts = re.split(r"^operating point at level (\S+)$", log_text, flags=re.M)
    points = {}
    for level, body in zip(parts[1::2], parts[2::2]):
        values = dict(re.findall(r"^(out|mean) = (\S+)$", body, flags=re.M))
        if set(values) != {"out", "mean"}:
            raise MeasureError(f"no output or mean printed at level {level}")
        points[level] = (float(values["out"]), float(values["mean"]), operating_points(body))
    if sorted(points) != sorted(LEVELS):
        raise MeasureError(f"levels {sorted(points)} in the log, {list(LEVELS)} expected")
    return points


def balance_dc():
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    if not log.is_file():
        raise MeasureError("no run.log to read")
    points = balance_points(log.read_text())
    margins, shares = [], []
    for level in LEVELS:
        _, _, table = points[level]
        for phase in range(4):
            block = f"n.xbalance{phase}"
            margin = min(abs(_device(table, f"{block}.{name}")["vds"]) - _device(table, f"{block}.{name}")["vdss"]
                         for name in HOLD_DEVICES)
            currents = [abs(_device(table, f"{block}.{name}")["ids"]) for name in OUTPUT_PAIR]
            if sum(currents) <= 0:
                raise MeasureError(f"output pair of phase {phase} carries no current")
            share = min(currents) / sum(currents)
            margins.append(margin)
            shares.append(share)
            print(f"# level {level:>2} phase {phase}: integrating-node margin {margin:6.3f} V, output share {share:5.3f}")
    zero = points["0"][1]
    move = max(abs(points[level][1] - zero) for level in ("-1", "1"))
    return {
        "output_minus_v": points["-1"][0],
        "output_plus_v": points["1"][0],
        "hold_margin_v": min(margins),
        "output_share": min(shares),
        "mean_move_mv": 1e3 * move,
    }


BENCHES = {
    "tone0": tone0,
    "tone12": tone12,
    "sweep12": sweep12,
    "enable_step": enable_step,
    "testcode": testcode,
    "gains": gains,
    "headroom": headroom,
    "balance_dc": balance_dc,
    "balance_start": balance_start,
    "power_up": power_up,
    "dc_hold": dc_hold,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m newsa.post {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]]()
        if argv[1] in STOP:
            figures["wall_s_per_us"] = wall_seconds_per_us(argv[1], STOP[argv[1]])
    except MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
