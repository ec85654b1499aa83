"""Schematic of a drawn cell: its netlist and the leaf netlists below it, with
the layout's shorted dummies added to their subcircuits for netgen (or none,
given "-", for signoff, which drops them itself).

python3 layout/lvs_schematic.py CELL DUMMIES|- TARGET"""
import re
import sys
from pathlib import Path

LEAVES = Path("build/xschem")


def subcircuits(text):
    return re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I)


def instances(text):
    cells = set()
    for line in text.splitlines():
        if line[:1].lower() == "x":
            words = [w for w in line.split() if "=" not in w]
            cells.add(words[-1])
    return cells


def build(top, dummies):
    sources = [Path(f"layout/{top}.spice"), Path(f"netlist/{top}.spice"), LEAVES / f"{top}.spice"]
    source = next((path for path in sources if path.exists()), None)
    if source is None:
        raise SystemExit(f"no schematic for {top}")
    texts = [source.read_text()]
    if source.parent.name == "layout":
        # a check-only schematic lists its dummies itself
        dummies = []
    defined = set(subcircuits(texts[0]))
    wanted = instances(texts[0]) - defined
    for cell in sorted(wanted):
        leaf = LEAVES / f"{cell}.spice"
        if leaf.exists():
            texts.append(leaf.read_text())
    added = {}
    for line in dummies:
        subckt, device = line.split(None, 1)
        added.setdefault(subckt, []).append(device)
    out = []
    for text in texts:
        current = None
        for line in text.splitlines():
            match = re.match(r"^\.subckt\s+(\S+)", line, re.I)
            if match:
                current = match.group(1)
            if re.match(r"^\.ends", line, re.I) and current in added:
                out.extend(added.pop(current))
            out.append(line)
    if added:
        raise SystemExit(f"dummies for cells not in the schematic: {sorted(added)}")
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    top, dummies, target = sys.argv[1:4]
    lines = []
    if dummies != "-":
        lines = [line for line in Path(dummies).read_text().splitlines() if line.strip()]
    Path(target).write_text(build(top, lines))
