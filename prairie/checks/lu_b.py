import math

import klayout.db as db

from ..kit import SG13G2
from . import CheckError, Result, wide_metal

NAME = "lu_b"
LIMIT = SG13G2.rule("LU.b")    # nm
SIDES = 256                    # corners of the polygon that stands in for a circle
STEP = 1                       # nm, resolution of the bisection

# The deck's well and N+ derivations also read these layers. No cell of ours draws them, so a
# cell that does is failed, not judged on derivations that leave them out.
UNMODELLED = (("nSD:block", 7, 21), ("PWell:block", 46, 21), ("DigiSub", 60, 0))


def _um(nm):
    return "%g" % round(nm / 1000.0, 3)


def _span(box):
    return "from (%s, %s) to (%s, %s) um" % (_um(box.left), _um(box.bottom), _um(box.right), _um(box.top))


# READING

def region(layout, top, name):
    index = layout.find_layer(db.LayerInfo(*SG13G2.layer(name).pair()))
    return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()


def diffusions(layout, top):
    """(N+ outside NWell, substrate ties) of the top cell, flattened."""
    for name, number, datatype in UNMODELLED:
        index = layout.find_layer(db.LayerInfo(number, datatype))
        if index is not None and not db.Region(top.begin_shapes_rec(index)).is_empty():
            raise CheckError("%s draws %s (%d/%d), which this check does not derive" % (top.name, name, number, datatype))

    activ = region(layout, top, "Activ")
    psd = region(layout, top, "pSD")
    nwell = region(layout, top, "NWell")
    cuts = region(layout, top, "Cont").overlapping(region(layout, top, "Metal1"))

    # N+ is Activ not under pSD, as the deck's nactiv. GatPoly is not taken out, so a transistor's
    # source, channel and drain are one area, as in the deck's nact_fet.
    nplus = activ - psd - nwell

    # The deck counts any P+ Activ outside NWell as a tie. Floating P+ holds nothing, so a tie
    # here must also carry a Cont under Metal1.
    ties = ((activ & psd) - nwell).overlapping(cuts)
    return nplus, ties


# MEASUREMENT

def disc(radius):
    """The regular SIDES-gon inscribed in a circle of the radius, corners truncated toward the centre."""
    points = []
    for corner in range(SIDES):
        angle = 2 * math.pi * corner / SIDES
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def beyond(nplus, ties, radius):
    """The N+ left over by the ties grown by the radius."""
    return nplus - ties.minkowski_sum(disc(radius))


def farthest(nplus, ties):
    """The least radius on the bisection's grid at which the grown ties cover every N+, in nm.

    The deck flags only N+ shapes with no part within 20 um of an octagon-sized tie, while its rule
    text reads "any portion". We take every point of the N+, Euclidean. The grown shape lies inside
    the true circle, so the figure is never under the true distance. It is over it by at most 1 nm
    of bisection, 1.5 nm for the polygon's flats at 20 um and 1.4 nm for its corners on the grid.
    """
    if beyond(nplus, ties, LIMIT).is_empty():
        low, high = 0, LIMIT
    else:
        box = (nplus + ties).bbox()
        diagonal = math.hypot(box.width(), box.height())
        low, high = LIMIT, int(diagonal / math.cos(math.pi / SIDES)) + 3
        if not beyond(nplus, ties, high).is_empty():
            raise CheckError("ties grown by %s um still leave N+ uncovered" % _um(high))

    while high - low > STEP:
        middle = (low + high) // 2
        if beyond(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high


# CHECK

def judge(nplus, ties):
    if nplus.is_empty():
        return True, "no N+ Activ outside NWell"
    if ties.is_empty():
        return False, "N+ Activ outside NWell but no substrate tie (pSD Activ outside NWell with Cont under Metal1)"

    distance = farthest(nplus, ties)
    detail = "largest N+ to tie %.3f um, margin %.3f um against %s um" % (
        distance / 1000.0, (LIMIT - distance) / 1000.0, _um(LIMIT))
    if distance <= LIMIT:
        return True, detail
    far = min((polygon.bbox() for polygon in beyond(nplus, ties, LIMIT).each()),
              key=lambda box: (box.left, box.bottom))
    return False, "%s, N+ %s lies past it" % (detail, _span(far))


def check(gds_path, cell_name):
    """One Result for cell_name in the GDS at gds_path."""
    try:
        layout, top = wide_metal.load(gds_path, cell_name)
        passed, detail = judge(*diffusions(layout, top))
    except CheckError as error:
        return Result(NAME, cell_name, False, "cannot be checked: %s" % error)
    return Result(NAME, cell_name, passed, detail)
