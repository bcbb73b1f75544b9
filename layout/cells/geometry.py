"""Gate area and first-metal pieces of leaf cells, read from their GDS with KLayout.

    $PYTHON_EXE layout/cells/geometry.py CELL.gds ...

prints one line a cell: NAME gate_area_um2=A metal1_pieces=N tap_pieces=N
"""
import sys

import klayout.db as db

DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
METAL1 = (68, 20)


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def measure(path):
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"{path}: {len(tops)} top cells, expected one")
    top = tops[0]
    scale = layout.dbu * layout.dbu
    gate = region(layout, top, POLY) & region(layout, top, DIFF)
    return (top.name, gate.area() * scale, region(layout, top, METAL1).count(),
            region(layout, top, TAP).count())


def main(paths):
    if not paths:
        raise SystemExit("usage: geometry.py CELL.gds ...")
    for path in paths:
        name, area, metal, tap = measure(path)
        print(f"{name} gate_area_um2={area:.6f} metal1_pieces={metal} tap_pieces={tap}")


if __name__ == "__main__":
    main(sys.argv[1:])
