"""Centroid check of the OTA's input pair (R35): the offset between the centroids of its A and B fingers.

    $PYTHON_EXE scripts/ota_centroid.py build/layout/ota.gds

LVS merges parallel fingers, so it cannot see a pair whose fingers sit off a common centroid; this
reads where they are. A finger is a gate: GatPoly (5/0) over Activ (1/0). It belongs to side A or B
by the net its gate joins, traced through the drawn wiring (GatPoly, Cont, Metal1 to Metal4 and their
vias) to the port label of that net: inp is A (xm1), inn is B (xm2); other gates (the dummies on tail,
every other device) are not counted. Each side's centroid is the area-weighted mean of its gates'
centres. Prints "A n fingers, B n fingers" and the offset of A's centroid from B's in um (x and y).
Exits non-zero on a missing or unreadable GDS, or when a side has no finger. Unequal counts are
printed, not refused: LVS judges the wiring (the planted rewiring must reach it).

The arithmetic (centroids, offset) is apart from the GDS reading and needs no klayout; the GDS end
needs the kit's Python with the klayout module ($PYTHON_EXE).
"""
import sys

SIDES = {"inp": "A", "inn": "B"}
# (layer, datatype) of the conductors from gate to the port labels, and of the labels
POLY, ACTIV, CONT = (5, 0), (1, 0), (6, 0)
METALS = [(8, 0), (10, 0), (30, 0), (50, 0)]          # Metal1 .. Metal4
VIAS = [(19, 0), (29, 0), (49, 0)]                    # Via1 .. Via3
LABELS = [(8, 25), (10, 25), (30, 25), (50, 25)]      # their text


class CentroidError(Exception):
    pass


def centroid(fingers):
    """Area-weighted centre (x, y) of [(x, y, area), ...]."""
    total = sum(a for _, _, a in fingers)
    if not fingers or total <= 0:
        raise CentroidError("no finger with a positive area")
    return (sum(x * a for x, _, a in fingers) / total, sum(y * a for _, y, a in fingers) / total)


def offset(fingers):
    """fingers: [(side, x, y, area)] with side "A" or "B". Returns (dx, dy) = centroid A - centroid B,
    and the count of each side."""
    sides = {"A": [], "B": []}
    for side, x, y, area in fingers:
        if side not in sides:
            raise CentroidError(f"unknown side {side!r}")
        sides[side].append((x, y, area))
    for side, items in sides.items():
        if not items:
            raise CentroidError(f"side {side} has no finger")
    (xa, ya), (xb, yb) = centroid(sides["A"]), centroid(sides["B"])
    return (xa - xb, ya - yb), len(sides["A"]), len(sides["B"])


def read_fingers(path):
    """[(side, x, y, area)] of the pair's gates in the GDS at path (um)."""
    import os

    import klayout.db as db

    if not os.path.isfile(path):
        raise CentroidError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as err:
        raise CentroidError(f"{path} is no readable GDS: {err}") from err
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CentroidError(f"{path} has {len(tops)} top cells, not one")
    top = tops[0]

    def index(spec):
        return layout.find_layer(*spec)

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    made = {}
    for spec in [POLY, ACTIV, CONT] + METALS + VIAS:
        found = index(spec)
        made[spec] = l2n.make_layer(found, f"l{spec[0]}_{spec[1]}") if found is not None else l2n.make_layer(f"l{spec[0]}_{spec[1]}")
    texts = []
    for spec in LABELS:
        found = index(spec)
        texts.append(l2n.make_text_layer(found, f"t{spec[0]}") if found is not None else None)
    gates = made[POLY] & made[ACTIV]
    chain = [made[POLY], made[CONT], made[METALS[0]], made[VIAS[0]], made[METALS[1]], made[VIAS[1]],
             made[METALS[2]], made[VIAS[2]], made[METALS[3]]]
    for layer in chain:
        l2n.connect(layer)
    for a, b in zip(chain, chain[1:]):
        l2n.connect(a, b)
    for metal, text in zip(METALS, texts):
        if text is not None:
            l2n.connect(made[metal], text)
    l2n.extract_netlist()
    fingers = []
    dbu = layout.dbu
    for poly in gates.each_merged():
        box = poly.bbox()
        probe = db.DPoint(box.center().x * dbu, box.center().y * dbu)
        net = l2n.probe_net(made[POLY], probe)
        name = net.name if net is not None else ""
        if name in SIDES:
            fingers.append((SIDES[name], box.center().x * dbu, box.center().y * dbu, poly.area() * dbu * dbu))
    return fingers


def main(argv):
    if len(argv) != 2:
        print("usage: ota_centroid.py GDS", file=sys.stderr)
        return 2
    try:
        (dx, dy), na, nb = offset(read_fingers(argv[1]))
    except CentroidError as err:
        print(f"ota_centroid: {err}", file=sys.stderr)
        return 1
    print(f"ota_centroid: A (inp) {na} fingers, B (inn) {nb} fingers; centroid of A from B: "
          f"dx = {dx:.4f} um, dy = {dy:.4f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
