"""Add the layers that Magic leaves out of an rhigh in its GDS: nSD (7/0) and EXTBlock (111/0).

Usage: fixup.py RAW_GDS OUT_GDS
"""
import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)


def fix(layout):
    """Cover every poly resistor, heads included, by 0.18 um with nSD and EXTBlock, as Magic does with pSD."""
    grow = round(0.18 / layout.dbu)
    merge = round(0.155 / layout.dbu)
    cells = 0
    for cell in layout.each_cell():
        marker = db.Region(cell.shapes(layout.layer(*POLYRES)))
        if marker.is_empty():
            continue
        # magic writes the body as PolyRes alone and only the heads as GatPoly
        bodies = (db.Region(cell.shapes(layout.layer(*GATPOLY))) + marker).merged().interacting(marker)
        cover = bodies.sized(grow).sized(merge).sized(-merge)
        for layer in (NSD, EXTBLOCK):
            cell.shapes(layout.layer(*layer)).insert(cover)
        cells += 1
    return cells


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    cells = fix(layout)
    if cells == 0:
        sys.exit(f"{source}: no poly resistor found")
    layout.write(target)
    print(f"{target}: nSD and EXTBlock added in {cells} of {layout.cells()} cells")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(*sys.argv[1:])
