# =====================================================================
#  geometry_spiral.py : hand-drawn spirals for the geometry check
# =====================================================================
#
# Usage: $PYTHON_EXE tests/cases/geometry_spiral.py OUT.gds QUARTERS W S DIN [DEFECT ...]
#
# Draws a square spiral rectangle by rectangle, apart from Thesp's own
# geometry, so that the geometry check can be held to values known by
# construction. The opening is 0..DIN on both axes and the coil winds
# outward counter-clockwise from its inner end on the bottom side.
# Defects:
#   bridge           TopMetal2 across the gap between the first two right turns
#   lead_bridge      TopMetal2 from the outer bottom turn to the LB landing
#   stray_via        TopVia2 where the underpass passes under the second bottom turn
#   narrow:I:D       segment I drawn D um narrower on its outer edge
#   widen:I:F:D:L    a D by L um box on the outer edge of segment I, from F
#                    of its length past its left or bottom end (on the inner
#                    edge when D is negative)
#   no_ind           no IND region
#   no_vias          no TopVia2

import sys

import klayout.db as db

LAYERS = {"tm2": (134, 0), "tm1": (126, 0), "tv2": (133, 0), "ind": (27, 0)}
MARGIN = 5.0


# Segments as rectangles, overlapping their neighbours at the corners
def segments(quarters, w, s, din, narrow):
    pitch = w + s

    # track j of each side, as the span across the run
    def across(side, j):
        if side == 0:
            return (-j * pitch - w, -j * pitch)
        if side == 1:
            return (din + j * pitch, din + j * pitch + w)
        if side == 2:
            return (din + j * pitch, din + j * pitch + w)
        return (-j * pitch - w, -j * pitch)

    tm2 = []
    for i in range(quarters):
        side, j = i % 4, i // 4
        low, high = across(side, j)
        if i in narrow:
            if side in (0, 3):
                low += narrow[i]
            else:
                high -= narrow[i]
        if side == 0:
            start = s if j == 0 else across(3, j - 1)[0]
            tm2.append((start, low, across(1, j)[1], high))
        elif side == 1:
            tm2.append((low, across(0, j)[0], high, across(2, j)[1]))
        elif side == 2:
            tm2.append((across(3, j)[0], low, across(1, j)[1], high))
        else:
            tm2.append((low, across(0, j + 1)[0], high, across(2, j)[1]))
    return tm2


# Box of a widen:I:F:D:L defect on its segment
def widening(tm2, defect):
    _, index, fraction, depth, length = defect.split(":")
    index = int(index)
    fraction, depth, length = float(fraction), float(depth), float(length)
    if not 0 <= index < len(tm2):
        raise ValueError(f"{defect}: no segment {index}")
    left, bottom, right, top = tm2[index]
    side = index % 4
    outward = depth > 0
    depth = abs(depth)

    if side in (0, 2):
        start = left + fraction * (right - left)
        if start < left or start + length > right:
            raise ValueError(f"{defect}: runs off segment {index}")
        if (side == 2) == outward:
            return (start, top, start + length, top + depth)
        return (start, bottom - depth, start + length, bottom)

    start = bottom + fraction * (top - bottom)
    if start < bottom or start + length > top:
        raise ValueError(f"{defect}: runs off segment {index}")
    if (side == 1) == outward:
        return (right, start, right + depth, start + length)
    return (left - depth, start, left, start + length)


def spiral(quarters, w, s, din, defects):
    pitch = w + s
    narrow = {}
    for defect in defects:
        if defect.startswith("narrow:"):
            _, index, amount = defect.split(":")
            narrow[int(index)] = float(amount)
    tm2 = segments(quarters, w, s, din, narrow)
    planted = [widening(tm2, defect) for defect in defects if defect.startswith("widen:")]

    # underpass from the inner end to a landing below the bottom turns
    bottom_tracks = len(range(0, quarters, 4))
    landing = (s, -bottom_tracks * pitch - w, s + w, -bottom_tracks * pitch)
    underpass = (s, landing[1], s + w, 0.0)
    inner = (s, -w, s + w, 0.0)

    coil = tm2 + [landing]
    left = min(box[0] for box in coil) - MARGIN
    bottom = min(box[1] for box in coil) - MARGIN
    right = max(box[2] for box in coil) + MARGIN
    top = max(box[3] for box in coil) + MARGIN
    ind = (left, bottom, right, top)

    # leads 5 um past IND, LA straight on from the last segment
    last = tm2[-1]
    side = (quarters - 1) % 4
    if side == 0:
        tm2.append((last[2], last[1], right + MARGIN, last[3]))
    elif side == 1:
        tm2.append((last[0], last[3], last[2], top + MARGIN))
    elif side == 2:
        tm2.append((left - MARGIN, last[1], last[0], last[3]))
    else:
        tm2.append((last[0], bottom - MARGIN, last[2], last[1]))
    tm2.append(landing)
    tm2.append((s, bottom - MARGIN, s + w, landing[3]))

    # TopVia2 arrays, 0.9 um on a 2 um pitch, in both landing squares
    vias = []
    count = int(w // 2.0)
    offset = (w - 2.0 * count) / 2.0 + 0.55
    for square in (inner, landing):
        for a in range(count):
            for b in range(count):
                x = square[0] + offset + 2.0 * a
                y = square[1] + offset + 2.0 * b
                vias.append((x, y, x + 0.9, y + 0.9))

    if "bridge" in defects:
        middle = din / 4.0
        tm2.append((din + w, middle, din + pitch, middle + w))
    if "lead_bridge" in defects:
        tm2.append((s, landing[3], s + w, landing[3] + s))
    if "stray_via" in defects:
        x = s + w / 2.0 - 0.45
        y = -pitch - w / 2.0 - 0.45
        vias.append((x, y, x + 0.9, y + 0.9))
    tm2.extend(planted)
    if "no_vias" in defects:
        vias = []
    shapes = {"tm2": tm2, "tm1": [underpass], "tv2": vias}
    if "no_ind" not in defects:
        shapes["ind"] = [ind]
    return shapes


def main(argv):
    if len(argv) < 6:
        print("usage: geometry_spiral.py OUT.gds QUARTERS W S DIN [DEFECT ...]", file=sys.stderr)
        return 2
    out = argv[1]
    quarters = int(argv[2])
    w, s, din = (float(value) for value in argv[3:6])
    try:
        shapes = spiral(quarters, w, s, din, argv[6:])
    except ValueError as error:
        print(f"geometry_spiral: {error}", file=sys.stderr)
        return 2

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("hand_spiral")
    for name, boxes in shapes.items():
        index = layout.layer(*LAYERS[name])
        for box in boxes:
            top.shapes(index).insert(db.DBox(*box))
    layout.write(out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
