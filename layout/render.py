# =====================================================================
#  render.py : spiral or VCO layout GDS to a PNG picture
# =====================================================================
#
# Usage: klayout -zz -r layout/render.py -rd gds=build/layout/NAME.gds [-rd png=OUT.png]
#        [-rd style=spiral|top] [-rd cell=NAME] [-rd width=PIXELS] [-rd height=PIXELS]

import os
import sys

import pya


def fail(message):
    print(f"render: {message}", file=sys.stderr)
    sys.exit(1)


# =====================================================================
#  Layer styles
# =====================================================================

# layer, datatype, fill colour, frame colour, stipple
SPIRAL = [
    (46,  21, 0xE8E8E8, 0xB0B0B0, 1),
    (27,   0, 0xFFFFFF, 0x000000, 1),
    (126,  0, 0x3060D0, 0x3060D0, 0),
    (134,  0, 0xD09030, 0x906010, 0),
    (133,  0, 0x202020, 0x202020, 0),
    (27,   2, 0xE02020, 0xE02020, 0),
    (134, 25, 0x000000, 0x000000, 1),
    (27,  25, 0xE02020, 0xE02020, 1),
    (63,   0, 0x008000, 0x008000, 1),
]

# Later rows are drawn over earlier ones. Frames on 126/0 and 134/0
# match the fill because the spirals are arrays of 0.5 um cells whose
# frames would otherwise darken them.
TOP = [
    (1,    0, 0x40B040, 0x40B040, 0),
    (5,    0, 0xE03030, 0xE03030, 0),
    (8,    0, 0x7070E0, 0x4040A0, 0),
    (10,   0, 0xE070B0, 0xA04070, 0),
    (30,   0, 0x20A0A0, 0x107070, 0),
    (67,   0, 0x909020, 0x606010, 0),
    (126,  0, 0x2050C0, 0x2050C0, 0),
    (36,   0, 0xA040D0, 0x702090, 0),
    (133,  0, 0x202020, 0x202020, 0),
    (134,  0, 0xE0A030, 0xE0A030, 0),
    (27,   0, 0xFFFFFF, 0x000000, 1),
    (63,   0, 0x007000, 0x007000, 1),
    (8,   25, 0x000000, 0x000000, 1),
    (10,  25, 0x000000, 0x000000, 1),
    (30,  25, 0x000000, 0x000000, 1),
    (67,  25, 0x000000, 0x000000, 1),
    (126, 25, 0x000000, 0x000000, 1),
    (134, 25, 0x000000, 0x000000, 1),
    (27,  25, 0xC01010, 0xC01010, 1),
]

# layers, default width and height in pixels
STYLES = {
    "spiral": (SPIRAL, 1200, 1200),
    "top":    (TOP,    1600,  520),
}


# =====================================================================
#  Options
# =====================================================================

gds = globals().get("gds")
if not gds:
    fail("give the layout with -rd gds=FILE.gds")
if not os.path.isfile(gds):
    fail(f"no layout {gds}")
png = globals().get("png") or gds.rsplit(".", 1)[0] + ".png"

style = globals().get("style") or "spiral"
if style not in STYLES:
    fail(f"unknown style {style}, use one of {', '.join(STYLES)}")
layers, default_width, default_height = STYLES[style]
try:
    width = int(globals().get("width") or default_width)
    height = int(globals().get("height") or default_height)
except ValueError:
    fail("width and height must be whole numbers of pixels")
if width < 1 or height < 1:
    fail("width and height must be positive")


# =====================================================================
#  View
# =====================================================================

view = pya.LayoutView()
try:
    view.load_layout(gds, False)
except RuntimeError as error:
    fail(f"cannot read {gds}: {error}")

cell = globals().get("cell")
if cell:
    layout = view.active_cellview().layout()
    if not layout.has_cell(cell):
        fail(f"no cell {cell} in {gds}")
    view.active_cellview().cell_name = cell

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "4")
view.clear_layers()
for layer, datatype, fill, frame, stipple in layers:
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = fill
    node.frame_color = frame
    node.dither_pattern = stipple
    node.transparent = layer in (46, 27)
    view.insert_layer(view.end_layers(), node)

view.max_hier()
view.zoom_fit()
view.save_image(png, width, height)
print(f"render: {png}")
