"""Wiring capacitance of chosen nets in an extracted netlist: python3 layout/net_caps.py NETLIST NET..."""
import re
import sys
from collections import defaultdict

SCALE = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6}


def femtofarads(value):
    match = re.fullmatch(r"([0-9.eE+-]+)([afpn]?)[fF]?", value)
    if not match:
        raise ValueError(f"capacitance not understood: {value}")
    number, prefix = match.groups()
    return float(number) * SCALE.get(prefix.lower(), 1e15 if not prefix else 1.0)


def net_caps(path):
    totals = defaultdict(float)
    with open(path) as netlist:
        for line in netlist:
            words = line.split()
            if len(words) >= 4 and words[0][0] in "Cc":
                value = femtofarads(words[3])
                totals[words[1]] += value
                totals[words[2]] += value
    return totals


if __name__ == "__main__":
    path, *nets = sys.argv[1:]
    totals = net_caps(path)
    for net in nets:
        if net not in totals:
            raise SystemExit(f"{net}: no capacitance in {path}")
        print(f"{net} = {totals[net]:.1f} fF")
