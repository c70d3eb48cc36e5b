# =====================================================================
#  kit.py : SG13G2 layers, vias and kit cells for the VCO layout
# =====================================================================
#
# Runs inside KLayout (klayout -b -r), because the kit's PCells need
# KLayout's own pya. Lengths are um unless a name ends in _dbu.

import os
import re
import shutil
import sys
import tempfile
from pathlib import Path

import pya

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
KIT_PYTHON = PDK / "libs.tech" / "klayout" / "python"
KIT_GDS = PDK / "libs.ref" / "sg13g2_pr" / "gds" / "sg13g2_pr.gds"


class LayoutError(Exception):
    pass


# ---------------------------------------------------------------------
#  Layers
# ---------------------------------------------------------------------

LAYERS = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "nSD":       (7, 0),
    "Cont":      (6, 0),
    "pSD":       (14, 0),
    "NWell":     (31, 0),
    "Metal1":    (8, 0),
    "Via1":      (19, 0),
    "Metal2":    (10, 0),
    "Via2":      (29, 0),
    "Metal3":    (30, 0),
    "Via3":      (49, 0),
    "Metal4":    (50, 0),
    "Via4":      (66, 0),
    "Metal5":    (67, 0),
    "MIM":       (36, 0),
    "Vmim":      (129, 0),
    "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2":   (133, 0),
    "TopMetal2": (134, 0),
    "TEXT":      (63, 0),
    "IND":       (27, 0),
    "PolyRes":   (128, 0),
}

GRID = 0.005

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# Via between METALS[i] and METALS[i + 1]: size, space, enclosure of
# the lower and of the upper metal. Via arrays keep the larger space of
# big arrays, and both enclosures on every side.
VIAS = [
    ("Via1",    0.19, 0.29, 0.05, 0.05),
    ("Via2",    0.19, 0.29, 0.05, 0.05),
    ("Via3",    0.19, 0.29, 0.05, 0.05),
    ("Via4",    0.19, 0.29, 0.05, 0.05),
    ("TopVia1", 0.42, 0.42, 0.10, 0.42),
    ("TopVia2", 0.90, 1.06, 0.50, 0.50),
]

# Least width of each metal, for straps
WIDTH = {"Metal1": 0.16, "Metal2": 0.20, "Metal3": 0.20, "Metal4": 0.20,
         "Metal5": 0.20, "TopMetal1": 1.64, "TopMetal2": 2.00}


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def text_layer(layout, metal):
    number, _ = LAYERS[metal]
    return layout.layer(number, 25)


def snap(value):
    return round(value / GRID) * GRID


# Length in um as a PCell parameter string
def um(value):
    return f"{round(value, 4):g}u"


def box(x1, y1, x2, y2):
    return pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def paint(cell, name, area):
    cell.shapes(layer(cell.layout(), name)).insert(area)


# Shapes of one layer through a cell's hierarchy, in database units
def region(cell, name):
    return pya.Region(cell.begin_shapes_rec(layer(cell.layout(), name)))


# Body and the two Metal1 contact heads, lowest first, of an rhigh
# PCell, in um
def rhigh_parts(device):
    dbu = device.layout().dbu
    number, datatype = LAYERS["PolyRes"]
    body = pya.Region(device.begin_shapes_rec(device.layout().layer(number, datatype))).bbox().to_dtype(dbu)
    heads = sorted((polygon.bbox().to_dtype(dbu) for polygon in region(device, "Metal1").merged().each()),
                   key=lambda area: area.bottom)
    if body.empty() or len(heads) != 2:
        raise LayoutError("rhigh PCell without one PolyRes body and two contact heads")
    return body, heads


# ---------------------------------------------------------------------
#  Sizes
# ---------------------------------------------------------------------

COUNTS = {"fingers", "fingers_per_cell", "hbt_nx", "tail_copies", "tail_dummies", "tail_ng"}
LENGTHS = {"finger_w", "finger_l", "cc_side", "rb_w", "rb_l", "tail_w", "tail_l",
           "divider_w", "divider_top_l", "divider_bottom_l", "cb_side", "cf_side"}


# Same rules as tools/vco_netlist.tcl, so that both views refuse the
# same files
def sizes(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"sizes file '{path}' not found")
    result = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        where = f"{path}:{number}"
        if len(words) != 2:
            raise LayoutError(f"{where}: expected 'KEY VALUE', got '{' '.join(words)}'")
        key, value = words
        if key not in COUNTS | LENGTHS:
            raise LayoutError(f"{where}: unknown key '{key}'")
        if key in result:
            raise LayoutError(f"{where}: key '{key}' given twice")
        if key in COUNTS:
            if not re.fullmatch(r"[0-9]+", value) or int(value) == 0:
                raise LayoutError(f"{where}: {key} must be a whole number above 0, got '{value}'")
            result[key] = int(value)
        else:
            if not re.fullmatch(r"([0-9]+\.?[0-9]*|\.[0-9]+)", value) or float(value) <= 0:
                raise LayoutError(f"{where}: {key} must be a positive length in um, got '{value}'")
            result[key] = float(value)
    missing = sorted((COUNTS | LENGTHS) - set(result))
    if missing:
        raise LayoutError(f"{path}: missing key '{missing[0]}'")
    if result["fingers"] % result["fingers_per_cell"]:
        raise LayoutError(f"{path}: fingers ({result['fingers']}) is not a multiple of "
                          f"fingers_per_cell ({result['fingers_per_cell']})")
    return result


# ---------------------------------------------------------------------
#  Kit cells
# ---------------------------------------------------------------------

_library = None


def library():
    global _library
    if _library is None:
        for part in (KIT_PYTHON, KIT_PYTHON / "pycell4klayout-api" / "source" / "python"):
            if str(part) not in sys.path:
                sys.path.insert(0, str(part))
        # The kit's library writes each preprocessed module to a fixed
        # name in the temp folder and removes it, so two runs at once
        # (two faults built side by side) delete each other's files.
        private = tempfile.mkdtemp(prefix="sg13g2-pycell-")
        saved, tempfile.tempdir = tempfile.tempdir, private
        try:
            import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        finally:
            tempfile.tempdir = saved
            shutil.rmtree(private, ignore_errors=True)
        _library = pya.Library.library_by_name("SG13_dev")
        if _library is None:
            raise LayoutError("the kit's PCell library SG13_dev did not load")
    return _library


# A PCell of the kit, made static so that the GDS holds plain shapes
def pcell(layout, name, **values):
    declaration = library().layout().pcell_declaration(name)
    if declaration is None:
        raise LayoutError(f"the kit has no PCell '{name}'")
    params = {p.name: p.default for p in declaration.get_parameters()}
    for key, value in values.items():
        if key not in params:
            raise LayoutError(f"PCell '{name}' has no parameter '{key}'")
        params[key] = value
    variant = layout.create_cell(name, "SG13_dev", params)
    if variant is None:
        raise LayoutError(f"PCell '{name}' could not be made with {values}")
    static = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
    # A PCell that fails inside the kit comes back empty, with only a
    # traceback on the console
    if static.bbox().empty():
        raise LayoutError(f"PCell '{name}' drew nothing with {values}")
    return static


# A fixed cell of sg13g2_pr.gds, such as npn13G2, copied with its
# subcells
def gds_cell(layout, name):
    if not KIT_GDS.is_file():
        raise LayoutError(f"kit GDS '{KIT_GDS}' not found")
    source = pya.Layout()
    source.read(str(KIT_GDS))
    found = source.cell(name)
    if found is None:
        raise LayoutError(f"kit GDS has no cell '{name}'")
    target = layout.create_cell(name)
    target.copy_tree(found)
    return target


# ---------------------------------------------------------------------
#  Vias
# ---------------------------------------------------------------------

# Via array of one cut layer over an area: as many cuts as fit with the
# enclosures kept
def via_array(cell, via, area):
    name, size, space, lower, upper = via
    margin = max(lower, upper)
    inner = area.enlarged(-margin, -margin)
    if inner.width() < size - 1e-9 or inner.height() < size - 1e-9:
        raise LayoutError(f"{name} does not fit in {area}")
    pitch = size + space
    columns = int((inner.width() - size) / pitch + 1e-9) + 1
    rows = int((inner.height() - size) / pitch + 1e-9) + 1
    x0 = inner.center().x - ((columns - 1) * pitch + size) / 2
    y0 = inner.center().y - ((rows - 1) * pitch + size) / 2
    grid = 0.005
    x0 = round(x0 / grid) * grid
    y0 = round(y0 / grid) * grid
    shapes = cell.shapes(layer(cell.layout(), name))
    for column in range(columns):
        for row in range(rows):
            x = x0 + column * pitch
            y = y0 + row * pitch
            shapes.insert(pya.DBox(x, y, x + size, y + size))
    return columns * rows


# Metal on every level from bottom to top over the area, with a via
# array between each pair. The area must hold the largest via's
# enclosure.
def stack(cell, area, bottom, top):
    low = METALS.index(bottom)
    high = METALS.index(top)
    if low >= high:
        raise LayoutError(f"stack from {bottom} to {top} runs the wrong way")
    for index in range(low, high + 1):
        paint(cell, METALS[index], area)
    for index in range(low, high):
        via_array(cell, VIAS[index], area)


# ---------------------------------------------------------------------
#  Labels and output
# ---------------------------------------------------------------------

# Port label on a metal's text layer, and the shape under it
def label(cell, metal, name, x, y):
    cell.shapes(text_layer(cell.layout(), metal)).insert(pya.DText(name, pya.DTrans(x, y)))


def new_layout():
    layout = pya.Layout()
    layout.dbu = 0.001
    return layout


def write(layout, top, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    for cell in list(layout.each_cell()):
        if cell.cell_index() != top.cell_index() and cell.parent_cells() == 0:
            layout.delete_cell(cell.cell_index())
    layout.write(str(path))


# Script entry of a layout module under klayout -b -r: -rd sizes=FILE
# -rd out=GDS, the cell within its envelope, ports labelled if asked,
# and exit status 1 with one line on any error
def main(name, draw, variables, envelope=None, labels=None):
    try:
        for key in ("sizes", "out"):
            if not variables.get(key):
                raise LayoutError(f"missing variable '{key}' (give -rd {key}=...)")
        layout = new_layout()
        cell, pins = draw(layout, sizes(variables["sizes"]))
        if envelope is not None and not cell.dbbox().inside(envelope.enlarged(1e-6, 1e-6)):
            raise LayoutError(f"cell {cell.dbbox()} leaves its envelope {envelope}")
        if labels is not None:
            labels(cell, pins)
        write(layout, cell, variables["out"])
    except Exception as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
