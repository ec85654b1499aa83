"""The kit's spacing rules beside wide metal lines, M1.e, M1.f and Mn.e, Mn.f
for Metal2 to Metal5, checked on a GDS.

The kit's KLayout deck runs these rules as a two-layer separation between a
metal layer and the wide part of the same layer, which reports nothing for two
metal5 plates wider than 10 um drawn 0.5 um apart over more than 10 um. This
check takes the space check of the layer itself and keeps the pairs of which
one side lies on a part wider than the rule's width for more than the rule's
run. Values come from the kit's rule table.

    python layout/wide_space.py build/layout/phase_unit.gds [more.gds ...]

prints one line per rule broken, with its count and up to three places, and
exits 1 when any rule is broken or a file can't be read.
"""
import json
import os
import sys
from pathlib import Path

import klayout.db as db

RULE_TABLE = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"

# rule name, layer (GDS layer, datatype), key of the rule table
RULES = [("M1.e", (8, 0), "M1_e"), ("M1.f", (8, 0), "M1_f")] + [
    (f"M{n}.{r}", layer, f"Mn_{r}")
    for n, layer in ((2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0)))
    for r in ("e", "f")
]


def rule_values(path=None):
    """{rule: (space, width, run)} in um, from the kit's rule table"""
    if path is None:
        path = Path(os.environ["PDK_ROOT"]) / RULE_TABLE
    table = json.loads(Path(path).read_text())["drc_rules"]
    return {name: (float(table[key]), float(table[key + "_w"]), float(table[key + "_cr"]))
            for name, _, key in RULES}


def check_region(metal, space, width, run, dbu):
    """Edge pairs of one merged metal region closer than space, one side on a
    part wider than width along more than run (all in um)"""
    um = lambda value: int(round(value / dbu))
    half = um(width) // 2
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return []
    wide_edges = wide.edges()
    longer = um(run) + 1
    pairs = metal.space_check(um(space), False, db.Metrics.Euclidian, None, longer, None)
    found = []
    for pair in pairs.each():
        for edge in (pair.first, pair.second):
            beside = db.Edges([edge]) & wide_edges
            if beside.length() >= longer:
                found.append(pair)
                break
    return found


def check(gds, values):
    """the top cell's name and {rule: [(x, y) um, ...]} of the rules it breaks"""
    if not Path(gds).is_file():
        raise FileNotFoundError(gds)
    layout = db.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{gds}: {len(tops)} top cells, one expected")
    top = tops[0]
    broken = {}
    for name, layer, _ in RULES:
        index = layout.find_layer(*layer)
        if index is None:
            continue
        metal = db.Region(top.begin_shapes_rec(index)).merged()
        found = check_region(metal, *values[name], layout.dbu)
        if found:
            broken[name] = sorted((pair.bbox().center().x * layout.dbu, pair.bbox().center().y * layout.dbu)
                                  for pair in found)
    return top.name, broken


def main(paths):
    if not paths:
        print("usage: wide_space.py GDS [GDS ...]")
        return 2
    values = rule_values()
    status = 0
    for gds in paths:
        cell, broken = check(gds, values)
        if not broken:
            print(f"{cell}: wide-line spacing clean ({', '.join(name for name, _, _ in RULES)})")
        for name, places in sorted(broken.items()):
            space, width, run = values[name]
            shown = ", ".join(f"({x:.3f}, {y:.3f})" for x, y in places[:3])
            more = f" and {len(places) - 3} more" if len(places) > 3 else ""
            print(f"{cell}: {name}: {len(places)} spaces under {space} um beside a line wider than "
                  f"{width} um over more than {run} um, at {shown}{more}")
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
