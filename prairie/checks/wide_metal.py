import os
from dataclasses import dataclass

import klayout.db as db

from . import CheckError, Result, guard_ring

NAME = "wide_metal"
GDS_HEADER = b"\x00\x06\x00\x02"
REACH = 10                     # spaces are searched up to this many times the rule's limit


@dataclass(frozen=True)
class Rule:
    name: str
    width: int                 # lines wider than this, nm
    run: int                   # along a parallel run longer than this, nm
    space: int                 # least space, nm


@dataclass(frozen=True)
class Layer:
    name: str
    number: int
    rules: tuple


# LAYERS AND RULES
LAYERS = (
    Layer("Metal1", 8, (Rule("M1.e", 300, 1000, 220), Rule("M1.f", 10000, 10000, 600))),
    Layer("Metal2", 10, (Rule("M2.e", 390, 1000, 240), Rule("M2.f", 10000, 10000, 600))),
    Layer("Metal3", 30, (Rule("M3.e", 390, 1000, 240), Rule("M3.f", 10000, 10000, 600))),
    Layer("Metal4", 50, (Rule("M4.e", 390, 1000, 240), Rule("M4.f", 10000, 10000, 600))),
    Layer("Metal5", 67, (Rule("M5.e", 390, 1000, 240), Rule("M5.f", 10000, 10000, 600))),
    Layer("TopMetal2", 134, (Rule("TM2.bR", 5000, 50000, 5000),)),
)


def _um(nm):
    return "%.3f" % (nm / 1000.0)


# READING

def load(gds_path, cell_name):
    # KLayout reads any layout format it recognises, so a file is taken only with a GDS header record.
    if os.path.isfile(gds_path):
        try:
            with open(gds_path, "rb") as stream:
                header = stream.read(len(GDS_HEADER))
        except OSError as error:
            raise CheckError("%s: cannot read: %s" % (gds_path, error.strerror or error))
        if header != GDS_HEADER:
            raise CheckError("%s: not a GDS stream" % gds_path)
    layout, top = guard_ring.load(gds_path, cell_name)
    if abs(layout.dbu - 0.001) > 1e-9:
        raise CheckError("%s: database unit is %g um, not 0.001" % (gds_path, layout.dbu))
    return layout, top


def metal(layout, top, number):
    """The layer flattened and merged, each polygon with its own property."""
    index = layout.find_layer(db.LayerInfo(number, 0))
    if index is None:
        return db.Region()
    polygons = db.Region()
    for count, polygon in enumerate(db.Region(top.begin_shapes_rec(index)).merged().each()):
        polygons.insert(db.PolygonWithProperties(polygon, {0: count}))
    return polygons


# MEASUREMENT

def wide(polygons, rule):
    # Opening by half the width keeps exactly the parts strictly wider than it.
    half = rule.width // 2
    return polygons.sized(-half).sized(half)


def least_space(polygons, lines, rule):
    """The edge pair of least space from the wide lines to another polygon along a run longer than
    the rule's, or None when there is none within reach."""
    # Pairs start on every edge of the opened lines, so where a wide line narrows, the space is also
    # measured from that boundary across the narrow metal of its own polygon.
    pairs = lines.separation_check(polygons, rule.space * REACH, False, db.Region.Projection, None,
                                   rule.run + 1, None, True, db.Region.NoOppositeFilter,
                                   db.Region.NoRectFilter, False, db.Region.DifferentPropertiesConstraint)
    found = [(pair.distance(), pair.bbox().left, pair.bbox().bottom, pair) for pair in pairs.each()]
    return min(found, key=lambda entry: entry[:3])[3] if found else None


def judge(layer, polygons):
    """(passed, detail) for each rule of a layer, or a single pass when it has no wide line."""
    openings = [(rule, wide(polygons, rule)) for rule in layer.rules]
    first, lines = openings[0]
    if lines.is_empty():
        return [(True, "%s has no line wider than %g um" % (layer.name, first.width / 1000.0))]

    judged = []
    for rule, lines in openings:
        if lines.is_empty():
            continue
        pair = least_space(polygons, lines, rule)
        if pair is None:
            judged.append((True, "%s wide space over %s um (%s)" % (layer.name, _um(rule.space * REACH), rule.name)))
            continue
        margin = pair.distance() - rule.space
        detail = "%s wide space %s um, margin %+.3f um (%s)" % (layer.name, _um(pair.distance()), margin / 1000.0, rule.name)
        if margin < 0:
            box = pair.bbox()
            detail += " from (%g, %g) to (%g, %g) um" % (box.left / 1000.0, box.bottom / 1000.0,
                                                         box.right / 1000.0, box.top / 1000.0)
        judged.append((margin >= 0, detail))
    return judged


# CHECK

def check(gds_path, cell_name):
    """One Result for each metal layer of cell_name in the GDS at gds_path, and one more for each
    layer with lines wider than 10 um."""
    try:
        layout, top = load(gds_path, cell_name)
    except CheckError as error:
        return [Result(NAME, cell_name, False, "cannot be checked: %s" % error)]

    results = []
    for layer in LAYERS:
        for passed, detail in judge(layer, metal(layout, top, layer.number)):
            results.append(Result(NAME, cell_name, passed, detail))
    return results
