import sys

import klayout.db as db

PSD = (14, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

# gaps under the EXTBlock spacing rule (EXTB.b, 0.31 um) between resistors
CLOSE_UM = 0.16


def fix(source, target):
    layout = db.Layout()
    layout.read(source)
    psd = layout.layer(*PSD)
    polyres = layout.layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)
    added = 0

    # each resistor cell gets its own, since Magic reads a device from one cell
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(polyres))
        if bodies.is_empty():
            continue
        block = db.Region(cell.shapes(psd)).interacting(bodies).merged()
        cell.shapes(extblock).insert(block)
        added += block.count()

    # the top cell fills the narrow gaps between resistors placed side by side
    top = layout.top_cell()
    drawn = db.Region(top.begin_shapes_rec(extblock)).merged()
    close = int(round(CLOSE_UM / layout.dbu))
    gaps = drawn.sized(close).sized(-close) - drawn
    top.shapes(extblock).insert(gaps)
    layout.write(target)
    return added + gaps.count()


if __name__ == "__main__":
    source, target = sys.argv[1:3]
    print(f"{target}: {fix(source, target)} EXTBlock shapes added")
