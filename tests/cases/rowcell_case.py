"""Run as: klayout -zz -r tests/cases/rowcell_case.py -rd root=REPO (with KLAYOUT_PATH set)."""
import os
import sys

sys.path.insert(0, root)  # noqa: F821 (given by -rd)

import pya  # noqa: E402

from prairie import rowcell  # noqa: E402
from prairie.description import Cell, Pin, Rows, Unit  # noqa: E402
from prairie.draw import Drawing, DrawError  # noqa: E402
from prairie.gates import inv, nand2, nmos  # noqa: E402

drawing = Drawing()


def region(cell, name):
    return pya.Region(cell.begin_shapes_rec(drawing.layer(name))).merged()


# ONE TIER
pins = [Pin("a", "in"), Pin("b", "in"), Pin("y", "out"), Pin("vdd", "power"), Pin("vss", "ground")]
gate = drawing.draw(Cell("nand", pins, nand2("1", "a", "b", "y", "1u", "1u")))
outline = region(gate.cell, "prBoundary").bbox()
print("outline height %d" % outline.height())
rails = [box for boxes in gate.rail_boxes.values() for box in boxes if box.width() == outline.width()]
print("rails %s" % " ".join("%d-%d" % (box.bottom, box.top) for box in sorted(rails, key=lambda box: box.bottom)))
for name, layer, box in gate.pins:
    print("pin %s %s inside %s" % (name, layer, (outline & box) == box))
n_region = region(gate.cell, "Activ") & pya.Region(pya.Box(0, rowcell.N_BOTTOM, outline.width(), rowcell.N_BOTTOM + 100))
print("nmos diffusions %d" % n_region.count())
fingers = {}
for tier in gate.tiers:
    for finger in tier.fingers:
        fingers[finger.device.name] = finger.center
print("columns a %s b %s" % (fingers["MN1a"] == fingers["MP1a"], fingers["MN1b"] == fingers["MP1b"]))

# TWO TIERS
devices = inv("1", "a", "m", "1u", "2u") + inv("2", "m", "y", "1u", "2u")
tiers = (Rows((Unit("MN1", 1),), (Unit("MP1", 1),)), Rows((Unit("MN2", 1),), (Unit("MP2", 1),)))
pins = [Pin("a", "in"), Pin("y", "out"), Pin("vdd", "power"), Pin("vss", "ground")]
stacked = drawing.draw(Cell("stacked", pins, devices, tiers=tiers))
outline = region(stacked.cell, "prBoundary").bbox()
print("stacked height %d" % outline.height())
rails = [box for boxes in stacked.rail_boxes.values() for box in boxes if box.width() == outline.width()]
print("stacked rails %s" % " ".join("%d-%d" % (box.bottom, box.top) for box in sorted(rails, key=lambda box: box.bottom)))

# TWO BULKS IN ONE ROW
try:
    Drawing().draw(Cell("bulks", [Pin("a", "in"), Pin("y", "out"), Pin("vss", "ground"), Pin("vsub", "ground")],
                        [nmos("M1", "y", "a", "vss", "1u"), nmos("M2", "y", "a", "vss", "1u", b="vsub")]))
    print("two bulks: drawn")
except DrawError as error:
    print("two bulks: refused")
sys.stdout.flush()
os._exit(0)
