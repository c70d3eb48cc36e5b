# =====================================================================
#  vco_core.py : draws the VCO core cell from the sizes file
# =====================================================================
#
# Usage: klayout -b -r layout/vco_core.py -rd sizes=vco/sizes.txt
#            -rd out=build/layout/vco_core.gds
#
# The core lies in the gap between the two spirals, symmetric about
# x = 0, with y = 0 at the lower edge of the IND regions (doc/vco.rst
# section 4). OUTP is on the right, OUTN on the left.

import sys
from pathlib import Path

sys.path.insert(0, str(Path(globals().get("__file__", "layout/kit.py")).resolve().parent))

import pya

import kit
import varactor
import pair
import bias

# ---------------------------------------------------------------------
#  Floorplan
# ---------------------------------------------------------------------

HALF_WIDTH = 84.0          # core spans x -84..84
HEIGHT     = 242.0         # and y 0..242
BANK_X     = 12.0          # inner edge of each varactor cell
PAIR_Y     = 50.0
BIAS_Y     = 100.0
LEAD       = (10.0, 30.0)  # OUTP and OUTN leads on TopMetal2
LINK       = (74.0, 94.0)  # VDD strap on TopMetal2
VTUNE      = (42.0, 48.0)  # VTUNE strap across the axis on Metal3
FIXED_Y    = 20.0          # centre of the fixed MIM


def place(top, cell, trans):
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))


def moved(pins, trans):
    return {net: [(metal, trans * area) for metal, area in boxes] for net, boxes in pins.items()}


def pin(pins, net, metal):
    for found, area in pins.get(net, []):
        if found == metal:
            return area
    raise kit.LayoutError(f"subcell gives no {metal} pin for {net}")


# Vertical Metal2 strap from one pin's edge to another's
def riser(top, low, high):
    x1 = max(low.left, high.left)
    x2 = min(low.right, high.right)
    if x2 - x1 < kit.WIDTH["Metal2"]:
        raise kit.LayoutError(f"pins {low} and {high} do not line up")
    kit.paint(top, "Metal2", kit.box(x1, low.bottom, x2, high.top))


def draw(layout, sizes):
    top = layout.create_cell("vco_core")

    # subcells
    bank, bank_pins = varactor.draw(layout, sizes)
    couple, pair_pins = pair.draw(layout, sizes)
    block, bias_pins = bias.draw(layout, sizes)

    right = pya.DTrans(BANK_X, 0.0)
    left = pya.DTrans(pya.DTrans.M90, -BANK_X, 0.0)
    place(top, bank, right)
    place(top, bank, left)
    place(top, couple, pya.DTrans(0.0, PAIR_Y))
    place(top, block, pya.DTrans(0.0, BIAS_Y))
    bank_p = moved(bank_pins, right)
    bank_n = moved(bank_pins, left)
    pairs = moved(pair_pins, pya.DTrans(0.0, PAIR_Y))
    biases = moved(bias_pins, pya.DTrans(0.0, BIAS_Y))

    # output leads onto the coupling MIMs
    plate_p = pin(bank_p, "OUT", "TopMetal1")
    plate_n = pin(bank_n, "OUT", "TopMetal1")
    lead_p = kit.box(plate_p.left + 0.5, LEAD[0], HALF_WIDTH, LEAD[1])
    lead_n = kit.box(-HALF_WIDTH, LEAD[0], plate_n.right - 0.5, LEAD[1])
    for lead, plate in ((lead_p, plate_p), (lead_n, plate_n)):
        kit.paint(top, "TopMetal2", lead)
        kit.via_array(top, kit.VIAS[5], lead & plate)

    # fixed MIM, top plate OUTP
    side = sizes["cf_side"]
    fixed = kit.pcell(layout, "cmim", w=f"{side:g}u", l=f"{side:g}u")
    place(top, fixed, pya.DTrans(-side / 2, FIXED_Y - side / 2))
    strap = (FIXED_Y - 3.0, FIXED_Y + 3.0)
    kit.paint(top, "TopMetal1", kit.box(0.0, strap[0], plate_p.left + 1.0, strap[1]))

    # its bottom plate to OUTN, through TopVia1 clear of the MIM
    bottom = kit.box(-side / 2 - 6.0, strap[0], -side / 2, strap[1])
    kit.paint(top, "Metal5", bottom)
    landing = kit.box(bottom.left, strap[0], bottom.left + 3.0, strap[1])
    kit.paint(top, "TopMetal1", kit.box(plate_n.right - 1.0, strap[0], landing.right, strap[1]))
    kit.via_array(top, kit.VIAS[4], landing)

    # pair collectors to the MIM plates
    for net, plate in (("OUTP", plate_p), ("OUTN", plate_n)):
        end = pin(pairs, net, "TopMetal1")
        if plate.left > end.right:
            kit.paint(top, "TopMetal1", kit.box(end.left, end.bottom, plate.left + 1.0, end.top))
        else:
            kit.paint(top, "TopMetal1", kit.box(plate.right - 1.0, end.bottom, end.right, end.top))

    # VTUNE across the axis and down to the lower edge
    tune_p = pin(bank_p, "VTUNE", "Metal3")
    tune_n = pin(bank_n, "VTUNE", "Metal3")
    tune = kit.box(tune_n.right - 0.5, VTUNE[0], tune_p.left + 0.5, VTUNE[1])
    kit.paint(top, "Metal3", tune)
    kit.paint(top, "Metal3", kit.box(-2.0, 0.0, 2.0, VTUNE[1]))

    # risers under the VDD strap
    riser(top, pin(bank_p, "VB", "Metal2"), pin(biases, "VB", "Metal2"))
    vb_left = [area for metal, area in biases["VB"] if metal == "Metal2" and area.center().x < 0]
    riser(top, pin(bank_n, "VB", "Metal2"), vb_left[0])
    for bank_side in (bank_p, bank_n):
        low = pin(bank_side, "VSS", "Metal2")
        for metal, high in biases["VSS"]:
            if metal == "Metal2" and high.left <= low.center().x <= high.right:
                riser(top, low, high)
                break
        else:
            raise kit.LayoutError(f"no VSS pin of the bias block above {low}")
    pair_vss = pin(pairs, "VSS", "Metal2")
    for metal, high in biases["VSS"]:
        if metal == "Metal2" and high.left <= pair_vss.center().x <= high.right:
            riser(top, pair_vss, high)
    riser(top, pin(pairs, "TAIL", "Metal2"), pin(biases, "TAIL", "Metal2"))

    # VDD strap and its drop to the divider
    link = kit.box(-HALF_WIDTH, LINK[0], HALF_WIDTH, LINK[1])
    kit.paint(top, "TopMetal2", link)
    vdd = pin(biases, "VDD", "Metal2")
    drop = kit.box(vdd.center().x - 3.0, LINK[0] + 2.0, vdd.center().x + 3.0, LINK[1] - 2.0)
    kit.stack(top, drop, "Metal2", "TopMetal2")
    kit.paint(top, "Metal2", kit.box(vdd.left, drop.bottom, vdd.right, vdd.top))

    # ports
    ibias = pin(biases, "IBIAS", "Metal2")
    kit.label(top, "TopMetal2", "VDD", 0.0, sum(LINK) / 2)
    kit.label(top, "TopMetal2", "OUTP", HALF_WIDTH - 5.0, sum(LEAD) / 2)
    kit.label(top, "TopMetal2", "OUTN", -HALF_WIDTH + 5.0, sum(LEAD) / 2)
    kit.label(top, "Metal3", "VTUNE", 0.0, 1.0)
    kit.label(top, "Metal2", "IBIAS", ibias.center().x, ibias.top - 0.5)
    kit.label(top, "Metal2", "VSS", pair_vss.center().x, pair_vss.top + 2.0)

    # the tank loop's path, for the top cell's wires file
    return top, {"OUTP": [("TopMetal2", lead_p), ("TopMetal1", plate_p)],
                 "OUTN": [("TopMetal2", lead_n), ("TopMetal1", plate_n)],
                 "VTUNE": [("Metal3", tune), ("Metal3", tune_p), ("Metal3", tune_n)],
                 "VDD": [("TopMetal2", link)],
                 "IBIAS": [("Metal2", ibias)]}


if __name__ == "__main__":
    kit.main("vco_core.py", draw, globals(), envelope=kit.box(-HALF_WIDTH, 0.0, HALF_WIDTH, HEIGHT))
