import os
import sys

import klayout.db as db

ACTIV, GATPOLY, CONT, METAL1, PSD, NWELL = (1, 0), (5, 0), (6, 0), (8, 0), (14, 0), (31, 0)
PWELL_BLOCK = (46, 21)

CELL = "tied"
TIE = 1000                     # side of a tie, nm


def tie(x=0, y=0, cont=True, metal=True):
    """A square substrate tie with its lower left corner at (x, y), one Cont under Metal1."""
    box = db.Box(x, y, x + TIE, y + TIE)
    shapes = [(ACTIV, box), (PSD, box.enlarged(180, 180))]
    if cont:
        shapes.append((CONT, db.Box(x + 420, y + 420, x + 580, y + 580)))
    if metal:
        shapes.append((METAL1, db.Box(x + 350, y + 350, x + 650, y + 650)))
    return shapes


def nplus(left, right, bottom=0, top=TIE):
    return [(ACTIV, db.Box(left, bottom, right, top))]


# the tie's right edge is at 1 um, so an N+ strip level with it reaching x um is x - 1 um away
CASES = {
    # limits
    "inside": {"shapes": tie() + nplus(2000, 20900)},
    "limit": {"shapes": tie() + nplus(2000, 21000)},
    "past": {"shapes": tie() + nplus(2000, 21100)},

    # worst of two N+ areas, far one drawn second or first
    "far_second": {"shapes": tie() + nplus(-13000, -2000) + nplus(3000, 18000)},
    "far_first": {"shapes": nplus(-17000, -2000) + tie() + nplus(3000, 14000)},

    # nearest of two ties, the worst point halfway at x = 16 um
    "two_ties": {"shapes": tie() + tie(31000) + nplus(2000, 30000)},

    # far corner (9, 12) um from the tie's corner at the origin
    "hand": {"shapes": tie(-TIE, -TIE) + nplus(3000, 9000, 4000, 12000)},

    # a gate over the far end of the N+, its poly past the diffusion
    "gate_far": {"shapes": tie() + nplus(2000, 21100) + [(GATPOLY, db.Box(20970, -180, 21100, 1180))]},

    # N+ running on into an N-well past 19.9 um
    "well": {"shapes": tie() + nplus(2000, 25000) + [(NWELL, db.Box(20900, -1000, 26000, 2000))]},

    # no N+ outside the well, only an N-well tie
    "no_nplus": {"shapes": tie() + nplus(4000, 6000) + [(NWELL, db.Box(3000, -1000, 7000, 2000))]},

    # ties that are not ties
    "no_tie": {"shapes": nplus(2000, 6000)},
    "floating_tie": {"shapes": tie(cont=False) + nplus(2000, 6000)},
    "bare_tie": {"shapes": tie(metal=False) + nplus(2000, 6000)},
    "well_tie": {"shapes": tie() + nplus(2000, 6000) + [(NWELL, db.Box(-1000, -1000, 1500, 2000))]},

    # input
    "hierarchy": {"shapes": tie(), "child": nplus(2000, 20900)},
    "block": {"shapes": tie() + nplus(2000, 6000) + [(PWELL_BLOCK, db.Box(8000, 0, 9000, 1000))]},
    "other_top": {"shapes": tie() + nplus(2000, 6000), "top": "other"},
}


def draw(path, shapes, child=(), top=CELL):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(box)

    # child cell, placed with an offset
    if child:
        sub = layout.create_cell("diffusion")
        for layer, box in child:
            sub.shapes(layout.layer(*layer)).insert(box.moved(-5000, 0))
        cell.insert(db.CellInstArray(sub.cell_index(), db.Trans(5000, 0)))

    layout.write(path)
    return path


def write(folder, name):
    return draw(os.path.join(str(folder), name + ".gds"), **CASES[name])


# python3 tests/cases/lu_b/ties.py FOLDER writes every case there, for a look in KLayout
if __name__ == "__main__":
    for name in CASES:
        print(write(sys.argv[1], name))
