"""Add EXTBlock (111/0) over each rppd body of a GDS that Magic wrote, in place.

Magic's IHP setup leaves EXTBlock out of the GDS that it writes, and without it an rppd is no
device to the kit's LVS and breaks Rppd.d. Each cell that holds PolyRes (128/0) gets EXTBlock over
the body and the GatPoly (5/0) heads that touch it, grown by 0.18 um (Rppd.d). Run with the kit's Python
($PYTHON_EXE, which has the klayout module): $PYTHON_EXE scripts/extblock.py build/layout/ota.gds
Exits non-zero on a missing or unreadable GDS, or one with no rppd in it.
"""
import sys

import klayout.db as db


def main(path):
    layout = db.Layout()
    layout.read(path)
    polyres, gatpoly, extblock = (layout.layer(n, 0) for n in (128, 5, 111))
    grow = int(round(0.18 / layout.dbu))
    count = 0
    for cell in layout.each_cell():
        marked = db.Region(cell.shapes(polyres))
        if marked.is_empty():
            continue
        body = db.Region(cell.shapes(gatpoly)).interacting(marked) + marked
        cell.shapes(extblock).insert(body.merged().sized(grow))
        count += 1
    if not count:
        sys.exit(f"extblock: no rppd (PolyRes 128/0) in {path}")
    layout.write(path)
    print(f"extblock: EXTBlock over the rppd bodies of {count} cell(s) in {path}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: extblock.py GDS")
    main(sys.argv[1])
