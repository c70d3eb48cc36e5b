# =====================================================================
#  vco_wiring.py : top-level wiring of the VCO, for its capacitance
# =====================================================================
#
# Usage: $PYTHON_EXE tools/vco_wiring.py VCO_GDS OUT_GDS
#
# Writes the cell vco_wiring: the top cell vco's own shapes and texts
# and the spirals' shapes outside their IND regions (the lead stubs
# and the substrate ties), without the core. Metal inside IND is left
# out, as the kit's layout rules leave it out of extraction; the
# spirals come into the VCO's netlist through their pi model.

import sys

import klayout.db as db

# Marker layers of the spiral cell: IND, its pin and no-fill layers
MARKERS = {(27, 0), (27, 2), (27, 25), (46, 21), (148, 0)}


def fail(message):
    print(f"vco_wiring: {message}", file=sys.stderr)
    sys.exit(1)


def main(args):
    if len(args) != 2:
        fail("usage: vco_wiring.py VCO_GDS OUT_GDS")
    source_path, out_path = args
    source = db.Layout()
    try:
        source.read(source_path)
    except RuntimeError as error:
        fail(f"cannot read '{source_path}': {error}")
    top = source.cell("vco")
    if top is None:
        fail(f"'{source_path}' holds no cell vco")

    out = db.Layout()
    out.dbu = source.dbu
    wiring = out.create_cell("vco_wiring")

    # the top cell's own shapes and texts
    for index in source.layer_indexes():
        info = source.get_info(index)
        wiring.shapes(out.layer(info)).insert(top.shapes(index))

    # spiral shapes outside IND
    spirals = [inst for inst in top.each_inst() if inst.cell.name == "tank_1n0"]
    if len(spirals) != 2:
        fail(f"top cell holds {len(spirals)} spirals, not 2")
    ind_index = source.find_layer(27, 0)
    if ind_index is None:
        fail("the layout has no IND layer (27/0)")
    for inst in spirals:
        ind = db.Region(inst.cell.begin_shapes_rec(ind_index)).transformed(inst.cplx_trans)
        if ind.is_empty():
            fail("a spiral has no IND region")
        for index in source.layer_indexes():
            info = source.get_info(index)
            if (info.layer, info.datatype) in MARKERS or info.datatype == 23:
                continue
            shapes = db.Region(inst.cell.begin_shapes_rec(index)).transformed(inst.cplx_trans)
            outside = shapes - ind
            if not outside.is_empty():
                wiring.shapes(out.layer(info)).insert(outside)

    out.write(out_path)
    print(f"wrote {out_path}")


if __name__ == "__main__":
    main(sys.argv[1:])
