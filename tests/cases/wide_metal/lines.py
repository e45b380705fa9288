import os
import sys

import klayout.db as db

METAL1, METAL2, METAL3, METAL5, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (67, 0), (134, 0)

CELL = "lines"
RUN = 2000
NEIGHBOUR = 200


def beside(layer, width, space, run=RUN, neighbour=NEIGHBOUR, length=None):
    """A line of the given width along the x axis, and a neighbour above it from 0 to run."""
    return [(layer, db.Box(0, 0, length or run, width)),
            (layer, db.Box(0, width + space, run, width + space + neighbour))]


def between(below, above, width=500, layer=METAL1):
    """A line of the given width with a neighbour at each side, at the spaces below and above."""
    return [(layer, db.Box(0, -below - NEIGHBOUR, RUN, -below)),
            (layer, db.Box(0, 0, RUN, width)),
            (layer, db.Box(0, width + above, RUN, width + above + NEIGHBOUR))]


# a U of wide arms, 0.2 um apart, closed at the bottom
NOTCH = [(METAL1, db.Box(0, 0, 500, 3000)), (METAL1, db.Box(700, 0, 1200, 3000)),
         (METAL1, db.Box(0, 0, 1200, 500))]

# a 0.5 um line drawn as two 0.25 um halves
HALVES = [(METAL1, db.Box(0, 0, RUN, 250)), (METAL1, db.Box(0, 250, RUN, 500)),
          (METAL1, db.Box(0, 715, RUN, 915))]

CASES = {
    # limits
    "m1_inside": {"shapes": beside(METAL1, 500, 220)},
    "m1_past": {"shapes": beside(METAL1, 500, 215)},
    "m2_inside": {"shapes": beside(METAL2, 500, 240)},
    "m2_past": {"shapes": beside(METAL2, 500, 235)},
    "m5_inside": {"shapes": beside(METAL5, 500, 240)},
    "m5_past": {"shapes": beside(METAL5, 500, 235)},
    "m1_10um_inside": {"shapes": beside(METAL1, 10500, 600, run=12000)},
    "m1_10um_past": {"shapes": beside(METAL1, 10500, 595, run=12000)},
    "m3_10um_inside": {"shapes": beside(METAL3, 10500, 600, run=12000)},
    "m3_10um_past": {"shapes": beside(METAL3, 10500, 595, run=12000)},
    "tm2_inside": {"shapes": beside(TOPMETAL2, 5500, 5000, run=52000, neighbour=2000)},
    "tm2_past": {"shapes": beside(TOPMETAL2, 5500, 4995, run=52000, neighbour=2000)},

    # where the wide rules do not apply
    "m1_narrow": {"shapes": beside(METAL1, 300, 180)},
    "m2_narrow": {"shapes": beside(METAL2, 390, 210)},
    "m1_10um_narrow": {"shapes": beside(METAL1, 10000, 400, run=12000)},
    "m1_short": {"shapes": beside(METAL1, 500, 180, run=990)},
    "m1_run_1um": {"shapes": beside(METAL1, 500, 180, run=1000)},
    "m1_run_past": {"shapes": beside(METAL1, 500, 180, run=1005)},
    "m1_10um_short": {"shapes": beside(METAL1, 10500, 400, run=10000, length=12000)},
    "tm2_short": {"shapes": beside(TOPMETAL2, 5500, 4000, run=50000, neighbour=2000, length=52000)},
    "notch": {"shapes": NOTCH},

    # least of two spaces
    "least_below": {"shapes": between(215, 300)},
    "least_above": {"shapes": between(300, 215)},

    # merging and hierarchy
    "halves": {"shapes": HALVES},
    "hierarchy": {"shapes": beside(METAL1, 500, 215)[1:], "child": beside(METAL1, 500, 215)[:1]},
    "hand": {"shapes": beside(METAL2, 500, 300)},
    "other_top": {"shapes": beside(METAL1, 500, 220), "top": "other"},
}


def draw(path, shapes, child=(), top=CELL):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(box)

    # child cell, placed with an offset
    if child:
        sub = layout.create_cell("line")
        for layer, box in child:
            sub.shapes(layout.layer(*layer)).insert(box.moved(-3000, 0))
        cell.insert(db.CellInstArray(sub.cell_index(), db.Trans(3000, 0)))

    layout.write(path)
    return path


def write(folder, name):
    return draw(os.path.join(str(folder), name + ".gds"), **CASES[name])


# python3 tests/cases/wide_metal/lines.py FOLDER writes every case there, for a look in KLayout
if __name__ == "__main__":
    for name in CASES:
        print(write(sys.argv[1], name))
