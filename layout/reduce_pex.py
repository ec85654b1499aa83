"""Simulation netlist of a drawn cell from Magic's flat extraction with capacitance.

python3 layout/reduce_pex.py NETLIST EXT TARGET [--cell NAME] [--join] [--keep NET ...]
    [--sections N] [--lump FF] [--tolerance PERCENT]

Magic leaves every rppd body a node of its own with only capacitors on it, and
with those nodes each matrix factorization in ngspice took about 65 times as
long. Each body is folded into its resistor's two ends, half of every coupling
to each. Its capacitance to the resistor's bulk is left out, because the kit's
rppd model already holds it (2.39 fF for 24 by 0.5 um at typical, against
Magic's 2.35 fF).

With --join, the straight segments of a long drawn resistor become one rppd of
the summed length, since each segment is an r3_cmc device with a thermal node
of its own. The joined device has the schematic's resistance, which lacks the
two end resistances of every inner joint (2 x 35 ohm um / w, 140 ohm at
0.5 um), and the model's body capacitance of the summed length, which lacks
one head per joint (0.11 fF at 0.5 um). The capacitance of each removed joint
goes to the two ends in proportion to its place along the resistor, as its
charging current does at low frequency. A resistor that ends on a net given
with --keep stays in its segments, or is joined into --sections pieces."""
import argparse
import math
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
            if any("=" in word for word in words[1:len(nodes) + 2]):
                raise ReduceError(f"{path}: parameter before the model: {line!r}")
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


def model_of(line):
    return [word for word in line.split()[1:] if "=" not in word][-1]


def segment(line, nodes):
    """What two rppd segments must share to be joined: bulk and every parameter but l."""
    words = line.split()
    if model_of(line) != "rppd" or len(nodes) != 3:
        return None
    params = dict(word.split("=", 1) for word in words if "=" in word)
    if ("l" not in params or number(params["l"]) <= 0 or number(params.get("m", "1")) != 1
            or number(params.get("b", "0")) != 0):
        return None
    return nodes[2], tuple(sorted((key, value) for key, value in params.items() if key not in ("l", "m")))


def length(line):
    return number(next(word[2:] for word in line.split() if word.startswith("l=")))


def find_chains(devices, ports, keep=(), sections=0):
    """Chains of rppd segments joined only by nodes that touch nothing but the two
    segments and capacitors: (segment indices in order, start, end, place of each
    inner node as a fraction of the chain's length from the start, total length).
    A chain that ends on a kept net is left out, or with sections cut into that many."""
    kinds = [segment(line, nodes) for line, nodes in devices]
    uses = defaultdict(list)
    for index, (_, nodes) in enumerate(devices):
        for slot, node in enumerate(nodes):
            uses[node].append((index, slot))

    inner = set()
    for node, slots in uses.items():
        if node in ports or len(slots) != 2:
            continue
        (first, first_slot), (second, second_slot) = slots
        if first != second and kinds[first] is not None and kinds[first] == kinds[second] \
                and first_slot < 2 and second_slot < 2:
            inner.add(node)

    chains, seen = [], set()
    for node in sorted(inner):
        if node in seen:
            continue
        members, nodes, stack = set(), {node}, [node]
        while stack:
            for index, _ in uses[stack.pop()]:
                members.add(index)
                for other in devices[index][1][:2]:
                    if other in inner and other not in nodes:
                        nodes.add(other)
                        stack.append(other)
        seen |= nodes
        ends = [other for index in sorted(members) for other in devices[index][1][:2] if other not in inner]
        if len(ends) != 2 or ends[0] == ends[1]:
            continue
        count = len(members)
        if set(ends) & set(keep):
            if sections < 1:
                continue
            count = -(-len(members) // sections)

        steps, here, left = [], ends[0], set(members)
        while left:
            index = min(index for index in left if here in devices[index][1][:2])
            left.discard(index)
            first, second = devices[index][1][:2]
            here = second if here == first else first
            steps.append((index, here))
        for cut in range(0, len(steps), count):
            part = steps[cut:cut + count]
            if len(part) < 2:
                continue
            start = steps[cut - 1][1] if cut else ends[0]
            lengths = [length(devices[index][0]) for index, _ in part]
            total = sum(lengths)
            places = {node: sum(lengths[:step + 1]) / total for step, (_, node) in enumerate(part[:-1])}
            chains.append(([index for index, _ in part], start, part[-1][1], places, total))
    return chains


def join_segments(devices, caps, ports, keep=(), sections=0):
    """Devices with each chain joined into one rppd, and caps with each inner node's share
    on the chain's ends; a coupling between two points of one chain may land on one end
    twice, and such loops are kept here for the check."""
    chains = find_chains(devices, ports, keep, sections)
    shares, joined, dropped = {}, {}, set()
    for order, start, end, places, total in chains:
        for node, place in places.items():
            shares[node] = ((start, 1.0 - place), (end, place))
        line, nodes = devices[order[0]]
        name, *words = line.split()
        params = [word for word in words if "=" in word and not word.startswith("l=")]
        joined[order[0]] = (" ".join([name, start, end, nodes[2], "rppd", f"l={total * 1e6:.6g}u", *params]),
                            [start, end, nodes[2]])
        dropped |= set(order[1:])

    result = [joined.get(index, device) for index, device in enumerate(devices) if index not in dropped]
    owner = {node: position for position, (*_, places, _) in enumerate(chains) for node in places}
    moved, bridges, outside = [], [], []
    for first, second, value in caps:
        chain = owner.get(first, owner.get(second))
        if chain is not None:
            _, start, end, places, _ = chains[chain]
            places = {**places, start: 0.0, end: 1.0}
            if first in places and second in places:
                # within one chain only the two points' difference, (x - y)(v_end - v_start), draws current
                bridges.append((start, end, value * (places[first] - places[second]) ** 2))
                continue
        outside.append((first, second, value))
        for a, weight_a in shares.get(first, ((first, 1.0),)):
            for b, weight_b in shares.get(second, ((second, 1.0),)):
                moved.append((a, b, value * weight_a * weight_b))
    return result, outside, moved, bridges, chains, shares


def lump(caps, limit):
    moved = []
    for first, second, value in caps:
        if GROUND not in (first, second) and value < limit:
            moved += [(first, GROUND, value), (second, GROUND, value)]
        else:
            moved.append((first, second, value))
    return moved


def merge(caps):
    # fsum is exact, so the sums and the written digits do not depend on the order of Magic's lines
    pairs = defaultdict(list)
    for first, second, value in caps:
        if first == second or value == 0:
            continue
        pairs[tuple(sorted((first, second)))].append(value)
    return [(first, second, math.fsum(values)) for (first, second), values in sorted(pairs.items())]


def net_totals(caps):
    totals = defaultdict(float)
    for first, second, value in caps:
        totals[first] += value
        totals[second] += value
    return totals


def check_totals(before, after, tolerance, what):
    for net, total in before.items():
        if net == GROUND:
            continue
        if abs(after.get(net, 0.0) - total) > max(tolerance / 100 * total, 1e-6):
            raise ReduceError(f"{net}: {after.get(net, 0.0):.4f} fF {what} against {total:.4f} fF")
    extra = sorted(after.keys() - before.keys() - {GROUND})
    if extra:
        raise ReduceError(f"{extra[0]}: {after[extra[0]]:.4f} fF {what} on a net that held none")


def reduce(netlist, ext, limit=0.0, tolerance=1.0, join=False, keep=(), sections=0):
    cell, ports, devices, caps = read_netlist(netlist)
    records, find = read_bodies(ext)
    if not records and not caps:
        raise ReduceError(f"{netlist}: no capacitance to reduce")
    fixed = set(ports) | {node for _, nodes in devices for node in nodes}
    folded, bodies, bulk_fF, own_fF = fold_bodies(caps, records, find, fixed)

    floating = {node for pair in folded for node in pair[:2]} - fixed
    if floating:
        raise ReduceError(f"nodes with only capacitors: {' '.join(sorted(floating))}")

    segments = sum(model_of(line) == "rppd" for line, _ in devices)
    drawn = len(devices)
    chains, joined_fF = [], 0.0
    if join:
        devices, outside, moved, bridges, chains, shares = join_segments(devices, folded, set(ports), keep, sections)
        expected = net_totals(outside)
        for node, parts in shares.items():
            for end, weight in parts:
                expected[end] += weight * expected[node]
        for node in shares:
            del expected[node]
        check_totals(expected, net_totals(moved), tolerance, "after joining")
        joined = [(first, second, value) for first, second, value in moved + bridges if first != second]
        joined_fF = sum(value for *_, value in folded) - sum(value for *_, value in joined)
        folded = joined

    reduced = merge(lump(folded, limit))
    merged = merge_fingers(devices)
    check_totals(net_totals(folded), net_totals(reduced), tolerance, "after reduction")
    summary = {
        "magic_fF": sum(value for _, _, value in caps),
        "bodies": len(bodies),
        "bulk_fF": bulk_fF,
        "own_fF": own_fF,
        "caps_before": len(caps),
        "caps_after": len(reduced),
        "devices_before": drawn,
        "devices_after": len(merged),
        "segments": segments,
        "resistors": segments - sum(len(order) - 1 for order, *_ in chains),
        "joined_fF": joined_fF,
        "keep": sorted(keep),
        "sections": sections,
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
    if summary["resistors"] < summary["segments"]:
        kept = ""
        if summary["keep"]:
            kept = f" (in {summary['sections']} sections on {' '.join(summary['keep'])})" if summary["sections"] else \
                f", segments kept on {' '.join(summary['keep'])}"
        lines.append(f"* {summary['segments']} rppd segments joined into {summary['resistors']} resistors{kept}, "
                     f"less {summary['joined_fF']:.1f} fF inside them and between two that share an end")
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
    parser.add_argument("--join", action="store_true", help="join series rppd segments into one device")
    parser.add_argument("--keep", action="append", default=[], metavar="NET",
                        help="with --join, resistors that end on this net keep their segments or --sections")
    parser.add_argument("--sections", type=int, default=0,
                        help="with --keep, resistors on kept nets are joined into this many sections")
    parser.add_argument("--lump", type=float, default=0.0, help="couplings under this many fF go to ground")
    parser.add_argument("--tolerance", type=float, default=1.0, help="percent of each net's capacitance")
    args = parser.parse_args(argv)
    try:
        cell, ports, devices, caps, summary = reduce(args.netlist, args.ext, args.lump, args.tolerance,
                                                     args.join, args.keep, args.sections)
    except (ReduceError, OSError) as error:
        raise SystemExit(f"reduce_pex: {error}")
    write(args.target, args.cell or cell, ports, devices, caps, summary, args.lump)
    print(f"{args.target}: {summary['bodies']} bodies folded, {summary['bulk_fF'] + summary['own_fF']:.1f} of "
          f"{summary['magic_fF']:.1f} fF left out, {summary['caps_before']} capacitors to {summary['caps_after']}, "
          f"{summary['devices_before']} devices to {summary['devices_after']}, "
          f"{summary['segments']} rppd segments to {summary['resistors']}")


if __name__ == "__main__":
    main(sys.argv[1:])
