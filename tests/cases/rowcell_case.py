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

# GATES OF ONE INPUT AT TWO LENGTHS
from prairie.gates import pmos  # noqa: E402
from prairie.description import Res  # noqa: E402
from prairie.primitives import NMOS, current_mirror, matched_pair  # noqa: E402

pins = [Pin("a", "in"), Pin("y", "out"), Pin("vdd", "power"), Pin("vss", "ground")]
lengths = drawing.draw(Cell("lengths", pins, [nmos("MN", "y", "a", "vss", "1u", l="2u"),
                                             pmos("MP", "y", "a", "vdd", "2u", l="0.5u")]))
print("poly closer than Gat.b %d" % region(lengths.cell, "GatPoly").space_check(180).count())

# MATCHED UNITS
pair = drawing.draw(matched_pair("pair", NMOS, "1u", "0.5u", 4, "common_centroid"))
print("pair diffusions %d" % (region(pair.cell, "Activ") & pya.Region(pya.Box(0, rowcell.N_BOTTOM, 100000, rowcell.N_BOTTOM + 100))).count())

# LONG DEVICES
from prairie.cells import dcvs_ff_out  # noqa: E402
flipflop = drawing.draw(dcvs_ff_out())
far = 0
contacts = {(i, j) for i, j in flipflop.contacts}
for tier in flipflop.tiers:
    for piece in tier.pieces:
        if piece.device.name not in ("MNP1", "MNP2", "MPO1", "MPO2"):
            continue
        pads = [i for (net, node), place in flipflop.pad_places.items() if place[1] is piece and (node[1], node[2]) in contacts
                for i in [node[1]]]
        far = max(far, max(min(abs(finger.center - i) for i in pads) for finger in piece.fingers) // piece.span)
print("farthest finger from a contact %d" % far)

# RESISTORS
tall = Res("R1", "rppd", "0.5u", "5u", 1, "a", "y", "vss")
try:
    Drawing().draw(Cell("tall", pins, [tall, nmos("MN", "y", "a", "vss", "1u"), pmos("MP", "y", "a", "vdd", "1u")]))
    print("tall resistor: drawn")
except DrawError as error:
    print("tall resistor: refused")
short = Res("R1", "rppd", "0.5u", "1u", 1, "a", "y", "vss")
devices = [short, nmos("MN", "y", "a", "vss", "1u"), pmos("MP", "y", "a", "vdd", "1u")]
tiers = (Rows((Unit("R1", 1), Unit("MN", 1)), ()), Rows((), (Unit("MP", 1),)))
try:
    Drawing().draw(Cell("stacked_resistor", pins, devices, tiers=tiers))
    print("resistor in two tiers: drawn")
except DrawError as error:
    print("resistor in two tiers: refused")

# TWO BULKS IN ONE ROW
try:
    Drawing().draw(Cell("bulks", [Pin("a", "in"), Pin("y", "out"), Pin("vss", "ground"), Pin("vsub", "ground")],
                        [nmos("M1", "y", "a", "vss", "1u"), nmos("M2", "y", "a", "vss", "1u", b="vsub")]))
    print("two bulks: drawn")
except DrawError as error:
    print("two bulks: refused")
sys.stdout.flush()
os._exit(0)
