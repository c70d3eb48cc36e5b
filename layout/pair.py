# =====================================================================
#  pair.py : cross-coupled npn13G2 pair of the VCO core
# =====================================================================
#
# Usage: klayout -b -r layout/pair.py -rd sizes=vco/sizes.txt
#            -rd out=build/layout/vco_pair.gds
#
# Q1 (collector OUTP) is on the right and Q2 (collector OUTN) is its
# mirror image on the left. The core places the cell with y = 0 on its
# own y = 50, just above the VTUNE strap on Metal3.

import sys
from pathlib import Path

sys.path.insert(0, str(Path(globals().get("__file__", "layout/kit.py")).resolve().parent))

import pya

import kit

# ---------------------------------------------------------------------
#  Floorplan
# ---------------------------------------------------------------------

HALF_WIDTH = 11.0          # cell spans x -11..11
HEIGHT     = 22.0          # and y 0..22
DEVICE_X   = 4.6           # emitter centre of Q1, Q2 at -DEVICE_X
DEVICE_Y   = 10.0

OUT_PIN    = (8.0, 4.0, 11.0, 18.0)    # OUTP on TopMetal1, OUTN mirrored
OUT_STACK  = (8.0, 4.0, 10.7, 12.0)    # Metal2 to TopMetal1 under it
TAIL_PIN   = (-2.0, 2.0)               # Metal2 trunk, up to the top edge
VSS_PIN    = (-9.0, -6.0)              # Metal2, up to the top edge

# Q1's base runs left on Metal3 and Q2's right on Metal4. Q2's riser
# needs Metal3 on its way up, so its band lies below Q1's to keep that
# landing off Q1's strap.
CROSS_Q1   = (5.2, 5.7)
CROSS_Q2   = (4.4, 4.9)

# Pads around the kit cell's terminals
PAD_HALF   = 0.40          # half width of the base pad and drop
RING_GAP   = 0.35          # pads to the ring's Metal1
EMITTER_M2 = 0.30          # base drop to the emitter's Metal2
OVERLAP    = 0.10          # collector pad over the collector bar
BAR_BELOW  = 0.11          # collector pad beyond the bar, downwards
BAR_ABOVE  = 0.55          # and upwards
EMITTER_X  = 0.275         # collector landing clear of the emitter's Metal2

# Cont rows on the substrate ring
CONT_SIZE  = 0.16
CONT_PITCH = 0.36
CONT_END   = 0.10

snap = kit.snap


def mirror(area):
    return pya.DBox(-area.right, area.bottom, -area.left, area.top)


def both(cell, name, area):
    kit.paint(cell, name, area)
    kit.paint(cell, name, mirror(area))


# ---------------------------------------------------------------------
#  Kit cell terminals
# ---------------------------------------------------------------------

def merged(cell, name):
    return kit.region(cell, name).merged()


def in_um(cell, area):
    return area.to_dtype(cell.layout().dbu)


# Collector, base and emitter metal and the substrate ring of the
# npn13G2 cell, found from its shapes so that a changed kit cell is
# refused rather than wired wrong
def terminals(device):
    metal1 = [in_um(device, polygon.bbox()) for polygon in merged(device, "Metal1").each()]
    metal2 = [in_um(device, polygon.bbox()) for polygon in merged(device, "Metal2").each()]
    collector = [area for area in metal1 if area.bottom > 0]
    base = [area for area in metal1 if area.top < 0]
    emitter = [area for area in metal2 if area.contains(pya.DPoint(0, 0))]
    if len(collector) != 1 or len(base) != 1 or len(emitter) != 1:
        raise kit.LayoutError("npn13G2 cell: expected one collector and one base bar on "
                              "Metal1 and one emitter on Metal2")

    rings = [polygon for polygon in merged(device, "Activ").each() if polygon.holes() == 1]
    if len(rings) != 1:
        raise kit.LayoutError("npn13G2 cell: no single substrate ring on Activ")
    hole = pya.Polygon(list(rings[0].each_point_hole(0)))
    if merged(device, "Cont").interacting(pya.Region(rings[0])).count():
        raise kit.LayoutError("npn13G2 cell: its substrate ring already has contacts")
    return {"collector": collector[0], "base": base[0], "emitter": emitter[0],
            "outer": in_um(device, rings[0].bbox()), "inner": in_um(device, hole.bbox())}


# ---------------------------------------------------------------------
#  Substrate ring
# ---------------------------------------------------------------------

# One row of contacts along a strip of the ring, centred across it
def contact_row(cell, strip, start, stop):
    along = strip.width() > strip.height()
    length = stop - start - 2 * CONT_END
    count = int((length - CONT_SIZE) / CONT_PITCH + 1e-9) + 1
    first = snap((start + stop) / 2 - ((count - 1) * CONT_PITCH + CONT_SIZE) / 2)
    if along:
        across = snap(strip.center().y - CONT_SIZE / 2)
    else:
        across = snap(strip.center().x - CONT_SIZE / 2)
    shapes = cell.shapes(kit.layer(cell.layout(), "Cont"))
    for index in range(count):
        position = first + index * CONT_PITCH
        if along:
            shapes.insert(pya.DBox(position, across, position + CONT_SIZE, across + CONT_SIZE))
        else:
            shapes.insert(pya.DBox(across, position, across + CONT_SIZE, position + CONT_SIZE))


# Contacts and Metal1 over one ring; returns its bottom and top strips
def substrate_ring(cell, outer, inner):
    bottom = kit.box(outer.left, outer.bottom, outer.right, inner.bottom)
    top = kit.box(outer.left, inner.top, outer.right, outer.top)
    left = kit.box(outer.left, inner.bottom, inner.left, inner.top)
    right = kit.box(inner.right, inner.bottom, outer.right, inner.top)
    for strip in (bottom, top, left, right):
        kit.paint(cell, "Metal1", strip)
    contact_row(cell, bottom, outer.left, outer.right)
    contact_row(cell, top, outer.left, outer.right)
    contact_row(cell, left, inner.bottom, inner.top)
    contact_row(cell, right, inner.bottom, inner.top)
    return bottom, top


# ---------------------------------------------------------------------
#  Pair
# ---------------------------------------------------------------------

def draw(layout, sizes):
    if sizes["hbt_nx"] != 1:
        raise kit.LayoutError(f"hbt_nx is {sizes['hbt_nx']}, but the pair is drawn only "
                              f"with the kit's npn13G2 cell, which is Nx=1")

    cell = layout.create_cell("vco_pair")
    device = kit.gds_cell(layout, "npn13G2")
    found = terminals(device)

    # devices
    shift = pya.DVector(DEVICE_X, DEVICE_Y)
    cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(shift)))
    cell.insert(pya.DCellInstArray(device.cell_index(),
                                   pya.DTrans(pya.DTrans.M90, -DEVICE_X, DEVICE_Y)))
    collector, base, emitter, outer, inner = (
        found[key].moved(shift) for key in ("collector", "base", "emitter", "outer", "inner"))

    # substrate rings, joined across the axis
    ring_bottom, ring_top = substrate_ring(cell, outer, inner)
    substrate_ring(cell, mirror(outer), mirror(inner))
    for strip in (ring_bottom, ring_top):
        kit.paint(cell, "Metal1", kit.box(-outer.left, strip.bottom, outer.left, strip.top))

    # output stacks and pins
    out_pin = kit.box(*OUT_PIN)
    out_stack = kit.box(*OUT_STACK)
    kit.stack(cell, out_stack, "Metal2", "TopMetal1")
    kit.stack(cell, mirror(out_stack), "Metal2", "TopMetal1")
    both(cell, "TopMetal1", out_pin)

    # collectors out to their own stack
    pad = kit.box(collector.right - OVERLAP, collector.bottom - BAR_BELOW,
                  inner.right - RING_GAP, collector.top + BAR_ABOVE)
    landing = kit.box(emitter.right + EMITTER_X, pad.bottom, pad.right, pad.top)
    both(cell, "Metal1", pad)
    both(cell, "Metal2", kit.box(landing.left, landing.bottom, out_stack.center().x, landing.top))
    kit.via_array(cell, kit.VIAS[0], landing)
    kit.via_array(cell, kit.VIAS[0], mirror(landing))

    # base pads and drops
    centre = base.center().x
    pad = kit.box(centre - PAD_HALF, inner.bottom + RING_GAP, centre + PAD_HALF, base.top)
    landing = kit.box(pad.left, pad.bottom, pad.right, emitter.bottom - EMITTER_M2)
    both(cell, "Metal1", pad)
    kit.via_array(cell, kit.VIAS[0], landing)
    kit.via_array(cell, kit.VIAS[0], mirror(landing))

    # Q1 base to OUTN on Metal3
    kit.paint(cell, "Metal2", kit.box(pad.left, CROSS_Q1[0], pad.right, landing.top))
    riser = kit.box(pad.left, CROSS_Q1[0], pad.right, CROSS_Q1[1])
    kit.via_array(cell, kit.VIAS[1], riser)
    kit.paint(cell, "Metal3", kit.box(-out_stack.center().x, riser.bottom, riser.right, riser.top))

    # Q2 base to OUTP on Metal4
    kit.paint(cell, "Metal2", mirror(kit.box(pad.left, CROSS_Q2[0], pad.right, landing.top)))
    riser = mirror(kit.box(pad.left, CROSS_Q2[0], pad.right, CROSS_Q2[1]))
    kit.paint(cell, "Metal3", riser)
    kit.via_array(cell, kit.VIAS[1], riser)
    kit.via_array(cell, kit.VIAS[2], riser)
    kit.paint(cell, "Metal4", kit.box(riser.left, riser.bottom, out_stack.center().x, riser.top))

    # emitters to the axis and up to TAIL
    tail_pin = kit.box(TAIL_PIN[0], emitter.bottom, TAIL_PIN[1], HEIGHT)
    kit.paint(cell, "Metal2", kit.box(-emitter.right, emitter.bottom, emitter.right, emitter.top))
    kit.paint(cell, "Metal2", tail_pin)

    # VSS from Q2's ring to the top edge
    vss_pin = kit.box(VSS_PIN[0], ring_top.bottom, VSS_PIN[1], HEIGHT)
    kit.paint(cell, "Metal2", vss_pin)
    kit.via_array(cell, kit.VIAS[0], vss_pin & mirror(ring_top))

    pins = {
        "OUTP": [("TopMetal1", out_pin)],
        "OUTN": [("TopMetal1", mirror(out_pin))],
        "TAIL": [("Metal2", tail_pin)],
        "VSS":  [("Metal2", vss_pin)],
    }
    return cell, pins


# ---------------------------------------------------------------------
#  Script
# ---------------------------------------------------------------------

def labelled(cell, pins):
    for net, boxes in pins.items():
        metal, area = boxes[0]
        kit.label(cell, metal, net, area.center().x, area.top - 1.0)


if __name__ == "__main__":
    kit.main("pair.py", draw, globals(), envelope=kit.box(-HALF_WIDTH, 0.0, HALF_WIDTH, HEIGHT),
             labels=labelled)
