"""Rings drawn by prairie.ring around a dummy NMOS and PMOS, for the check to judge.

Run in klayout -zz with -rd root=REPOSITORY -rd out=FILE.gds.
"""
import sys

import pya

sys.path.insert(0, root)

from prairie.description import GuardRing  # noqa: E402
from prairie.draw import Drawing  # noqa: E402
from prairie.ring import PSD_MARGIN, draw_ring  # noqa: E402

drawing = Drawing()
RINGS = {"substrate": GuardRing("substrate", "vss"), "well": GuardRing("well", "vdd", "0.3u"),
         "odd": GuardRing("substrate", "vss", "0.455u")}


def devices(cell, reach=2000):
    box = lambda layer, *corners: drawing.box(cell, layer, *corners)
    box("Activ", 0, 0, reach, 1000)
    box("GatPoly", 935, -180, 1065, 1180)
    box("Activ", 0, 2500, reach, 3500)
    box("pSD", -300, 2200, reach + 300, 3800)
    box("GatPoly", 935, 2320, 1065, 3680)
    box("NWell", -310, 2190, reach + 310, 3810)
    return cell.bbox()


def ringed(name, keys, reach=2000):
    cell = drawing.layout.create_cell(name)
    outer = devices(cell, reach)
    for key in keys:
        ring = RINGS[key]
        outer = draw_ring(drawing, cell, outer, ring)
        # label the bottom side of the ring's Metal1, which lies inside its outer box by the
        # pSD margin or the well's enclosure
        inset = PSD_MARGIN if ring.kind == "substrate" else drawing.kit.rule("NW.e")
        bottom = outer.bottom + inset
        drawing.pin(cell, ring.net, "Metal1",
                    pya.Box(outer.left + inset, bottom, outer.right - inset, bottom + ring.width.nm))
    return cell


ringed("substrate", ["substrate"])
ringed("well", ["well"])
ringed("both", ["substrate", "well"])
ringed("odd", ["odd"], reach=3215)
drawing.layout.write(out)
print("wrote %s" % out)
