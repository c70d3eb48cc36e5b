# =====================================================================
#  geometry.py : drawn spiral against its parameter file
# =====================================================================
#
# Usage: $PYTHON_EXE checks/geometry.py SPIRAL.gds SPIRAL.par
#
# Exit status 0 when the drawing matches, 1 on a mismatch or a short,
# 2 when an input cannot be read.

import math
import re
import sys
from pathlib import Path

import klayout.db as db

TOPMETAL2 = (134, 0)
TOPMETAL1 = (126, 0)
TOPVIA2 = (133, 0)
IND = (27, 0)

# A difference of one grid step or more is a mismatch
GRID = 0.5

# TopVia2 closer than this belong to one cluster (TV2.b is 1.06 um)
CLUSTER = 1.5

SUFFIXES = {"f": -15, "p": -12, "n": -9, "u": -6, "m": -3,
            "k": 3, "meg": 6, "g": 9, "t": 12}
KEYS = ("name", "shape", "n", "w", "s", "din", "freq")
SIDES = ("bottom", "right", "top", "left")


class InputError(Exception):
    pass


# ---------------------------------------------------------------------
#  Parameter file
# ---------------------------------------------------------------------

def spice_number(text, where):
    match = re.fullmatch(r"([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+))(?:[eE]([+-]?[0-9]+))?([A-Za-z]*)", text)
    if not match:
        raise InputError(f"{where}: '{text}' is not a number")
    mantissa, power, suffix = match.groups()
    power = int(power or 0)
    if suffix:
        if suffix.lower() not in SUFFIXES:
            raise InputError(f"{where}: unit '{suffix}' in '{text}' not understood")
        power += SUFFIXES[suffix.lower()]
    return float(f"{mantissa}e{power}")


def read_params(path):
    if not path.is_file():
        raise InputError(f"parameter file {path} not found")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"cannot read parameter file {path}: {error}") from None
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{path}:{number}"
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2:
            raise InputError(f"{where}: cannot read '{line.strip()}' (expected 'key value')")
        key, value = words
        if key not in KEYS:
            raise InputError(f"{where}: unknown key '{key}'")
        if key in found:
            raise InputError(f"{where}: key '{key}' given twice")
        found[key] = value
    missing = [key for key in KEYS if key not in found]
    if missing:
        raise InputError(f"{path}: missing key '{missing[0]}'")
    if found["shape"] != "square":
        raise InputError(f"{path}: shape '{found['shape']}' is not square")

    params = {"name": found["name"], "n": spice_number(found["n"], f"{path}: n")}
    for key in ("w", "s", "din"):
        params[key] = round(spice_number(found[key], f"{path}: {key}") * 1e6, 6)
        if params[key] <= 0:
            raise InputError(f"{path}: {key} must be positive")
    quarters = params["n"] * 4
    if quarters < 1 or abs(quarters - round(quarters)) > 1e-9:
        raise InputError(f"{path}: n = {params['n']} is not a whole number of quarter turns")
    params["quarters"] = round(quarters)
    return params


# Tracks per side and the drawn extents that the parameters imply.
# Segment i lies on side i mod 4, and the opening is din on each axis.
def expected(params):
    quarters = params["quarters"]
    w, s, din = params["w"], params["s"], params["din"]
    tracks = [len(range(side, quarters, 4)) for side in range(4)]

    def outer(first, second):
        count = first + second
        return din + count * w + (count - 2) * s

    return {"tracks": tracks, "turns": quarters / 4.0, "width": w, "spacing": s,
            "din_x": din, "din_y": din,
            "dout_x": outer(tracks[1], tracks[3]), "dout_y": outer(tracks[0], tracks[2])}


# ---------------------------------------------------------------------
#  Layout
# ---------------------------------------------------------------------

def read_layout(path):
    if not path.is_file():
        raise InputError(f"layout {path} not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"cannot read {path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise InputError(f"{path} has {len(tops)} top cells, expected one")
    top = tops[0]

    def region(pair):
        index = layout.find_layer(*pair)
        if index is None:
            return db.Region()
        result = db.Region(top.begin_shapes_rec(index))
        result.merge()
        return result

    ind = region(IND)
    if ind.is_empty():
        raise InputError(f"{path} has no IND ({IND[0]}/{IND[1]}) region")
    if ind.count() != 1:
        raise InputError(f"{path} has {ind.count()} IND regions, expected one")
    regions = {"ind": ind, "dbu": layout.dbu, "cell": top.name}
    # the boolean leaves holes as cut lines until merged again
    for name, pair in (("tm2", TOPMETAL2), ("tm1", TOPMETAL1), ("tv2", TOPVIA2)):
        regions[name] = (region(pair) & ind).merged()
    if regions["tm2"].is_empty():
        raise InputError(f"{path} has no TopMetal2 inside IND")
    return regions


# ---------------------------------------------------------------------
#  Structure
# ---------------------------------------------------------------------

def structure(regions):
    faults = []
    dbu = regions["dbu"]
    pieces = list(regions["tm2"].each())
    holes = sum(polygon.holes() for polygon in pieces)
    regions["counts"] = {"pieces": len(pieces), "holes": holes, "clusters": 0}
    if holes:
        faults.append(f"shorted turn: {holes} hole(s) in the TopMetal2 spiral, so two turns are bridged")
    if len(pieces) == 1:
        faults.append("shorted inductor: the spiral and the LB lead are one TopMetal2 polygon")
    elif len(pieces) > 2:
        faults.append(f"open spiral: {len(pieces)} TopMetal2 polygons inside IND, expected 2")

    underpass = list(regions["tm1"].each())
    if len(underpass) != 1:
        faults.append(f"underpass: {len(underpass)} TopMetal1 polygons inside IND, expected 1")
        return faults
    box = underpass[0].bbox()
    across = min(box.width(), box.height())
    if box.height() >= box.width():
        ends = [db.Box(box.left, box.bottom, box.right, box.bottom + across),
                db.Box(box.left, box.top - across, box.right, box.top)]
    else:
        ends = [db.Box(box.left, box.bottom, box.left + across, box.top),
                db.Box(box.right - across, box.bottom, box.right, box.top)]

    vias = regions["tv2"]
    clusters = vias.sized(round(CLUSTER / 2.0 / dbu))
    clusters.merge()
    regions["counts"]["clusters"] = clusters.count()
    landed = [0, 0]
    for cluster in clusters.each():
        members = vias & db.Region(cluster)
        extent = members.bbox()
        centre = extent.center()
        at = [index for index, end in enumerate(ends) if end.contains(extent.p1) and end.contains(extent.p2)]
        if not at:
            faults.append(f"shorted turn through the underpass: TopVia2 at "
                          f"({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) um away from the underpass ends")
            continue
        landed[at[0]] += 1
        if not (members - regions["tm2"]).is_empty():
            faults.append(f"open underpass: TopVia2 at ({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) um "
                          "has no TopMetal2 over it")
    for index, count in enumerate(landed):
        if count != 1:
            faults.append(f"underpass: {count} TopVia2 clusters at its {('first', 'second')[index]} end, expected 1")
    return faults


# ---------------------------------------------------------------------
#  Measures
# ---------------------------------------------------------------------

# Metal intervals {lo, hi} on a line through the region, in dbu
def intervals(region, horizontal, at, low, high):
    if horizontal:
        probe = db.Box(low, at - 1, high, at + 1)
    else:
        probe = db.Box(at - 1, low, at + 1, high)
    result = []
    for piece in (region & db.Region(probe)).each():
        box = piece.bbox()
        result.append((box.left, box.right) if horizontal else (box.bottom, box.top))
    return sorted(result)


# Centre of the inner opening. Each horizontal gap between metal is
# scored by the lesser of its width and the vertical gap through its
# middle. The channel between turns is s across one way, and the gaps
# beside the leads below the coil open downwards, so the opening is
# the gap of highest score.
def centre(spiral):
    extent = spiral.bbox()
    levels = sorted({edge.p1.y for edge in spiral.edges() if edge.p1.y == edge.p2.y})
    best = None
    for lower, upper in zip(levels, levels[1:]):
        y = (lower + upper) // 2
        metal = intervals(spiral, True, y, extent.left - 10, extent.right + 10)
        for (_, a), (b, _) in zip(metal, metal[1:]):
            x = (a + b) // 2
            column = intervals(spiral, False, x, extent.bottom - 10, extent.top + 10)
            below = [hi for _, hi in column if hi <= y]
            above = [lo for lo, _ in column if lo >= y]
            if not below or not above:
                continue
            bottom, top = max(below), min(above)
            score = min(b - a, top - bottom)
            if best is None or score > best[0]:
                best = (score, x, (bottom + top) // 2)
    if best is None:
        raise InputError("no enclosed opening found in the TopMetal2 spiral")
    return best[1], best[2]


def measure(regions):
    dbu = regions["dbu"]
    pieces = sorted(regions["tm2"].each(), key=lambda polygon: polygon.area(), reverse=True)
    spiral = db.Region(pieces[0])
    extent = spiral.bbox()
    x, y = centre(spiral)

    # rays from the centre, innermost crossing first
    rays = {
        "bottom": [(y - hi, y - lo) for lo, hi in reversed(intervals(spiral, False, x, extent.bottom - 10, y))],
        "right": [(lo - x, hi - x) for lo, hi in intervals(spiral, True, y, x, extent.right + 10)],
        "top": [(lo - y, hi - y) for lo, hi in intervals(spiral, False, x, y, extent.top + 10)],
        "left": [(x - hi, x - lo) for lo, hi in reversed(intervals(spiral, True, y, extent.left - 10, x))],
    }
    for side, crossings in rays.items():
        if not crossings:
            raise InputError(f"the ray from the centre to the {side} crosses no TopMetal2")

    widths = [(hi - lo) * dbu for crossings in rays.values() for lo, hi in crossings]
    spacings = [(b - a) * dbu for crossings in rays.values()
                for (_, a), (b, _) in zip(crossings, crossings[1:])]

    # narrower places anywhere, which the rays may pass by
    return {
        "centre": (x * dbu, y * dbu),
        "tracks": [len(rays[side]) for side in SIDES],
        "turns": sum(len(crossings) for crossings in rays.values()) / 4.0,
        "widths": widths,
        "spacings": spacings,
        "din_x": (rays["right"][0][0] + rays["left"][0][0]) * dbu,
        "din_y": (rays["top"][0][0] + rays["bottom"][0][0]) * dbu,
        "dout_x": (rays["right"][-1][1] + rays["left"][-1][1]) * dbu,
        "dout_y": (rays["top"][-1][1] + rays["bottom"][-1][1]) * dbu,
    }


# Least width and space anywhere inside IND below the limits, in um
def narrowest(regions, width, spacing):
    dbu = regions["dbu"]
    metrics = db.Metrics.Projection
    found = {}
    for name, limit, check in (("width", width, regions["tm2"].width_check),
                               ("spacing", spacing, regions["tm2"].space_check)):
        pairs = check(round((limit - GRID / 2.0) / dbu), False, metrics)
        if pairs.count():
            found[name] = min(pair.distance() for pair in pairs.each()) * dbu
    return found


# TopMetal2 left after eroding by just over half the track width,
# largest first, in um. Every track, lead and landing of a correct
# spiral is w across, and an L corner of two tracks holds no square
# wider than w, so nothing is left. The TopVia2 arrays sit inside the
# w by w landings and add no TopMetal2.
def widened(regions, width):
    dbu = regions["dbu"]

    # Half of w plus a quarter grid step, less one dbu, so a correct
    # track vanishes with a grid step less 2 dbu to spare and a track a
    # grid step wider still leaves a sliver 2 dbu across.
    depth = round((width + GRID) / 2.0 / dbu) - 1

    # Sizing with square corners (mode 2) is an erosion by a square. A
    # round erosion would leave a speck in every inner corner.
    left = regions["tm2"].sized(-depth, -depth, 2)
    found = []
    for piece in left.each():
        box = piece.bbox()
        centre = box.center()
        found.append({"area": piece.area() * dbu * dbu,
                      "size": (box.width() * dbu, box.height() * dbu),
                      "centre": (centre.x * dbu, centre.y * dbu)})
    found.sort(key=lambda place: (-place["area"], place["centre"]))
    return depth * dbu, found


# ---------------------------------------------------------------------
#  Report
# ---------------------------------------------------------------------

def judge(params, regions):
    want = expected(params)
    faults = structure(regions)
    got = measure(regions)
    anywhere = narrowest(regions, want["width"], want["spacing"])
    rows = []

    def row(quantity, shown, target, difference):
        verdict = "pass" if abs(difference) < GRID - 1e-9 else "FAIL"
        rows.append((quantity, shown, target, f"{difference:+.3f}", verdict))
        return verdict == "pass"

    turns_ok = got["turns"] == want["turns"] and got["tracks"] == want["tracks"]
    rows.append(("turns", f"{got['turns']:g} ({'/'.join(map(str, got['tracks']))})",
                 f"{want['turns']:g} ({'/'.join(map(str, want['tracks']))})",
                 f"{got['turns'] - want['turns']:+g}", "pass" if turns_ok else "FAIL"))
    if not turns_ok:
        faults.append(f"turns: {got['turns']:g} drawn, {want['turns']:g} in the parameter file")

    for kind, values in (("width", got["widths"]), ("spacing", got["spacings"])):
        if kind in anywhere:
            values = values + [anywhere[kind]]
        if not values:
            faults.append(f"{kind}: nothing measured")
            rows.append((kind, "none", f"{want[kind]:g}", "", "FAIL"))
            continue
        worst = max(values, key=lambda value: abs(value - want[kind]))
        shown = f"{min(values):.3f} to {max(values):.3f}"
        if not row(kind, shown, f"{want[kind]:g}", worst - want[kind]):
            faults.append(f"{kind}: {worst:.3f} um drawn, {want[kind]:g} um in the parameter file")

    for key in ("din_x", "din_y", "dout_x", "dout_y"):
        if not row(key.replace("_", " "), f"{got[key]:.3f}", f"{want[key]:g}", got[key] - want[key]):
            faults.append(f"{key.replace('_', ' ')}: {got[key]:.3f} um drawn, {want[key]:g} um expected")

    depth, left = widened(regions, want["width"])
    if left:
        worst = left[0]
        size = f"{worst['size'][0]:.3f} x {worst['size'][1]:.3f}"
        rows.append(("widening", size, "nothing left", "", "FAIL"))
        more = f", the largest of {len(left)}" if len(left) > 1 else ""
        faults.append(f"widened track: TopMetal2 remains within {size} um at ({worst['centre'][0]:.3f}, "
                      f"{worst['centre'][1]:.3f}) um after eroding by {depth:.3f} um{more}")
    else:
        rows.append(("widening", "nothing left", "nothing left", "", "pass"))

    counts = regions["counts"]
    pieces_ok = counts["pieces"] == 2 and counts["holes"] == 0
    rows.append(("TopMetal2", f"{counts['pieces']} polygons, {counts['holes']} holes", "2, 0 holes", "",
                 "pass" if pieces_ok else "FAIL"))
    vias_ok = not any(fault.startswith(("shorted turn through", "underpass", "open underpass")) for fault in faults)
    rows.append(("TopVia2", f"{counts['clusters']} clusters", "2, at the ends", "",
                 "pass" if vias_ok else "FAIL"))
    return rows, faults, got


def main(argv):
    if len(argv) != 3:
        print("usage: geometry.py SPIRAL.gds SPIRAL.par", file=sys.stderr)
        return 2
    gds, par = Path(argv[1]), Path(argv[2])
    try:
        params = read_params(par)
        regions = read_layout(gds)
        rows, faults, got = judge(params, regions)
    except InputError as error:
        print(f"geometry: ERROR {error}")
        return 2

    print(f"geometry: {regions['cell']} in {gds} against {par}")
    print(f"  centre of the opening at ({got['centre'][0]:.3f}, {got['centre'][1]:.3f}) um;"
          f" tracks counted bottom/right/top/left; the worst value of each kind is compared")
    print(f"  {'quantity':<9} {'measured (um)':<22} {'parameter':<14} {'worst diff':>10}  verdict")
    for quantity, shown, target, difference, verdict in rows:
        print(f"  {quantity:<9} {shown:<22} {target:<14} {difference:>10}  {verdict}")
    if faults:
        for fault in faults:
            print(f"geometry: FAIL {fault}")
        return 1
    print(f"geometry: PASS {regions['cell']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
