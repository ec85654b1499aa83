"""Simulation netlist of a drawn cell from Magic's flat extraction with capacitance.

python3 layout/reduce_pex.py NETLIST EXT TARGET [--cell NAME] [--lump FF] [--tolerance PERCENT]

Magic leaves every rppd body a node of its own with only capacitors on it, and
with those nodes each matrix factorization in ngspice took about 65 times as
long. Each body is folded into its resistor's two ends, half of every coupling
to each. Its capacitance to the resistor's bulk is left out, because the kit's
rppd model already holds it (2.39 fF for 24 by 0.5 um at typical, against
Magic's 2.35 fF)."""
import argparse
import re
import shlex
import sys
from collections import defaultdict
from pathlib import Path

SCALE = {"": 1e15, "a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6, "u": 1e9}
SUFFIX = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
JUNCTION = ("as", "ad", "ps", "pd")
GROUND = "vss"
MOS = re.compile(r"sg13_\w+_[np]mos")


class ReduceError(Exception):
    pass


def femtofarads(value):
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:[eE][+-]?[0-9]+)?)([afpnu]?)f?", value.lower())
    if not match:
        raise ReduceError(f"capacitance not understood: {value}")
    number, prefix = match.groups()
    return float(number) * SCALE[prefix]


def number(value):
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:[eE][+-]?[0-9]+)?)(meg|[afpnumkg]?)", value.lower())
    if not match:
        raise ReduceError(f"value not understood: {value}")
    return float(match.group(1)) * SUFFIX[match.group(2)]


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise ReduceError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def read_netlist(path):
    cell, ports, devices, caps = None, [], [], []
    ended = False
    for line in logical_lines(Path(path).read_text()):
        # ext2spice marks some nodes with a trailing "$ **FLOATING"
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":
            if cell is not None or len(words) < 2:
                raise ReduceError(f"{path}: unexpected {line!r}")
            cell, ports = words[1], words[2:]
        elif key == ".ends":
            ended = True
        elif cell is None or ended:
            raise ReduceError(f"{path}: {words[0]} outside the subcircuit")
        elif key[0] == "x":
            *nodes, model = [word for word in words[1:] if "=" not in word]
            if not nodes:
                raise ReduceError(f"{path}: device without nodes: {line!r}")
            # the kit's transistors add overlap and fringe capacitance that the extraction holds
            if MOS.fullmatch(model) and not any(word.startswith("pre_layout=") for word in words):
                words.append("pre_layout=0")
            devices.append((" ".join(words), nodes))
        elif key[0] == "c":
            if len(words) != 4:
                raise ReduceError(f"{path}: capacitor not understood: {line!r}")
            caps.append((words[1], words[2], femtofarads(words[3])))
        else:
            raise ReduceError(f"{path}: element not understood: {line!r}")
    if cell is None or not ended:
        raise ReduceError(f"{path}: no complete subcircuit")
    return cell, ports, devices, caps


def read_bodies(path):
    """Body, bulk and both terminals of every resistor in a Magic .ext file."""
    parent = {}

    def find(name):
        while parent.get(name, name) != name:
            name = parent[name]
        return name

    records = []
    for line in Path(path).read_text().splitlines():
        words = shlex.split(line)
        if not words:
            continue
        if words[0] == "equiv" and len(words) == 3:
            parent[find(words[1])] = find(words[2])
        elif words[0] == "device" and len(words) > 2 and words[1] == "rsubckt":
            nodes = [word for word in words[7:] if "=" not in word]
            # substrate, then name, length and attributes of body and two ends
            if len(nodes) != 10:
                raise ReduceError(f"{path}: resistor record not understood: {line!r}")
            records.append((nodes[1], nodes[0], nodes[4], nodes[7]))
    return records, find


def fold_bodies(caps, records, find, fixed):
    """Caps with each floating resistor body replaced by its terminals, and the folded bodies."""
    names = defaultdict(set)
    for node in fixed | {node for pair in caps for node in pair[:2]}:
        names[find(node)].add(node)

    def spelled(name):
        spellings = names.get(find(name), set())
        if len(spellings) != 1:
            raise ReduceError(f"node {name} appears as {sorted(spellings) or 'nothing'} in the netlist")
        return next(iter(spellings))

    ends, bulks = {}, {}
    for body, bulk, first, second in records:
        if find(body) not in names:
            continue
        body = spelled(body)
        if body in fixed:
            continue
        ends[body] = [spelled(first), spelled(second)]
        bulks[body] = spelled(bulk)

    folded, bulk_fF, own_fF = [], 0.0, 0.0
    for first, second, value in caps:
        if bulks.get(first) == second or bulks.get(second) == first:
            bulk_fF += value
            continue
        left = ends.get(first, [first])
        right = ends.get(second, [second])
        share = value / (len(left) * len(right))
        for a in left:
            for b in right:
                if a != b:
                    folded.append((a, b, share))
                else:
                    own_fF += share
    return folded, set(ends), bulk_fF, own_fF


def merge_fingers(devices):
    """Fingers that share every node and size as one device with m, since each instance costs
    about as much to evaluate as a whole device."""
    groups = {}
    for line, nodes in devices:
        name, *words = line.split()
        model = [word for word in words if "=" not in word][-1]
        params = dict(word.split("=", 1) for word in words if "=" in word)
        # the kit fills in zero junction areas itself, so such fingers stay apart
        if (not MOS.fullmatch(model) or len(nodes) != 4 or "m" in params
                or any(number(params.get(key, "0")) == 0 for key in JUNCTION)):
            groups[name] = [(line, nodes, None)]
            continue
        drain, gate, source, bulk = nodes
        sizes = tuple(sorted((key, value) for key, value in params.items() if key not in JUNCTION))
        key = (model, gate, bulk, tuple(sorted((drain, source))), sizes)
        groups.setdefault(key, []).append((line, nodes, params))

    merged = []
    for members in groups.values():
        line, nodes, params = members[0]
        if len(members) == 1:
            merged.append((line, nodes))
            continue
        drain, gate, source, bulk = nodes
        totals = dict.fromkeys(JUNCTION, 0.0)
        for _, (other_drain, *_), other in members:
            # a finger turned round has its drain and source junctions swapped
            swap = other_drain != drain
            for key in JUNCTION:
                wanted = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}[key] if swap else key
                totals[key] += number(other.get(wanted, "0"))
        count = len(members)
        name = line.split()[0]
        sizes = " ".join(f"{key}={value}" for key, value in params.items() if key not in JUNCTION + ("pre_layout",))
        junctions = " ".join(f"{key}={totals[key] / count:.6g}" for key in JUNCTION)
        merged.append((f"{name} {drain} {gate} {source} {bulk} {line.split()[5]} {sizes} {junctions} m={count}"
                       + (f" pre_layout={params['pre_layout']}" if "pre_layout" in params else ""), nodes))
    return merged


def lump(caps, limit):
    moved = []
    for first, second, value in caps:
        if GROUND not in (first, second) and value < limit:
            moved += [(first, GROUND, value), (second, GROUND, value)]
        else:
            moved.append((first, second, value))
    return moved


def merge(caps):
    pairs = defaultdict(float)
    for first, second, value in caps:
        if first == second or value == 0:
            continue
        pairs[tuple(sorted((first, second)))] += value
    return [(first, second, value) for (first, second), value in sorted(pairs.items())]


def net_totals(caps):
    totals = defaultdict(float)
    for first, second, value in caps:
        totals[first] += value
        totals[second] += value
    return totals


def reduce(netlist, ext, limit=0.0, tolerance=1.0):
    cell, ports, devices, caps = read_netlist(netlist)
    records, find = read_bodies(ext)
    if not records and not caps:
        raise ReduceError(f"{netlist}: no capacitance to reduce")
    fixed = set(ports) | {node for _, nodes in devices for node in nodes}
    folded, bodies, bulk_fF, own_fF = fold_bodies(caps, records, find, fixed)

    floating = {node for pair in folded for node in pair[:2]} - fixed
    if floating:
        raise ReduceError(f"nodes with only capacitors: {' '.join(sorted(floating))}")

    reduced = merge(lump(folded, limit))
    merged = merge_fingers(devices)
    before, after = net_totals(folded), net_totals(reduced)
    for net, total in before.items():
        if net == GROUND:
            continue
        if abs(after.get(net, 0.0) - total) > max(tolerance / 100 * total, 1e-6):
            raise ReduceError(f"{net}: {after.get(net, 0.0):.4f} fF after reduction against {total:.4f} fF")
    summary = {
        "magic_fF": sum(value for _, _, value in caps),
        "bodies": len(bodies),
        "bulk_fF": bulk_fF,
        "own_fF": own_fF,
        "caps_before": len(caps),
        "caps_after": len(reduced),
        "devices_before": len(devices),
        "devices_after": len(merged),
    }
    return cell, ports, merged, reduced, summary


def write(path, cell, ports, devices, caps, summary, limit):
    lines = [
        f"* {cell}, Magic's extraction of {summary['magic_fF']:.1f} fF with {summary['bodies']} rppd bodies folded",
        f"* into their ends, less {summary['bulk_fF']:.1f} fF to their bulk that the model holds and "
        f"{summary['own_fF']:.1f} fF to their own ends;",
        f"* {summary['caps_before']} capacitors to {summary['caps_after']}, {summary['devices_before']} devices "
        f"to {summary['devices_after']} with parallel fingers joined",
    ]
    if limit > 0:
        lines.append(f"* couplings under {limit:g} fF moved to {GROUND}")
    lines.append(f".subckt {cell} {' '.join(ports)}")
    lines += [line for line, _ in devices]
    lines += [f"C{index} {first} {second} {value:.6g}f" for index, (first, second, value) in enumerate(caps)]
    lines.append(f".ends {cell}")
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv):
    parser = argparse.ArgumentParser(description="fold rppd bodies and lump small couplings of a Magic extraction")
    parser.add_argument("netlist")
    parser.add_argument("ext")
    parser.add_argument("target")
    parser.add_argument("--cell", help="subcircuit name to write, by default the extracted one")
    parser.add_argument("--lump", type=float, default=0.0, help="couplings under this many fF go to ground")
    parser.add_argument("--tolerance", type=float, default=1.0, help="percent of each net's capacitance")
    args = parser.parse_args(argv)
    try:
        cell, ports, devices, caps, summary = reduce(args.netlist, args.ext, args.lump, args.tolerance)
    except (ReduceError, OSError) as error:
        raise SystemExit(f"reduce_pex: {error}")
    write(args.target, args.cell or cell, ports, devices, caps, summary, args.lump)
    print(f"{args.target}: {summary['bodies']} bodies folded, {summary['bulk_fF'] + summary['own_fF']:.1f} of "
          f"{summary['magic_fF']:.1f} fF left out, {summary['caps_before']} capacitors to {summary['caps_after']}, "
          f"{summary['devices_before']} devices to {summary['devices_after']}")


if __name__ == "__main__":
    main(sys.argv[1:])
