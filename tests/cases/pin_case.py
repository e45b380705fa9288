"""Run as: klayout -zz -r tests/cases/pin_case.py -rd root=REPO (with KLAYOUT_PATH set)."""
import os
import sys

sys.path.insert(0, root)  # noqa: F821 (given by -rd)

import pya  # noqa: E402

from prairie.draw import Drawing  # noqa: E402

drawing = Drawing()
cell = drawing.layout.create_cell("pin_case")
drawing.pin(cell, "a", "Metal3", pya.Box(0, 0, 1000, 200))
for index in drawing.layout.layer_indexes():
    info = drawing.layout.get_info(index)
    for shape in cell.shapes(index).each():
        if shape.is_box():
            print("pin %d/%d %s" % (info.layer, info.datatype, shape.box), end=" ")
        if shape.is_text():
            print("label %d/%d %s at %d,%d" % (info.layer, info.datatype, shape.text.string, shape.text.x, shape.text.y))
sys.stdout.flush()
os._exit(0)
