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

# the tap path: a column pair sharing an x, and the starved node on one subcell pin only
from prairie.cells import delay_path_taps  # noqa: E402
taps = Drawing().draw(delay_path_taps())
gaps = [taps.track_y[(upper, channel)] - taps.track_y[(lower, channel)] for lower, upper, channel in taps.below]
print("shared columns %d, least track gap %d" % (len(gaps), min(gaps, default=0)))
print("starved node routed %s" % any(net == "s" for net, channel in taps.plan))

try:
    Drawing().draw(Cell("ringed", pins, (), instances, rings=(GuardRing("substrate", "vss"),)))
    print("ring without floorplan: drawn")
except DrawError as error:
    print("ring without floorplan: refused")
sys.stdout.flush()
os._exit(0)
