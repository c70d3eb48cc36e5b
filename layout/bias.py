# =====================================================================
#  bias.py : tail mirror and varactor gate bias of the VCO core
# =====================================================================
#
# Usage: klayout -b -r layout/bias.py -rd sizes=vco/sizes.txt
#                -rd out=build/layout/vco_bias.gds
#
# As a module, draw(layout, sizes) makes the cell vco_bias in the
# caller's layout. x = 0 is the core's symmetry axis.

import sys
from pathlib import Path

sys.path.insert(0, str(Path(globals().get("__file__", "layout/kit.py")).resolve().parent))

import kit  # noqa: E402
import pya  # noqa: E402

LayoutError = kit.LayoutError


# ---------------------------------------------------------------------
#  Floorplan
# ---------------------------------------------------------------------

# The core assembly relies on these exactly. It joins the right bank to
# the first VB pin.
HALF_WIDTH   = 84.0
HEIGHT       = 142.0
TAIL_X       = (-2.0, 2.0)
IBIAS_X      = (-2.0, 2.0)
VDD_X        = (-32.0, -28.0)
VB_X         = [(75.0, 79.0), (-79.0, -75.0)]
VSS_X        = [(52.0, 56.0), (-56.0, -52.0), (-9.0, -6.0)]

# Mirror row, bottom up
VSS_BAR      = (0.5, 2.3)    # Metal1 bar that joins the VSS pins
RING_Y       = 1.0           # lower edge of the guard ring
RING_WIDTH   = 1.0
RING_GAP     = 1.0           # guard ring Activ to the row's Activ and gate bar
PSD_MARGIN   = 0.1
TAIL_STRAP   = (3.0, 7.0)    # Metal2 and Metal3
ROW_Y        = 7.5           # lower edge of the row's Activ
ROW_GAP      = 0.7           # Activ gap between neighbouring devices
PLATE_GAP    = 0.3           # Metal1 source plate below the row's Activ
DRAIN_M1     = 0.29
DRAIN_M2     = 0.5
HEAD         = 0.36          # poly head above the gate ends
HEAD_M1      = (0.05, 0.42)  # gate bar over the head, from the gate ends

# Divider column and decoupling MIM
DIVIDER_X    = -54.0         # centre of the rhigh bodies
DIVIDER_Y    = 3.2           # lower end of XRB2's body
IMPLANT_GAP  = 0.5           # between the two resistors' implants
PAD_HALF     = 0.4           # Metal1 pads on the resistor heads
VDD_ROUTE    = 1.0
VB_STRAP     = 2.0           # Metal3 strap that joins the VB pins
MIM_X        = 54.0          # centre of the MIM
MIM_Y        = 3.0           # lower edge of the MIM
LEAD         = 2.0           # TopMetal1 lead from the top plate
LANDING_GAP  = 1.4           # Metal5 landing to the bottom plate
LANDING      = 4.5

CONT         = ("Cont", 0.16, 0.20, 0.07, 0.07)
snap         = kit.snap
um           = kit.um


# ---------------------------------------------------------------------
#  Kit cells
# ---------------------------------------------------------------------

shapes_of = kit.region


def boxes_of(cell, name, key):
    dbu = cell.layout().dbu
    found = [polygon.bbox().to_dtype(dbu) for polygon in shapes_of(cell, name).merged().each()]
    return sorted(found, key=key)


# Each kit cell is held to the shapes that the drawing relies on,
# because a PCell that fails comes back empty
def transistor(layout, sizes):
    fingers = sizes["tail_ng"]
    device = kit.pcell(layout, "nmos", w=um(sizes["tail_w"]), l=um(sizes["tail_l"]),
                       ng=str(fingers))
    activ = boxes_of(device, "Activ", lambda area: area.left)
    strips = boxes_of(device, "Metal1", lambda area: area.left)
    gates = boxes_of(device, "GatPoly", lambda area: area.left)
    if len(activ) != 1 or len(strips) != fingers + 1 or len(gates) != fingers:
        raise LayoutError(f"nmos PCell drew {len(strips)} source and drain strips and "
                          f"{len(gates)} gates for {fingers} fingers")
    return device, activ[0], strips, gates


def resistor(layout, sizes, length):
    device = kit.pcell(layout, "rhigh", w=um(sizes["divider_w"]), l=um(length), b="0")
    body, heads = kit.rhigh_parts(device)
    return device, body, heads


def capacitor(layout, side):
    device = kit.pcell(layout, "cmim", w=um(side), l=um(side))
    parts = {name: shapes_of(device, name).bbox().to_dtype(layout.dbu)
             for name in ("MIM", "Metal5", "TopMetal1")}
    if any(area.empty() for area in parts.values()):
        raise LayoutError(f"cmim PCell of {side} um drew no MIM, Metal5 or TopMetal1")
    return device, parts


def place(cell, device, x, y):
    cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(x, y)))
    return pya.DVector(x, y)


# ---------------------------------------------------------------------
#  Mirror
# ---------------------------------------------------------------------

def mirror(cell, sizes):
    layout = cell.layout()
    copies = sizes["tail_copies"]
    dummies = sizes["tail_dummies"]
    if copies % 2:
        raise LayoutError(f"tail_copies is {copies}, but the row needs as many outputs "
                          "on each side of the reference")
    if sizes["tail_ng"] % 2:
        raise LayoutError(f"tail_ng is {sizes['tail_ng']}, but only an even finger count "
                          "keeps each device symmetric with sources at both ends")

    device, activ, strips, gates = transistor(layout, sizes)
    pitch = snap(activ.width() + ROW_GAP)
    half = copies // 2 + dummies
    sources = strips[0::2]
    drains = strips[1::2]
    gate_top = max(gate.top for gate in gates)
    head = kit.box(gates[0].left, gate_top, gates[-1].right, gate_top + HEAD)
    bar_y = (ROW_Y - activ.bottom + gate_top + HEAD_M1[0],
             ROW_Y - activ.bottom + gate_top + HEAD_M1[1])
    plate_top = ROW_Y - PLATE_GAP

    # devices, reference at k = 0
    placed = {}
    for k in range(-half, half + 1):
        shift = place(cell, device, snap(k * pitch - activ.center().x), snap(ROW_Y - activ.bottom))
        placed[k] = shift
        kit.paint(cell, "GatPoly", head.moved(shift))
        kit.via_array(cell, CONT, head.moved(shift))
        dummy = abs(k) > copies // 2
        for strip in sources + (drains if dummy else []):
            area = strip.moved(shift)
            kit.paint(cell, "Metal1", kit.box(area.left, plate_top, area.right, area.bottom + 0.01))
        if dummy:
            continue

        # reference drain up to IBIAS, output drains down to TAIL
        for strip in drains:
            area = strip.moved(shift)
            middle = area.center().x
            kit.paint(cell, "Metal1", kit.box(middle - DRAIN_M1 / 2, area.bottom,
                                              middle + DRAIN_M1 / 2, area.top))
            kit.via_array(cell, kit.VIAS[0], kit.box(middle - DRAIN_M1 / 2, area.bottom,
                                                     middle + DRAIN_M1 / 2, area.top))
            if k == 0:
                kit.paint(cell, "Metal2", kit.box(middle - DRAIN_M2 / 2, area.bottom,
                                                  middle + DRAIN_M2 / 2, bar_y[1]))
            else:
                kit.paint(cell, "Metal2", kit.box(middle - DRAIN_M2 / 2, TAIL_STRAP[1],
                                                  middle + DRAIN_M2 / 2, area.top))

    def head_edge(k, side):
        area = head.moved(placed[k])
        return area.left - HEAD_M1[0] if side < 0 else area.right + HEAD_M1[0]

    # guard ring of substrate ties
    inner_x = snap(half * pitch + activ.width() / 2 + RING_GAP)
    outer_x = inner_x + RING_WIDTH
    inner_top = snap(bar_y[1] + RING_GAP)
    outer_top = inner_top + RING_WIDTH
    sides = [kit.box(-outer_x, RING_Y, outer_x, RING_Y + RING_WIDTH),
             kit.box(-outer_x, inner_top, outer_x, outer_top),
             kit.box(-outer_x, RING_Y, -inner_x, outer_top),
             kit.box(inner_x, RING_Y, outer_x, outer_top)]
    for area in sides:
        kit.paint(cell, "Activ", area)
        kit.paint(cell, "pSD", area.enlarged(PSD_MARGIN, PSD_MARGIN))
        kit.paint(cell, "Metal1", area)
    kit.via_array(cell, CONT, sides[0])
    kit.via_array(cell, CONT, sides[1])

    # Contacts of the side bars stay 0.1 um off the top and bottom bars,
    # so that the arrays keep Cnt.b where the bars overlap.
    for area in sides[2:]:
        kit.via_array(cell, CONT, kit.box(area.left, RING_Y + RING_WIDTH + 0.1,
                                          area.right, inner_top - 0.1))

    # sources on one Metal1 plate, merged with the ring
    kit.paint(cell, "Metal1", kit.box(-outer_x, RING_Y, outer_x, plate_top))

    # gate bar of the reference and outputs, dummy gates to the ring
    outputs = copies // 2
    kit.paint(cell, "Metal1", kit.box(head_edge(-outputs, -1), bar_y[0],
                                      head_edge(outputs, 1), bar_y[1]))
    if dummies:
        kit.paint(cell, "Metal1", kit.box(-outer_x, bar_y[0], head_edge(-outputs - 1, 1), bar_y[1]))
        kit.paint(cell, "Metal1", kit.box(head_edge(outputs + 1, -1), bar_y[0], outer_x, bar_y[1]))

    # TAIL strap under the row, Metal2 and Metal3 in parallel
    ends = [strip.moved(placed[k]).center().x for k in (-outputs, outputs) for strip in drains]
    strap = kit.box(min(ends) - DRAIN_M2, TAIL_STRAP[0], max(ends) + DRAIN_M2, TAIL_STRAP[1])
    kit.paint(cell, "Metal2", strap)
    kit.paint(cell, "Metal3", strap)
    kit.via_array(cell, kit.VIAS[1], strap)
    tail = kit.box(TAIL_X[0], 0.0, TAIL_X[1], TAIL_STRAP[0])
    kit.paint(cell, "Metal2", tail)

    # IBIAS from the gate bar to the upper edge
    reference = [strip.moved(placed[0]).center().x for strip in drains]
    pad = kit.box(min(IBIAS_X[0], min(reference) - DRAIN_M2),
                  bar_y[0], max(IBIAS_X[1], max(reference) + DRAIN_M2), bar_y[1])
    kit.paint(cell, "Metal2", pad)
    kit.via_array(cell, kit.VIAS[0], pad)
    kit.paint(cell, "Metal2", kit.box(IBIAS_X[0], bar_y[0], IBIAS_X[1], HEIGHT))

    ring = kit.box(-outer_x, RING_Y, outer_x, outer_top)
    return {"ring": ring, "tail": tail}


# ---------------------------------------------------------------------
#  Divider and decoupling MIM
# ---------------------------------------------------------------------

def divider(cell, sizes, ring):
    layout = cell.layout()
    bottom, body2, heads2 = resistor(layout, sizes, sizes["divider_bottom_l"])
    top, _, heads1 = resistor(layout, sizes, sizes["divider_top_l"])

    # XRB2 from VSS up to VB, XRB1 above it from VB up to VDD
    x = snap(DIVIDER_X - body2.center().x)
    low = place(cell, bottom, x, snap(DIVIDER_Y - body2.bottom))
    y = snap(low.y + bottom.dbbox().top + IMPLANT_GAP - top.dbbox().bottom)
    high = place(cell, top, x, y)
    vss_end, vb_low = (head.moved(low) for head in heads2)
    vb_high, vdd_end = (head.moved(high) for head in heads1)
    left = DIVIDER_X - PAD_HALF
    right = DIVIDER_X + PAD_HALF
    if x + bottom.dbbox().right > -ring.right - 1.0 or vss_end.bottom < VSS_BAR[1]:
        raise LayoutError("the divider runs into the mirror's guard ring or the VSS bar")

    # VSS end down to the bar
    kit.paint(cell, "Metal1", kit.box(vss_end.left, VSS_BAR[0], vss_end.right, vss_end.top))

    # VB junction and its strap
    junction = kit.box(left, vb_low.bottom, right, vb_high.top)
    kit.paint(cell, "Metal1", junction)
    kit.via_array(cell, kit.VIAS[0], junction)
    middle = snap(junction.center().y - VB_STRAP / 2)
    strap_y = (max(middle, ring.top + 1.0), max(middle, ring.top + 1.0) + VB_STRAP)
    strap = kit.box(VB_X[1][0], strap_y[0], VB_X[0][1], strap_y[1])
    kit.paint(cell, "Metal3", strap)
    kit.paint(cell, "Metal2", kit.box(left, min(junction.bottom, strap.bottom),
                                      right, max(junction.top, strap.top)))
    kit.via_array(cell, kit.VIAS[1], kit.box(left, strap.bottom, right, strap.top))
    vb = []
    for x1, x2 in VB_X:
        drop = kit.box(x1, 0.0, x2, strap.top)
        kit.paint(cell, "Metal2", drop)
        kit.via_array(cell, kit.VIAS[1], kit.box(x1, strap.bottom, x2, strap.top))
        vb.append(drop)

    # VDD end over to its pin
    vdd_pad = kit.box(left, vdd_end.bottom, right, vdd_end.bottom + 2 * PAD_HALF)
    kit.paint(cell, "Metal1", vdd_pad)
    kit.via_array(cell, kit.VIAS[0], vdd_pad)
    route_top = vdd_pad.bottom + VDD_ROUTE
    kit.paint(cell, "Metal2", kit.box(left, vdd_pad.bottom, VDD_X[1], route_top))
    kit.paint(cell, "Metal2", kit.box(VDD_X[0], 0.0, VDD_X[1], route_top))
    return {"strap": strap, "vb": vb}


def decoupling(cell, sizes, ring, strap):
    layout = cell.layout()
    side = sizes["cb_side"]
    device, parts = capacitor(layout, side)
    shift = place(cell, device, snap(MIM_X - parts["MIM"].center().x),
                  snap(MIM_Y - parts["MIM"].bottom))
    plate = parts["Metal5"].moved(shift)
    top_plate = parts["TopMetal1"].moved(shift)
    landing_x = (snap(plate.right + LANDING_GAP), snap(plate.right + LANDING_GAP + LANDING))
    if plate.left < ring.right + 1.0 or landing_x[1] > VB_X[0][0] - 1.0:
        raise LayoutError(f"a cmim of {side} um does not fit between the mirror and the VB pin")

    # top plate out to a Metal5 landing on the VB strap
    lead = kit.box(top_plate.right - LEAD, top_plate.top - LEAD, landing_x[1], top_plate.top)
    kit.paint(cell, "TopMetal1", lead)
    landing = kit.box(landing_x[0], min(lead.bottom, strap.bottom),
                      landing_x[1], max(lead.top, strap.top))
    kit.paint(cell, "Metal5", landing)
    kit.via_array(cell, kit.VIAS[4], kit.box(landing_x[0], lead.bottom, landing_x[1], lead.top))
    drop = kit.box(landing_x[0], strap.bottom, landing_x[1], strap.top)
    kit.paint(cell, "Metal4", drop)
    kit.via_array(cell, kit.VIAS[2], drop)
    kit.via_array(cell, kit.VIAS[3], drop)

    # bottom plate down to the VSS pin under it
    under = [span for span in VSS_X if span[0] <= MIM_X <= span[1]]
    if not under or plate.left > under[0][0] or plate.right < under[0][1]:
        raise LayoutError(f"the cmim's bottom plate {plate} does not cover a VSS pin")
    x1, x2 = under[0]
    kit.paint(cell, "Metal5", kit.box(x1, VSS_BAR[0], x2, plate.bottom + 0.5))
    kit.stack(cell, kit.box(x1, VSS_BAR[0], x2, VSS_BAR[1]), "Metal2", "Metal5")


# ---------------------------------------------------------------------
#  Cell
# ---------------------------------------------------------------------

def draw(layout, sizes):
    for key in ("tail_copies", "tail_dummies", "tail_w", "tail_l", "tail_ng", "divider_w",
                "divider_top_l", "divider_bottom_l", "cb_side"):
        if key not in sizes:
            raise LayoutError(f"sizes lack '{key}'")
    cell = layout.create_cell("vco_bias")

    row = mirror(cell, sizes)
    bias = divider(cell, sizes, row["ring"])
    decoupling(cell, sizes, row["ring"], bias["strap"])

    # VSS pins on the Metal1 bar
    vss = []
    for x1, x2 in VSS_X:
        vss.append(kit.box(x1, 0.0, x2, VSS_BAR[1]))
        kit.paint(cell, "Metal2", vss[-1])
        kit.via_array(cell, kit.VIAS[0], kit.box(x1, VSS_BAR[0], x2, VSS_BAR[1]))
    reach = max(max(abs(x1), abs(x2)) for x1, x2 in VSS_X)
    kit.paint(cell, "Metal1", kit.box(-reach - 1.0, VSS_BAR[0], reach + 1.0, VSS_BAR[1]))

    extent = cell.dbbox()
    envelope = kit.box(-HALF_WIDTH, 0.0, HALF_WIDTH, HEIGHT)
    if not envelope.contains(extent.p1) or not envelope.contains(extent.p2):
        raise LayoutError(f"bias cell {extent} leaves its envelope {envelope}")

    # VDD and IBIAS pins end at the VB strap, so that no other net's
    # Metal3 lies over a pin
    strap = bias["strap"]
    pins = {"TAIL":  [("Metal2", row["tail"])],
            "IBIAS": [("Metal2", kit.box(IBIAS_X[0], strap.top, IBIAS_X[1], HEIGHT))],
            "VDD":   [("Metal2", kit.box(VDD_X[0], 0.0, VDD_X[1], strap.bottom))],
            "VB":    [("Metal2", area) for area in bias["vb"]],
            "VSS":   [("Metal2", area) for area in vss]}
    return cell, pins


# ---------------------------------------------------------------------
#  Script
# ---------------------------------------------------------------------

# Labels are placed here and not in draw(), so that the core, which
# labels its own ports, holds no texts inside this cell.
def labelled(cell, pins):
    for net, boxes in pins.items():
        for metal, area in boxes:
            y = area.top - 0.5 if area.top >= HEIGHT else area.bottom + 0.5
            kit.label(cell, metal, net, area.center().x, y)


if __name__ == "__main__":
    kit.main("bias.py", draw, globals(), labels=labelled)
