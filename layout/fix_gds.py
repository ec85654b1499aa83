"""Add the EXTBlock layer that Magic leaves out of rppd resistors."""

import sys

import klayout.db as db

PSD = (14, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)


def fix(path):
    layout = db.Layout()
    layout.read(path)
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
    layout.write(path)
    return added


if __name__ == "__main__":
    for path in sys.argv[1:]:
        print(f"{path}: {fix(path)} EXTBlock shapes added")
