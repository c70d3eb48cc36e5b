# =====================================================================
#  markers.py : adds the kit inductor markers to a spiral GDS
# =====================================================================
#
# Usage: $PYTHON_EXE layout/markers.py build/layout/NAME.gds
#
# Reads NAME.markers beside the GDS (written by thesp/tiler.tcl) and
# adds its boxes and texts to the top cell, in place.

import os
import sys
from pathlib import Path

import klayout.db as db


class MarkerError(Exception):
    pass


def number(text, where):
    try:
        return float(text)
    except ValueError:
        raise MarkerError(f"{where}: '{text}' is not a number") from None


def layer(words, where):
    values = []
    for word in words:
        if not word.isdigit() or int(word) > 65535:
            raise MarkerError(f"{where}: '{word}' is not a GDS layer or datatype")
        values.append(int(word))
    return tuple(values)


# One entry per line: ("box", layer, datatype, x1, y1, x2, y2) or
# ("text", layer, datatype, string, x, y), coordinates in um
def read(path):
    if not path.is_file():
        raise MarkerError(f"markers file {path} not found")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise MarkerError(f"markers file {path} is not text") from None
    entries = []
    for number_of_line, line in enumerate(text.splitlines(), 1):
        where = f"{path}:{number_of_line}"
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        kind = words[0]
        if kind == "box" and len(words) == 7:
            x1, y1, x2, y2 = (number(word, where) for word in words[3:])
            if x1 >= x2 or y1 >= y2:
                raise MarkerError(f"{where}: box has no area")
            entries.append(("box", *layer(words[1:3], where), x1, y1, x2, y2))
        elif kind == "text" and len(words) == 6:
            entries.append(("text", *layer(words[1:3], where), words[3],
                            number(words[4], where), number(words[5], where)))
        else:
            raise MarkerError(f"{where}: cannot read '{line.strip()}' "
                              "(expected 'box L D x1 y1 x2 y2' or 'text L D string x y')")
    if not entries:
        raise MarkerError(f"markers file {path} holds no markers")
    return entries


def apply(gds, entries):
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise MarkerError(f"cannot read {gds}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise MarkerError(f"{gds} has {len(tops)} top cells, expected one")
    top = tops[0]

    # The markers file owns its layers, so a second run replaces
    # rather than doubles them.
    for pair in sorted({entry[1:3] for entry in entries}):
        top.shapes(layout.layer(*pair)).clear()

    scale = 1.0 / layout.dbu
    for kind, gds_layer, datatype, *rest in entries:
        shapes = top.shapes(layout.layer(gds_layer, datatype))
        if kind == "box":
            shapes.insert(db.DBox(*rest).to_itype(layout.dbu))
        else:
            string, x, y = rest
            shapes.insert(db.Text(string, db.Trans(round(x * scale), round(y * scale))))

    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    partial = gds.with_name(gds.name + ".part")
    layout.write(str(partial), options)
    os.replace(partial, gds)
    return top.name


def main():
    if len(sys.argv) != 2:
        print("usage: markers.py NAME.gds", file=sys.stderr)
        return 2
    gds = Path(sys.argv[1])
    try:
        if not gds.is_file():
            raise MarkerError(f"layout {gds} not found")
        entries = read(gds.with_suffix(".markers"))
        cell = apply(gds, entries)
    except MarkerError as error:
        print(f"markers: {error}", file=sys.stderr)
        return 1
    print(f"markers: {len(entries)} markers added to {cell} in {gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
