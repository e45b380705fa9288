"""Guard ring cases for tests/test_guard_ring.py, drawn in plain rectangles with klayout.db.

python3 tests/cases/guard_ring/rings.py FOLDER writes every case there, for a look in KLayout.
"""
import os
import sys

import klayout.db as db

ACTIV, GATPOLY, CONT, METAL1, PSD, NWELL = (1, 0), (5, 0), (6, 0), (8, 0), (14, 0), (31, 0)
METAL1_PIN, METAL1_TEXT = (8, 2), (8, 25)

CELL = "ringed"
WIDTH = 600
CLEARANCE = 1000
CUT, SPACE, ENCLOSURE = 160, 180, 70
PITCH = CUT + SPACE

# dummy NMOS and the ring around it
DEVICE = db.Box(0, 0, 2000, 1000)
GATE = db.Box(935, -180, 1065, 1180)
HOLE = (DEVICE + GATE).enlarged(CLEARANCE, CLEARANCE)
OUTER = HOLE.enlarged(WIDTH, WIDTH)

CASES = {
    "closed": {},
    "well": {"kind": "well"},
    "cut": {"cut": db.Box(HOLE.right - 100, 330, OUTER.right + 100, 670)},
    "open": {"opening": db.Box(900, HOLE.top - 100, 1000, OUTER.top + 100)},
    "sparse": {"bare": db.Box(OUTER.left, 0, HOLE.left, 1000)},
    "untied": {"tied": False},
    "no_psd": {"implant": False},
    "well_in_psd": {"kind": "well", "stray_psd": True},
    "other_top": {"top": "other"},
}


def _loop(outer, inner):
    return db.Region(outer) - db.Region(inner)


def _starts(low, high):
    """Lower edges of the most cuts at PITCH that fit between low and high, centred."""
    count = (high - low - CUT) // PITCH + 1
    first = low + (high - low - (count - 1) * PITCH - CUT) // 2
    return [first + index * PITCH for index in range(count)]


def contacts():
    cuts = db.Region()
    half = CUT // 2
    # rows over the corners, columns between them
    for y in (OUTER.bottom + WIDTH // 2, OUTER.top - WIDTH // 2):
        for x in _starts(OUTER.left + ENCLOSURE, OUTER.right - ENCLOSURE):
            cuts.insert(db.Box(x, y - half, x + CUT, y + half))
    low = OUTER.bottom + WIDTH // 2 + half + SPACE
    high = OUTER.top - WIDTH // 2 - half - SPACE
    for x in (OUTER.left + WIDTH // 2, OUTER.right - WIDTH // 2):
        for y in _starts(low, high):
            cuts.insert(db.Box(x - half, y, x + half, y + CUT))
    return cuts


def draw(path, kind="substrate", cut=None, opening=None, bare=None, tied=True, implant=True,
         stray_psd=False, top=CELL):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)

    def put(layer, shapes):
        cell.shapes(layout.layer(*layer)).insert(shapes)

    activ = _loop(OUTER, HOLE)
    metal = _loop(OUTER, HOLE)
    cuts = contacts()
    if cut is not None:
        activ -= db.Region(cut)
        metal -= db.Region(cut)
        cuts = cuts.not_interacting(db.Region(cut))
    if opening is not None:
        activ -= db.Region(opening)
    if bare is not None:
        cuts = cuts.not_interacting(db.Region(bare))

    # DEVICE
    put(ACTIV, db.Region(DEVICE))
    put(GATPOLY, db.Region(GATE))

    # RING
    put(ACTIV, activ)
    put(METAL1, metal)
    put(CONT, cuts)
    if kind == "substrate" and implant:
        put(PSD, _loop(OUTER.enlarged(30, 30), HOLE.enlarged(-30, -30)))
    if kind == "well":
        put(NWELL, _loop(OUTER.enlarged(240, 240), HOLE.enlarged(-240, -240)))
    if stray_psd:
        put(PSD, db.Region(db.Box(OUTER.left - 30, 500, HOLE.left + 30, 1500)))

    # NET LABEL
    net = "vss" if kind == "substrate" else "vdd"
    if tied:
        pin = db.Box(OUTER.left, OUTER.bottom, OUTER.right, HOLE.bottom)
    else:
        pin = db.Box(DEVICE.left, 300, DEVICE.right, 700)
        put(METAL1, db.Region(pin))
    put(METAL1_PIN, db.Region(pin))
    cell.shapes(layout.layer(*METAL1_TEXT)).insert(db.Text(net, db.Trans(pin.center().x, pin.center().y)))

    layout.write(path)
    return path


def write(folder, name):
    return draw(os.path.join(str(folder), name + ".gds"), **CASES[name])


if __name__ == "__main__":
    for name in CASES:
        print(write(sys.argv[1], name))
