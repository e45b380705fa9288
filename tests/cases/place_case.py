"""Run as: klayout -zz -r tests/cases/place_case.py -rd root=REPO (with KLAYOUT_PATH set)."""
import os
import sys

import pya

sys.path.insert(0, root)  # noqa: F821 (given by -rd)

from prairie.description import Cell, GuardRing, Instance, Pin  # noqa: E402
from prairie.draw import Drawing, DrawError  # noqa: E402
from prairie.place import PlaceError  # noqa: E402
from prairie.primitives import inverter  # noqa: E402

# CHAIN OF SIX INVERTERS IN TWO ROWS
leaf = inverter("inv", nmos=[("1u", "0.13u", 1)], pmos=[("2u", "0.13u", 1)])
pins = [Pin("a", "in"), Pin("y", "out"), Pin("vdd", "power"), Pin("vss", "ground")]
nets = ["a", "n1", "n2", "n3", "n4", "n5", "y"]
instances = [Instance("I%d" % k, leaf, (nets[k], nets[k + 1], "vdd", "vss")) for k in range(6)]
floorplan = (("I0", "I1", "I2"), ("I3", "I4", "I5"))

placed = Drawing().draw(Cell("chain6", pins, (), instances, floorplan=floorplan))
box = placed.cell.bbox()
print("origin %d %d" % (box.left, box.bottom))
print("size %d %d" % (placed.width, placed.height))
for name, layer, pin_box in placed.pins:
    print("pin %s %s inside %s" % (name, layer, box.contains(pin_box.center())))
for entry in placed.placed:
    up = entry["trans"] * pya.Vector(0, 1)
    print("row %d %s upside down %s" % (entry["row"], entry["name"], up.y < 0))

ringed = Drawing().draw(Cell("chain6_ring", pins, (), instances, floorplan=floorplan,
                             rings=(GuardRing("substrate", "vss"),)))
for name, layer, pin_box in ringed.pins:
    if name == "vss":
        print("ringed pin %s %s" % (name, layer))

# REFUSALS
two = [Instance("I0", leaf, ("a", "n1", "vdd", "vss")), Instance("I1", leaf, ("n1", "y", "vdd", "vss"))]
try:
    Drawing().draw(Cell("ringed", pins, (), two, rings=(GuardRing("substrate", "vss"),)))
    print("ring without floorplan: drawn")
except DrawError:
    print("ring without floorplan: refused")
try:
    Drawing().draw(Cell("narrow", pins, (), two, floorplan=(("I0",), ("I1",))))
    print("narrow block: drawn")
except PlaceError as error:
    print("narrow block: refused, %s" % ("too narrow" in str(error)))
sys.stdout.flush()
os._exit(0)
