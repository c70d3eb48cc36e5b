# =====================================================================
#  render.py : spiral GDS to a PNG picture
# =====================================================================
#
# Usage: klayout -zz -r layout/render.py -rd gds=build/layout/NAME.gds [-rd png=OUT.png]

import sys

import pya

# layer, datatype, fill colour, frame colour, stipple
STYLE = [
    (46, 21, 0xE8E8E8, 0xB0B0B0, 1),
    (27, 0, 0xFFFFFF, 0x000000, 1),
    (126, 0, 0x3060D0, 0x3060D0, 0),
    (134, 0, 0xD09030, 0x906010, 0),
    (133, 0, 0x202020, 0x202020, 0),
    (27, 2, 0xE02020, 0xE02020, 0),
    (134, 25, 0x000000, 0x000000, 1),
    (27, 25, 0xE02020, 0xE02020, 1),
    (63, 0, 0x008000, 0x008000, 1),
]

gds = globals().get("gds")
if not gds:
    print("render: give the layout with -rd gds=FILE.gds", file=sys.stderr)
    sys.exit(1)
png = globals().get("png") or gds.rsplit(".", 1)[0] + ".png"

view = pya.LayoutView()
view.load_layout(gds, False)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "4")
view.clear_layers()
for layer, datatype, fill, frame, stipple in STYLE:
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = fill
    node.frame_color = frame
    node.dither_pattern = stipple
    node.transparent = layer in (46, 27)
    view.insert_layer(view.end_layers(), node)

view.max_hier()
view.zoom_fit()
view.save_image(png, 1200, 1200)
print(f"render: {png}")
