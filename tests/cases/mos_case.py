"""Run as: klayout -zz -r tests/cases/mos_case.py -rd root=REPO (with KLAYOUT_PATH set)."""
import sys

sys.path.insert(0, root)  # noqa: F821 (given by -rd)

import pya  # noqa: E402

from prairie.description import Mos  # noqa: E402
from prairie.draw import Drawing  # noqa: E402

GATE = (120, 300, 420)

drawing = Drawing()


def region(cell, name):
    return pya.Region(cell.begin_shapes_rec(drawing.layer(name))).merged()


# BODY AGAINST THE KIT'S PCELL
for polarity, w, l, fingers in (("n", 1000, 130, 1), ("n", 2000, 130, 2), ("p", 2000, 130, 2), ("n", 1000, 500, 2), ("n", 1000, 135, 3),
                                ("p", 3500, 2000, 4), ("p", 600, 130, 3), ("n", 305, 130, 2)):
    model = "sg13_lv_nmos" if polarity == "n" else "sg13_lv_pmos"
    device = Mos("M", model, "%dn" % w, "%dn" % l, fingers, "d", "g", "s", "b")
    for side in ("n", "p"):
        unit, gate, pad = drawing.mos_unit(device, fingers, side, 290, GATE)
        pcell = drawing.pcell("nmos" if polarity == "n" else "pmos", w="%gu" % (w * fingers / 1000.0),
                              l="%gu" % (l / 1000.0), ng=fingers)
        activ = region(unit, "Activ")
        window = pya.Region(activ.bbox().enlarged(0, 100))
        same = all(((region(unit, name) & window) ^ (region(pcell, name) & window)).is_empty()
                   for name in ("Activ", "GatPoly"))
        if polarity == "p":
            same = same and (region(unit, "pSD") ^ region(pcell, "pSD")).is_empty()

        # contacts spaced evenly in the PCell, at the least pitch here, so only their count and
        # enclosure are compared
        cuts = region(unit, "Cont") & activ
        same = same and cuts.count() == region(pcell, "Cont").count()
        same = same and (cuts - activ.sized(-70)).is_empty()
        strips = len({box.bbox().center().x for box in cuts.each()})
        print("%smos w=%d l=%d ng=%d side=%s body as pcell %s strips %d gate %d,%d" % (
            polarity, w, l, fingers, side, same, strips, gate[0], gate[1]))

# ARRAY RUNS
cell = drawing.layout.create_cell("runs")
drawing.place_row(cell, drawing.via("Cont"), [0, 1000, 2000, 3500, 5000, 9000], 0)
print("runs " + " ".join("%d" % (instance.na if instance.is_regular_array() else 1) for instance in cell.each_inst()))
