# ============================================================================
# pcells.py      Kit PCells for the drawn core, one GDS each
# ============================================================================
# Usage: pcells.py LIST FOLDER. Each line of LIST is "NAME KIND KEY=VALUE ...".
# Writes FOLDER/NAME.gds and FOLDER/shapes.tcl with the boxes the drawing
# script wires to, in um.

import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [kit, os.path.join(kit, "pycell4klayout-api/source/python")]

import pya
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

LAYERS = {"m1": (8, 0), "poly": (5, 0), "active": (1, 0), "m5": (67, 0), "tm1": (126, 0)}

library = pya.Library.library_by_name("SG13_dev").layout()
listing, folder = sys.argv[1:3]
shapes = []

# ----------------------------------------------------------------------------
# One cell per line
# ----------------------------------------------------------------------------
# Each PCell is built in a layout of its own, one at a time.
for line in open(listing):
    words = line.split()
    if not words:
        continue
    name, kind, given = words[0], words[1], dict(word.split("=", 1) for word in words[2:])
    declaration = library.pcell_declaration(kind)
    values = {p.name: given.get(p.name, p.default) for p in declaration.get_parameters()}

    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    device = layout.create_cell(kind, "SG13_dev", values)
    top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    top.flatten(True)
    layout.write(os.path.join(folder, name + ".gds"))

    for label, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        region = pya.Region(top.shapes(index))
        region.merge()
        boxes = sorted(((b.left, b.bottom, b.right, b.top) for b in (p.bbox() for p in region.each())), key=lambda b: (b[0], b[1]))
        text = " ".join("{%g %g %g %g}" % tuple(v / 1000 for v in b) for b in boxes)
        shapes.append(f"set shape({name},{label}) {{{text}}}")

with open(os.path.join(folder, "shapes.tcl"), "w") as out:
    out.write("\n".join(shapes) + "\n")
