"""Run as: klayout -zz -r tests/cases/place_case.py -rd root=REPO (with KLAYOUT_PATH set)."""
import os
import sys

sys.path.insert(0, root)  # noqa: F821 (given by -rd)

from prairie.description import Cell, GuardRing, Instance, Pin  # noqa: E402
from prairie.draw import Drawing, DrawError  # noqa: E402
from prairie.primitives import inverter  # noqa: E402

leaf = inverter("inv", nmos=[("1u", "0.13u", 1)], pmos=[("2u", "0.13u", 1)])
pins = [Pin("a", "in"), Pin("y", "out"), Pin("vdd", "power"), Pin("vss", "ground")]
instances = [Instance("I0", leaf, ("a", "mid", "vdd", "vss")), Instance("I1", leaf, ("mid", "y", "vdd", "vss"))]

drawing = Drawing()
placed = drawing.draw(Cell("buffer", pins, (), instances, floorplan=(("I0",), ("I1",))))
box = placed.cell.bbox()
print("origin %d %d" % (box.left, box.bottom))
for name, layer, pin_box in placed.pins:
    print("pin %s %s inside %s" % (name, layer, box.contains(pin_box.center())))

try:
    Drawing().draw(Cell("ringed", pins, (), instances, rings=(GuardRing("substrate", "vss"),)))
    print("ring without floorplan: drawn")
except DrawError as error:
    print("ring without floorplan: refused")
sys.stdout.flush()
os._exit(0)
