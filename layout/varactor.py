# =====================================================================
#  varactor.py : RF MOS varactor bank of one tank side
# =====================================================================
#
# Usage: klayout -b -r layout/varactor.py -rd sizes=vco/sizes.txt
#                -rd out=build/layout/varactor.gds
#
# As a module, draw(layout, sizes) makes the cell in the caller's
# layout. x = 0 is the inner edge, which faces the core's symmetry axis.

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(globals().get("__file__", "layout/kit.py")).resolve().parent))

import kit  # noqa: E402
import pya  # noqa: E402

LayoutError = kit.LayoutError


# ---------------------------------------------------------------------
#  Floorplan
# ---------------------------------------------------------------------

# The core assembly relies on these exactly
MIM_MARGIN   = 1.0           # MIM inset from every cell edge
PLATE_MARGIN = 0.5           # TopMetal1 top plate inset
VTUNE_Y      = (42.0, 48.0)  # Metal3 pin at the inner edge
VSS_X        = (40.0, 44.0)  # Metal2 pin at the top edge
VB_FROM_EDGE = (9.0, 5.0)    # Metal2 pin at the top edge, from the outer edge
KEEP_OUT_Y   = (40.0, 50.0)  # Metal3 and Metal4 left to the core near x = 0

BANK_X       = 1.2           # left edge of the first finger cell
CELL_GAP     = 0.6           # between guard rings of neighbouring cells
SD_BAR       = 1.0           # Metal2 bars joining the source and drain strips
VSS_TAP      = 1.2           # Metal1 widening of the top guard ring bars
VSS_ROUTE    = 2.0           # height of the Metal2 route to the VSS pin
RB_TOP_GAP   = 6.5           # rhigh body end below the top edge
BANK_CLEAR   = 15.0          # bank's right edge to the MIM's outer edge
RB_PAD       = (1.0, 1.35)   # Metal1 pad beyond each rhigh contact

snap         = kit.snap
um           = kit.um


# ---------------------------------------------------------------------
#  Kit cells
# ---------------------------------------------------------------------

# A failed kit PCell comes back empty with only a traceback on the
# console, so every cell is held to the layers that it must draw.
def kit_cell(layout, name, needs, **values):
    made = kit.pcell(layout, name, **values)
    missing = [layer for layer in needs
               if made.begin_shapes_rec(kit.layer(layout, layer)).at_end()]
    if missing:
        raise LayoutError(f"PCell '{name}' with {values} drew no {', '.join(missing)}")
    return made


shapes_of = kit.region


def dbox(box, layout):
    return box.to_dtype(layout.dbu)


# Outer box and hole of the Metal1 guard ring and gate ring
def rings(finger):
    layout = finger.layout()
    found = []
    for polygon in shapes_of(finger, "Metal1").merged().each():
        if polygon.holes() == 1:
            outer = dbox(polygon.bbox(), layout)
            hole = dbox(pya.Polygon(list(polygon.each_point_hole(0))).bbox(), layout)
            found.append((outer, hole))
    if len(found) != 2:
        raise LayoutError("rfnmos PCell without one gate ring and one guard ring on Metal1")
    found.sort(key=lambda ring: ring[0].area(), reverse=True)
    return found[0], found[1]


def finger_cell(layout, values):
    count = values["fingers_per_cell"]
    finger = kit_cell(layout, "rfnmos", ["Activ", "GatPoly", "Metal1", "Metal2"],
                      w=um(count * values["finger_w"]), ws=um(values["finger_w"]),
                      l=um(values["finger_l"]), ng=str(count),
                      gat_ring="Yes", guard_ring="Yes")
    # The PCell clamps sizes it does not take instead of failing
    active = [polygon for polygon in shapes_of(finger, "Activ").merged().each()
              if polygon.holes() == 0]
    gates = (shapes_of(finger, "GatPoly") & pya.Region(active)).merged() if active else pya.Region()
    wanted = (values["finger_w"], values["finger_l"])
    drawn = [(gate.bbox().width() * layout.dbu, gate.bbox().height() * layout.dbu)
             for gate in gates.each()]
    if len(drawn) != count or any(abs(w - wanted[0]) > 1e-4 or abs(l - wanted[1]) > 1e-4
                                  for w, l in drawn):
        raise LayoutError(f"rfnmos PCell did not draw {count} gates of {wanted[0]} by "
                          f"{wanted[1]} um")
    strips = shapes_of(finger, "Metal2").merged().count()
    if strips != count + 1:
        raise LayoutError(f"rfnmos PCell drew {strips} source and drain strips for {count} fingers")

    # The kit's S, D, G and TIE texts would name nets inside the cell
    texts = finger.shapes(kit.layer(layout, "TEXT"))
    for shape in list(texts.each()):
        if shape.is_text() and shape.text_string in ("S", "D", "G", "TIE"):
            texts.erase(shape)
    return finger


# ---------------------------------------------------------------------
#  Drawing
# ---------------------------------------------------------------------

def to_region(area, layout):
    return pya.Region(area.to_itype(layout.dbu))


# Cuts on one grid over any Manhattan region, each kept only where the
# region holds its enclosure, so that no two cuts come closer than the
# via space where rectangles of the region meet
def via_fill(cell, via, region):
    name, size, space, lower, upper = via
    layout = cell.layout()
    margin = max(lower, upper)
    pitch = size + space
    extent = dbox(region.bbox(), layout)
    cuts = cell.shapes(kit.layer(layout, name))
    placed = 0
    y = snap(extent.bottom + margin)
    while y + size + margin <= extent.top + 1e-9:
        x = snap(extent.left + margin)
        while x + size + margin <= extent.right + 1e-9:
            cut = pya.DBox(x, y, x + size, y + size)
            if (to_region(cut.enlarged(margin, margin), layout) - region).is_empty():
                cuts.insert(cut)
                placed += 1
            x = snap(x + pitch)
        y = snap(y + pitch)
    if not placed:
        raise LayoutError(f"{name} does not fit in {extent}")
    return placed


def draw(layout, values):
    side = snap(values["cc_side"] + 2 * MIM_MARGIN)
    cell = layout.create_cell("varactor")

    # coupling MIM
    cmim = kit_cell(layout, "cmim", ["MIM", "Metal5", "TopMetal1", "Vmim"],
                    w=um(values["cc_side"]), l=um(values["cc_side"]))
    mim = dbox(shapes_of(cmim, "MIM").bbox(), layout)
    if abs(mim.width() - values["cc_side"]) > 1e-4 or abs(mim.height() - values["cc_side"]) > 1e-4:
        raise LayoutError(f"cmim PCell drew {mim.width():g} by {mim.height():g} um "
                          f"for a {values['cc_side']:g} um side")
    cell.insert(pya.DCellInstArray(cmim.cell_index(),
                                   pya.DTrans(MIM_MARGIN - mim.left, MIM_MARGIN - mim.bottom)))
    plate = kit.box(PLATE_MARGIN, PLATE_MARGIN, side - PLATE_MARGIN, side - PLATE_MARGIN)
    kit.paint(cell, "TopMetal1", plate)

    # finger cells, two rows about the VTUNE pin
    finger = finger_cell(layout, values)
    frame = dbox(finger.bbox(), layout)
    strips = dbox(shapes_of(finger, "Metal2").bbox(), layout)
    guard, gate = rings(finger)
    count = values["fingers"] // values["fingers_per_cell"]
    rows = 1 if count == 1 else 2
    columns = math.ceil(count / rows)
    pitch_x = frame.width() + CELL_GAP
    pitch_y = frame.height() + CELL_GAP
    middle = (VTUNE_Y[0] + VTUNE_Y[1]) / 2
    bottom = snap(middle - (rows * frame.height() + (rows - 1) * CELL_GAP) / 2)
    places = {}
    for index in range(count):
        row, column = (0, index) if index < columns else (1, index - columns)
        x = snap(BANK_X + column * pitch_x - frame.left)
        y = snap(bottom + row * pitch_y - frame.bottom)
        places[(row, column)] = (x, y)
        cell.insert(pya.DCellInstArray(finger.cell_index(), pya.DTrans(x, y)))

    def moved(area, row, column):
        x, y = places[(row, column)]
        return area.moved(pya.DVector(x, y))

    bank = pya.DBox()
    for row, column in places:
        bank += moved(frame, row, column)
    # The VSS pin stands on the top guard bar, so the bank may run under
    # it, but not under the rhigh at the outer edge
    if bank.bottom < MIM_MARGIN or bank.top > side - MIM_MARGIN or bank.right > side - BANK_CLEAR:
        raise LayoutError(f"finger bank {bank} does not fit under the MIM clear of the rhigh")

    # guard rings joined on Metal1
    for (row, column) in places:
        if (row, column + 1) in places:
            left = moved(guard[0], row, column)
            right = moved(guard[0], row, column + 1)
            kit.paint(cell, "Metal1", kit.box(left.right - (guard[0].right - guard[1].right),
                                              left.bottom,
                                              right.left + (guard[1].left - guard[0].left),
                                              left.top))
        if (row + 1, column) in places:
            low = moved(guard[0], row, column)
            high = moved(guard[0], row + 1, column)
            kit.paint(cell, "Metal1", kit.box(low.left,
                                              low.top - (guard[0].top - guard[1].top),
                                              low.right,
                                              high.bottom + (guard[1].bottom - guard[0].bottom)))

    # gate rings up to the MIM's Metal5 plate, on the outer bar of each
    # row so that Metal3 and Metal4 stay out of the keep-out band
    below = kit.box(gate[0].left, gate[0].bottom, gate[0].right, gate[1].bottom)
    above = kit.box(gate[0].left, gate[1].top, gate[0].right, gate[0].top)
    for (row, column) in places:
        bar = moved(above if row == rows - 1 and rows > 1 else below, row, column)
        if bar.top > KEEP_OUT_Y[0] and bar.bottom < KEEP_OUT_Y[1]:
            raise LayoutError(f"gate via stack at {bar} falls in the Metal3 keep-out band")
        kit.stack(cell, bar, "Metal1", "Metal5")

    # source and drain strips joined by Metal2 bars
    sd = pya.Region()
    spans = {}
    for (row, column) in places:
        strip = moved(strips, row, column)
        low, high = spans.get(column, (strip.bottom, strip.top))
        spans[column] = (min(low, strip.bottom), max(high, strip.top))
    for column, (low, high) in spans.items():
        strip = moved(strips, 0, column)
        sd.insert(to_region(kit.box(strip.left, low, strip.left + SD_BAR, high), layout))
        sd.insert(to_region(kit.box(strip.right - SD_BAR, low, strip.right, high), layout))
        if column + 1 in spans:
            other = moved(strips, 0, column + 1)
            both = (max(low, spans[column + 1][0]), min(high, spans[column + 1][1]))
            sd.insert(to_region(kit.box(strip.right - SD_BAR, both[0],
                                        other.left + SD_BAR, both[1]), layout))
    sd.merge()
    cell.shapes(kit.layer(layout, "Metal2")).insert(sd)

    # VTUNE pin on Metal3
    tune = kit.box(0, VTUNE_Y[0], snap(dbox(sd.bbox(), layout).right), VTUNE_Y[1])
    kit.paint(cell, "Metal3", tune)
    via_fill(cell, kit.VIAS[1], sd & to_region(tune, layout))

    # VSS from the top guard bars to the pin
    top = rows - 1
    tops = [moved(guard[0], top, column) for (row, column) in places if row == top]
    tap = kit.box(min(area.left for area in tops), tops[0].top - (guard[0].top - guard[1].top),
                  max(area.right for area in tops), tops[0].top + VSS_TAP)
    kit.paint(cell, "Metal1", tap)
    kit.paint(cell, "Metal2", tap)
    kit.via_array(cell, kit.VIAS[0], tap)
    route = kit.box(tap.left, tap.bottom, VSS_X[1], tap.bottom + VSS_ROUTE)
    vss = kit.box(VSS_X[0], tap.bottom, VSS_X[1], side)
    kit.paint(cell, "Metal2", route)
    kit.paint(cell, "Metal2", vss)

    # rhigh bias resistor under the MIM's outer half
    rhigh = kit_cell(layout, "rhigh", ["GatPoly", "Metal1"],
                     w=um(values["rb_w"]), l=um(values["rb_l"]), b="0")
    body, heads = kit.rhigh_parts(rhigh)
    if abs(body.width() - values["rb_w"]) > 1e-4 or abs(body.height() - values["rb_l"]) > 1e-4:
        raise LayoutError(f"rhigh PCell drew {body.width():g} by {body.height():g} um "
                          f"for {values['rb_w']:g} by {values['rb_l']:g} um")
    vb_x = (side - VB_FROM_EDGE[0], side - VB_FROM_EDGE[1])
    centre = (vb_x[0] + vb_x[1]) / 2
    x = snap(centre - body.center().x)
    y = snap(side - RB_TOP_GAP - body.top)
    cell.insert(pya.DCellInstArray(rhigh.cell_index(), pya.DTrans(x, y)))
    near, far = (head.moved(pya.DVector(x, y)) for head in heads)
    half = RB_PAD[0] / 2
    near = kit.box(centre - half, near.bottom - RB_PAD[1], centre + half, near.top)
    far = kit.box(centre - half, far.bottom, centre + half, far.top + RB_PAD[1])
    if near.bottom < MIM_MARGIN or near.overlaps(route.enlarged(1.0, 1.0)):
        raise LayoutError(f"rhigh of length {values['rb_l']} um runs into the VSS route")
    kit.paint(cell, "Metal1", far)
    vb = kit.box(vb_x[0], far.bottom, vb_x[1], side)
    kit.paint(cell, "Metal2", vb)
    kit.via_array(cell, kit.VIAS[0], far)
    kit.stack(cell, near, "Metal1", "Metal5")

    # port labels
    kit.label(cell, "TopMetal1", "OUT", side / 2, 20.0)
    kit.label(cell, "Metal3", "VTUNE", 1.0, middle)
    kit.label(cell, "Metal2", "VSS", (VSS_X[0] + VSS_X[1]) / 2, side - 1.0)
    kit.label(cell, "Metal2", "VB", centre, side - 1.0)

    extent = cell.dbbox()
    if extent.left < -1e-6 or extent.bottom < -1e-6 or extent.right > side + 1e-6 \
            or extent.top > side + 1e-6:
        raise LayoutError(f"varactor cell {extent} leaves its 0..{side} um envelope")

    pins = {"OUT":   [("TopMetal1", plate)],
            "VTUNE": [("Metal3", tune)],
            "VB":    [("Metal2", vb)],
            "VSS":   [("Metal2", vss)]}
    return cell, pins


# ---------------------------------------------------------------------
#  Script
# ---------------------------------------------------------------------

if __name__ == "__main__":
    kit.main("varactor.py", draw, globals())
