# =====================================================================
#  geometry_plant.py : widened tracks planted on a drawn spiral
# =====================================================================
#
# Usage: $PYTHON_EXE tests/cases/geometry_plant.py IN.gds OUT.gds QUARTERS W S DIN widen:I:F:D:L ...
#
# Copies a spiral that Thesp drew and adds each widen defect of
# geometry_spiral.py to its top cell on TopMetal2. The segments are
# placed as geometry_spiral.py draws them, which is where the tiler
# puts them (opening 0..DIN, inner end on the bottom side at x = S).

import sys

import klayout.db as db

from geometry_spiral import LAYERS, segments, widening


def main(argv):
    if len(argv) < 8:
        print("usage: geometry_plant.py IN.gds OUT.gds QUARTERS W S DIN widen:I:F:D:L ...", file=sys.stderr)
        return 2
    source, out = argv[1], argv[2]
    quarters = int(argv[3])
    w, s, din = (float(value) for value in argv[4:7])
    defects = argv[7:]

    layout = db.Layout()
    layout.read(source)
    top = layout.top_cells()[0]
    index = layout.layer(*LAYERS["tm2"])
    drawn = db.Region(top.begin_shapes_rec(index))
    drawn.merge()

    tm2 = segments(quarters, w, s, din, {})
    for defect in defects:
        if not defect.startswith("widen:"):
            print(f"geometry_plant: only widen defects can be planted, not '{defect}'", file=sys.stderr)
            return 2
        try:
            box = db.DBox(*widening(tm2, defect)).to_itype(layout.dbu)
        except ValueError as error:
            print(f"geometry_plant: {error}", file=sys.stderr)
            return 2

        # a box that misses the drawn track would test nothing
        touching = drawn & db.Region(box.enlarged(db.Vector(1, 1)))
        if touching.is_empty() or not (drawn & db.Region(box)).is_empty():
            print(f"geometry_plant: {defect} does not sit on the edge of the drawn track", file=sys.stderr)
            return 2
        top.shapes(index).insert(box)

    layout.write(out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
