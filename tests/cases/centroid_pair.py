"""Writes a small GDS of a drawn pair for the centroid check's tests (run with $PYTHON_EXE).

    centroid_pair.py OUT ORDER [INDEX DX DY]

ORDER names the fingers from left to right: A (gate labelled inp), B (inn), - (a dummy on tail).
Each finger is a GatPoly strip 1 um wide over an Activ of its own 20 um tall (the gate 1 x 20 um),
4 um apart, its gate joined through Cont to a Metal1 pad above the Activ that carries its net's
label (8/25). INDEX DX DY moves one finger with its Activ.
"""
import sys

import klayout.db as db

NETS = {"A": "inp", "B": "inn", "-": "tail"}


def main(out, order, index=None, dx=0.0, dy=0.0):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pair")
    poly, activ, cont, m1, text = (layout.layer(*spec) for spec in [(5, 0), (1, 0), (6, 0), (8, 0), (8, 25)])
    pitch = 4.0
    for i, side in enumerate(order):
        x = i * pitch + (dx if i == index else 0.0)
        y = dy if i == index else 0.0
        top.shapes(activ).insert(db.DBox(x - 1.5, y - 10.0, x + 1.5, y + 10.0))
        top.shapes(poly).insert(db.DBox(x - 0.5, y - 10.5, x + 0.5, y + 13.0))
        top.shapes(cont).insert(db.DBox(x - 0.08, y + 12.0, x + 0.08, y + 12.16))
        top.shapes(m1).insert(db.DBox(x - 0.3, y + 11.7, x + 0.3, y + 12.5))
        top.shapes(text).insert(db.DText(NETS[side], db.DTrans(x, y + 12.1)))
    layout.write(out)


if __name__ == "__main__":
    args = sys.argv[1:]
    if len(args) == 2:
        main(*args)
    else:
        main(args[0], args[1], int(args[2]), float(args[3]), float(args[4]))
