"""Gate area and the pieces of first metal, tap and n-well of leaf cells, from their GDS (KLayout).

    $PYTHON_EXE layout/cells/geometry.py CELL.gds ...

prints one line a cell: NAME gate_area_um2=A metal1_pieces=N tap_pieces=N nwell_pieces=N
"""
import sys

import klayout.db as db

DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
METAL1 = (68, 20)
NWELL = (64, 20)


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
    pieces = [region(layout, top, layer).count() for layer in (METAL1, TAP, NWELL)]
    return top.name, gate.area() * scale, pieces


def main(paths):
    if not paths:
        raise SystemExit("usage: geometry.py CELL.gds ...")
    for path in paths:
        name, area, (metal, tap, nwell) = measure(path)
        print(f"{name} gate_area_um2={area:.6f} metal1_pieces={metal} tap_pieces={tap} "
              f"nwell_pieces={nwell}")


if __name__ == "__main__":
    main(sys.argv[1:])
