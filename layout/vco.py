# =====================================================================
#  vco.py : VCO top cell, the core between two spirals
# =====================================================================
#
# Usage: klayout -b -r layout/vco.py -rd sizes=vco/sizes.txt
#            -rd spiral=build/layout/tank_1n0.gds -rd out=GDS
#            [-rd wires=vco/wires.txt]
#
# Each spiral is turned so that its leads face the axis x = 0, and the
# origin is the axis at the lower edge of the IND regions (doc/vco.rst
# section 4). The wires file lists the drawn tank loop for thesp pi.

import sys
from pathlib import Path

sys.path.insert(0, str(Path(globals().get("__file__", "layout/kit.py")).resolve().parent))

import pya

import kit
import bias
import vco_core

# ---------------------------------------------------------------------
#  Floorplan
# ---------------------------------------------------------------------

SPIRAL      = "build/layout/tank_1n0.gds"
SPIRAL_CELL = "tank_1n0"
RIGHT       = pya.DTrans(pya.DTrans.M45, 213.0, 67.0)
LEFT        = pya.DTrans(pya.DTrans.R90, -213.0, 67.0)
IND_X       = 114.0         # inner edge of each IND region
OUTER_X     = 388.5
TOP         = 242.5
CORE_X      = vco_core.HALF_WIDTH
LEAD        = vco_core.LEAD
LINK        = vco_core.LINK
LABEL_X     = 99.0          # port labels on the top cell's own metal

# The bias block's Metal1 VSS bar ends at x = +-57 in the core. The
# straps to the spirals' ties start 1 um inside its ends.
VSS_BAR     = (vco_core.BIAS_Y + bias.VSS_BAR[0], vco_core.BIAS_Y + bias.VSS_BAR[1])
VSS_FROM    = max(max(abs(x1), abs(x2)) for x1, x2 in bias.VSS_X)

ENVELOPE    = kit.box(-OUTER_X, 0.0, OUTER_X, TOP)


# ---------------------------------------------------------------------
#  Spiral
# ---------------------------------------------------------------------

# Spiral cell copied from its GDS. Its LA and LB texts on TopMetal2 are
# removed, so that the leads take the top cell's names (OUTP, OUTN,
# VDD) and no spiral pin is left under a label of its own.
def spiral_cell(layout, path):
    path = Path(path)
    if not path.is_file():
        raise kit.LayoutError(f"spiral GDS '{path}' not found (run make)")
    source = pya.Layout()
    source.read(str(path))
    found = source.cell(SPIRAL_CELL)
    if found is None:
        raise kit.LayoutError(f"'{path}' holds no cell '{SPIRAL_CELL}'")
    if layout.cell(SPIRAL_CELL) is not None:
        raise kit.LayoutError(f"the layout already holds a cell '{SPIRAL_CELL}'")
    cell = layout.create_cell(SPIRAL_CELL)
    cell.copy_tree(found)

    texts = cell.shapes(kit.text_layer(layout, "TopMetal2"))
    leads = [shape for shape in texts.each() if shape.is_text() and shape.text_string in ("LA", "LB")]
    if len(leads) != 2:
        raise kit.LayoutError(f"spiral '{SPIRAL_CELL}' has {len(leads)} LA/LB texts on TopMetal2, not 2")
    for shape in leads:
        texts.erase(shape)
    return cell


# IND region, the LA and LB stubs outside it and the substrate tie, in
# the spiral cell's own coordinates
def spiral_parts(cell):
    dbu = cell.layout().dbu
    ind = kit.region(cell, "IND").merged()
    if ind.count() != 1:
        raise kit.LayoutError(f"spiral has {ind.count()} IND regions, not 1")
    stubs = (kit.region(cell, "TopMetal2") - ind).merged()
    parts = {"IND": ind.bbox().to_dtype(dbu)}

    near = round(2.0 / dbu)
    pins = cell.shapes(cell.layout().layer(27, 25))
    for shape in pins.each():
        if not shape.is_text() or shape.text_string not in ("LA", "LB"):
            continue
        at = shape.text.trans.disp
        touching = [polygon for polygon in stubs.each() if polygon.bbox().enlarged(near, near).contains(at)]
        if len(touching) != 1:
            raise kit.LayoutError(f"no single TopMetal2 stub at the spiral's {shape.text_string} pin")
        parts[shape.text_string] = touching[0].bbox().to_dtype(dbu)
    for name in ("LA", "LB"):
        if name not in parts:
            raise kit.LayoutError(f"spiral has no {name} pin text on 27/25")

    tie = kit.region(cell, "Metal1").merged()
    if tie.count() != 1:
        raise kit.LayoutError(f"spiral has {tie.count()} Metal1 shapes, not its one tie")
    parts["tie"] = tie.bbox().to_dtype(dbu)
    return parts


# The floorplan's numbers, checked on the placed spiral
def check_placement(side, parts):
    sign = 1 if side == "right" else -1
    ind = parts["IND"]
    inner = ind.left if sign > 0 else -ind.right
    if abs(inner - IND_X) > 1e-3 or abs(ind.bottom) > 1e-3 or ind.top > TOP + 1e-3:
        raise kit.LayoutError(f"{side} spiral's IND region lies at {ind}, not from x = {sign * IND_X} and y = 0")
    for name, span in (("LA", LEAD), ("LB", LINK)):
        stub = parts[name]
        reach = stub.right if sign > 0 else -stub.left
        if stub.bottom > span[0] or stub.top < span[1] or abs(reach - IND_X) > 1e-3:
            raise kit.LayoutError(f"{side} spiral's {name} stub {stub} does not meet y {span[0]:g}..{span[1]:g} "
                                  f"at the IND edge")


# ---------------------------------------------------------------------
#  Wires file
# ---------------------------------------------------------------------

# Inside the core the loop runs through the coupling MIM down to the
# centre of the bank's fingers, whose VTUNE strip spans them, and
# across on the VTUNE strap.
def write_wires(pins, core_pins, path):
    lead_p = vco_core.pin(pins, "OUTP", "TopMetal2")
    lead_n = vco_core.pin(pins, "OUTN", "TopMetal2")
    link_p, link_n = sorted((area for _, area in pins["VDD"]), key=lambda area: -area.center().x)
    strap, bank_p, bank_n = sorted((area for _, area in core_pins["VTUNE"]), key=lambda area: abs(area.center().x))
    if bank_p.center().x < 0:
        bank_p, bank_n = bank_n, bank_p
    centre_p = bank_p.center().x
    centre_n = bank_n.center().x
    tune_y = strap.center().y
    lead_y = lead_p.center().y
    link_y = link_p.center().y
    if abs(centre_p + centre_n) > 1e-3:
        raise kit.LayoutError(f"bank centres at x = {centre_n:g} and {centre_p:g} are not symmetric")
    segments = [
        ("lead_p",   centre_p,     lead_y,       lead_p.right,  lead_y),
        ("link",     link_p.right, link_y,       link_n.left,   link_y),
        ("lead_n",   lead_n.left,  lead_y,       centre_n,      lead_y),
        ("plate_n",  centre_n,     lead_y,       centre_n,      tune_y),
        ("vtune",    centre_n,     tune_y,       centre_p,      tune_y),
        ("plate_p",  centre_p,     tune_y,       centre_p,      lead_y),
    ]

    path = Path(path)
    lines = [
        "# " + "=" * 69,
        f"#  {path.name} : drawn tank wiring of the VCO",
        "# " + "=" * 69,
        "# Written by layout/vco.py from the shapes of the top cell vco. The",
        "# leads and the VDD link end at the IND edges, where the spirals'",
        "# pins are. plate_n, vtune and plate_p are drawn by the core on lower",
        "# metal and the MIM plates, and are taken as lines of the leads' width.",
        "",
        f"width   {lead_p.height():g}",
        "layer   TopMetal2",
        "state   drawn",
        "",
        f"#        {'name':<8}{'x0':>6} {'y0':>5}  {'x1':>6} {'y1':>5}",
    ]
    for name, x0, y0, x1, y1 in segments:
        lines.append(f"segment  {name:<8}{x0:>6g} {y0:>5g}  {x1:>6g} {y1:>5g}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------------
#  Cell
# ---------------------------------------------------------------------

def draw(layout, sizes):
    top = layout.create_cell("vco")

    # core on the axis
    core, core_pins = vco_core.draw(layout, sizes)
    vco_core.place(top, core, pya.DTrans())

    # spirals, leads towards the axis
    tank = spiral_cell(layout, globals().get("spiral") or SPIRAL)
    local = spiral_parts(tank)
    placed = {}
    for side, trans in (("right", RIGHT), ("left", LEFT)):
        vco_core.place(top, tank, trans)
        placed[side] = {name: trans * area for name, area in local.items()}
        check_placement(side, placed[side])

    pins = {"OUTP": [], "OUTN": [], "VDD": [], "VSS": []}
    for side, sign, out in (("right", 1, "OUTP"), ("left", -1, "OUTN")):
        parts = placed[side]

        # output lead onto LA, VDD link onto LB
        lead = kit.box(sign * CORE_X, LEAD[0], sign * IND_X, LEAD[1])
        link = kit.box(sign * CORE_X, LINK[0], sign * IND_X, LINK[1])
        kit.paint(top, "TopMetal2", lead)
        kit.paint(top, "TopMetal2", link)
        pins[out].append(("TopMetal2", lead))
        pins["VDD"].append(("TopMetal2", link))

        # VSS bar of the bias block out to the spiral's tie
        tie = parts["tie"]
        outer = tie.right if sign > 0 else tie.left
        strap = kit.box(sign * VSS_FROM, VSS_BAR[0], outer, VSS_BAR[1])
        kit.paint(top, "Metal1", strap)
        kit.paint(top, "Metal1", kit.box(tie.left, VSS_BAR[0], tie.right, tie.top))
        pins["VSS"].append(("Metal1", strap))

    # ports, the supplies on both sides
    for sign in (1, -1):
        kit.label(top, "TopMetal2", "VDD", sign * LABEL_X, sum(LINK) / 2)
        kit.label(top, "Metal1", "VSS", sign * LABEL_X, sum(VSS_BAR) / 2)
    kit.label(top, "TopMetal2", "OUTP", LABEL_X, sum(LEAD) / 2)
    kit.label(top, "TopMetal2", "OUTN", -LABEL_X, sum(LEAD) / 2)
    kit.label(top, "Metal3", "VTUNE", 0.0, 1.0)
    ibias = vco_core.pin(core_pins, "IBIAS", "Metal2")
    kit.label(top, "Metal2", "IBIAS", ibias.center().x, ibias.top - 0.5)
    return top, pins, core_pins


if __name__ == "__main__":
    # kit.main takes only draw(layout, sizes), so the wires file is
    # written on the way out of draw, from the pins it returns
    def draw_and_list(layout, sizes):
        cell, pins, core_pins = draw(layout, sizes)
        if globals().get("wires"):
            write_wires(pins, core_pins, globals()["wires"])
        return cell, pins

    kit.main("vco.py", draw_and_list, globals(), envelope=ENVELOPE)
