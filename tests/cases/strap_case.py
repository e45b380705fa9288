"""Run as: klayout -zz -r tests/cases/strap_case.py -rd root=REPO (with KLAYOUT_PATH set)."""
import os
import sys

sys.path.insert(0, root)  # noqa: F821 (given by -rd)

import pya  # noqa: E402

from prairie.draw import Drawing, DrawError  # noqa: E402


def count(cell, drawing, name):
    return sum(1 for _ in cell.begin_shapes_rec(drawing.layer(name)))


drawing = Drawing()
cell = drawing.layout.create_cell("strap_case")
rails = [("Metal1", pya.Box(0, 0, 10000, 400)), ("Metal1", pya.Box(0, 5000, 10000, 5400)),
         ("Metal1", pya.Box(20000, 0, 30000, 400))]
for layer, box in rails:
    drawing.box(cell, layer, box.left, box.bottom, box.right, box.top)
reached = drawing.strap(cell, "Metal3", pya.Box(4000, -200, 5000, 5600), rails)
print("reached %d via1 %d via2 %d via3 %d" % (reached, count(cell, drawing, "Via1"), count(cell, drawing, "Via2"),
                                               count(cell, drawing, "Via3")))

for layer, rail_layer in (("Metal1", "Metal1"), ("Metal2", "Metal3"), ("TopMetal1", "Metal1")):
    try:
        drawing.strap(cell, layer, pya.Box(0, 0, 1000, 1000), [(rail_layer, pya.Box(0, 0, 1000, 400))])
        print("refused %s over %s: no" % (layer, rail_layer))
    except DrawError as error:
        print("refused %s over %s: yes" % (layer, rail_layer))
try:
    drawing.strap(cell, "Metal3", pya.Box(0, 0, 200, 1000), [("Metal1", pya.Box(0, 0, 1000, 400))])
    print("refused narrow: no")
except DrawError:
    print("refused narrow: yes")
sys.stdout.flush()
os._exit(0)
