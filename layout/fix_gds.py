"""Add the EXTBlock layer that Magic leaves out of rppd resistors."""

import sys

import klayout.db as db

PSD = (14, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)


def fix(source, target):
    layout = db.Layout()
    layout.read(source)
    psd = layout.layer(*PSD)
    polyres = layout.layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)
    added = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(polyres))
        if bodies.is_empty():
            continue
        block = db.Region(cell.shapes(psd)).interacting(bodies).merged()
        cell.shapes(extblock).insert(block)
        added += block.count()
    layout.write(target)
    return added


if __name__ == "__main__":
    source, target = sys.argv[1:3]
    print(f"{target}: {fix(source, target)} EXTBlock shapes added")
