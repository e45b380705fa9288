import os

import klayout.db as db

from ..kit import kit as find_kit
from . import CheckError, Result

NAME = "guard_ring"


def _um(nm):
    return "%g" % round(nm / 1000.0, 3)


def _point(x, y):
    return "(%s, %s) um" % (_um(x), _um(y))


def _span(box):
    return "from %s to %s" % (_point(box.left, box.bottom), _point(box.right, box.top))


# READING

def load(gds_path, cell_name):
    if not os.path.isfile(gds_path):
        raise CheckError("%s: no such file" % gds_path)
    layout = db.Layout()
    try:
        layout.read(gds_path)
    except RuntimeError as error:
        raise CheckError("%s: cannot read: %s" % (gds_path, " ".join(str(error).split())))
    top = layout.cell(cell_name)
    if top is None or cell_name not in [cell.name for cell in layout.top_cells()]:
        raise CheckError("%s: no top cell %s" % (gds_path, cell_name))
    return layout, top


class Shapes:
    """The layers of one top cell, flattened, in nm."""

    def __init__(self, layout, top, kit):
        self.layout = layout
        self.top = top
        self.kit = kit
        if abs(layout.dbu - 0.001) > 1e-9:
            raise CheckError("database unit is %g um, not 0.001" % layout.dbu)

    def index(self, name, datatype=None):
        number, default = self.kit.layer(name).pair()
        return self.layout.find_layer(db.LayerInfo(number, default if datatype is None else datatype))

    def region(self, name, required=False):
        index = self.index(name)
        region = db.Region() if index is None else db.Region(self.top.begin_shapes_rec(index))
        if required and region.is_empty():
            raise CheckError("no %s (%d/%d) under cell %s" % ((name,) + self.kit.layer(name).pair() + (self.top.name,)))
        return region

    def labels(self, text):
        index = self.index("Metal1", self.kit.text_datatype)
        if index is None:
            return []
        return [shape.text.trans.disp for shape in self.top.shapes(index).each(db.Shapes.STexts)
                if shape.text.string == text]


# GEOMETRY

def _filled(polygon):
    return db.Region(db.Polygon(list(polygon.each_point_hull())))


def _hole(polygon):
    """Area enclosed by a loop, without the loop itself."""
    return _filled(polygon) - db.Region(polygon)


def _first(region):
    boxes = sorted((polygon.bbox() for polygon in region.each()), key=lambda box: (box.left, box.bottom))
    return boxes[0]


def _gaps(intervals, low, high):
    """Stretches of [low, high] that no interval covers, longest first."""
    stretches = []
    reach = low
    for start, end in sorted(intervals):
        if start > reach:
            stretches.append((reach, start))
        reach = max(reach, end)
    if reach < high:
        stretches.append((reach, high))
    return sorted(stretches, key=lambda stretch: stretch[0] - stretch[1])


class Cell:
    def __init__(self, shapes):
        self.shapes = shapes
        self.activ = shapes.region("Activ", required=True).merged()
        self.cont = shapes.region("Cont", required=True)
        self.metal = shapes.region("Metal1", required=True).merged()
        self.gate = shapes.region("GatPoly").merged()
        self.psd = shapes.region("pSD").merged()
        self.nwell = shapes.region("NWell").merged()

        # loops and devices
        self.holed = [polygon for polygon in self.activ.each() if polygon.holes()]
        self.devices = self.gate + db.Region([polygon for polygon in self.activ.each() if not polygon.holes()])
        self.loops = [polygon for polygon in self.holed if (self.devices - _hole(polygon)).is_empty()]

    def claim(self, ring, taken):
        """The loop that best fits the ring's kind, among loops not yet claimed by another ring."""
        free = [polygon for polygon in self.loops if polygon not in taken]
        if not free:
            return None
        right, wrong = (self.psd, self.nwell) if ring.kind == "substrate" else (self.nwell, self.psd)

        def fit(polygon):
            loop = db.Region(polygon)
            return ((loop & right).area() - (loop & wrong).area(), polygon.area())
        return max(free, key=fit)

    # CLOSED LOOP

    def where_open(self):
        """The first gap in the outer edge of the outermost open Activ ring, walking its bottom,
        right, top and left sides, or None when no such gap shows."""
        others = db.Region([polygon for polygon in self.activ.each() if polygon not in self.loops])
        frame = others.not_interacting(self.gate).bbox()
        if frame.empty():
            return None
        # A cut through the ring always reaches its outer edge, so the search reads that edge
        # alone and does not depend on the drawn width.
        sides = (
            ("bottom", db.Box(frame.left, frame.bottom, frame.right, frame.bottom + 1), lambda box: box.left),
            ("right", db.Box(frame.right - 1, frame.bottom, frame.right, frame.top), lambda box: box.bottom),
            ("top", db.Box(frame.left, frame.top - 1, frame.right, frame.top), lambda box: -box.right),
            ("left", db.Box(frame.left, frame.bottom, frame.left + 1, frame.top), lambda box: -box.top),
        )
        for side, strip, order in sides:
            gaps = sorted((polygon.bbox() for polygon in (db.Region(strip) - self.activ).each()), key=order)
            if not gaps:
                continue
            box = gaps[0]
            edge = frame.bottom if side == "bottom" else frame.top if side == "top" else None
            if edge is not None:
                length, start, end = box.width(), _point(box.left, edge), _point(box.right, edge)
            else:
                edge = frame.left if side == "left" else frame.right
                length, start, end = box.height(), _point(edge, box.bottom), _point(edge, box.top)
            return "gap of %s um on the %s side, from %s to %s" % (_um(length), side, start, end)
        return None

    def not_enclosing(self, taken):
        """Device shapes outside the largest Activ loop that encloses too little, if there is one."""
        open_loops = [polygon for polygon in self.holed if polygon not in self.loops and polygon not in taken]
        if not open_loops:
            return None
        largest = max(open_loops, key=lambda polygon: polygon.area())
        return _first(self.devices - _hole(largest))

    # ON THE LOOP

    def implant(self, ring, loop):
        if ring.kind == "substrate":
            outside, inside = loop - self.psd, loop & self.nwell
            missing, stray = "pSD", "NWell"
        else:
            outside, inside = loop - self.nwell, loop & self.psd
            missing, stray = "NWell", "pSD"
        if not outside.is_empty():
            return "Activ %s lies outside %s" % (_span(_first(outside)), missing)
        if not inside.is_empty():
            return "Activ %s lies in %s" % (_span(_first(inside)), stray)
        return None

    def metal_loop(self, loop):
        for polygon in self.metal.each():
            if polygon.holes() and (loop - db.Region(polygon)).is_empty():
                return polygon
        return None

    def contact_gap(self, polygon):
        """The longest stretch of any side, corners left out, with no Cont wholly on the loop."""
        if polygon.holes() != 1 or polygon.num_points_hull() != 4 or polygon.num_points_hole(0) != 4:
            return "its loop is not a plain rectangle, so its sides cannot be read"
        outer = polygon.bbox()
        inner = db.Polygon(list(polygon.each_point_hole(0))).bbox()
        cuts = [cut.bbox() for cut in self.cont.inside(db.Region(polygon)).each()]
        sides = (
            ("bottom", db.Box(inner.left, outer.bottom, inner.right, inner.bottom), "x"),
            ("right", db.Box(inner.right, inner.bottom, outer.right, inner.top), "y"),
            ("top", db.Box(inner.left, inner.top, inner.right, outer.top), "x"),
            ("left", db.Box(outer.left, inner.bottom, inner.left, inner.top), "y"),
        )
        limit = 2 * (self.shapes.kit.rule("Cnt.a") + self.shapes.kit.rule("Cnt.b"))
        for side, band, axis in sides:
            spans = [(cut.left, cut.right) if axis == "x" else (cut.bottom, cut.top)
                     for cut in cuts if cut.overlaps(band)]
            low, high = (band.left, band.right) if axis == "x" else (band.bottom, band.top)
            stretches = _gaps(spans, low, high)
            if stretches and stretches[0][1] - stretches[0][0] > limit:
                start, end = stretches[0]
                middle = band.center()
                ends = ((_point(start, middle.y), _point(end, middle.y)) if axis == "x"
                        else (_point(middle.x, start), _point(middle.x, end)))
                return "no Cont over %s um of the %s side, from %s to %s (at most %s um allowed)" % (
                    (_um(end - start), side) + ends + (_um(limit),))
        return None

    def tie(self, ring, metal):
        points = self.shapes.labels(ring.net)
        if not points:
            return "no %s label on Metal1 text (%d/%d) in the top cell" % (
                ring.net, self.shapes.kit.layer("Metal1").number, self.shapes.kit.text_datatype)
        if any(metal.inside(point) for point in points):
            return None
        point = points[0]
        return "label %s at %s is not on the ring's Metal1" % (ring.net, _point(point.x, point.y))


# CHECK

def _judge(cell, ring, taken):
    prefix = "guard_ring: ring on %s" % ring.net
    polygon = cell.claim(ring, taken)
    if polygon is None:
        outside = cell.not_enclosing(taken)
        if outside is not None:
            return False, "%s does not enclose the cell: a device shape %s lies outside its loop" % (prefix, _span(outside))
        where = cell.where_open()
        return False, "%s is not closed: no closed ring of Activ%s" % (prefix, "; " + where if where else " around the devices")
    taken.append(polygon)
    loop = db.Region(polygon)

    wrong = cell.implant(ring, loop)
    if wrong:
        return False, "%s has the wrong implant for a %s ring: %s" % (prefix, ring.kind, wrong)
    metal = cell.metal_loop(loop)
    if metal is None:
        uncovered = loop - cell.metal
        where = _first(uncovered) if not uncovered.is_empty() else polygon.bbox()
        return False, "%s has no Metal1 loop over it: no closed Metal1 covers the Activ %s" % (prefix, _span(where))
    sparse = cell.contact_gap(polygon)
    if sparse:
        return False, "%s lacks contacts: %s" % (prefix, sparse)
    untied = cell.tie(ring, metal)
    if untied:
        return False, "%s is not tied to %s: %s" % (prefix, ring.net, untied)
    return True, "guard_ring: %s ring on %s is closed, implanted, under Metal1, contacted and tied" % (ring.kind, ring.net)


def check(gds_path, cell_name, rings):
    """One Result for each declared ring of cell_name in the GDS at gds_path."""
    rings = tuple(rings)
    if not rings:
        return []
    try:
        kits = {ring.kit for ring in rings}
        if len(kits) != 1:
            raise CheckError("rings of more than one kit: %s" % ", ".join(sorted(kits)))
        layout, top = load(gds_path, cell_name)
        cell = Cell(Shapes(layout, top, find_kit(kits.pop())))
    except CheckError as error:
        return [Result(NAME, cell_name, False, "guard_ring: ring on %s cannot be checked: %s" % (ring.net, error))
                for ring in rings]

    # Loops are claimed in turn, so that a substrate ring and a well ring never share one.
    taken = []
    results = []
    for ring in rings:
        passed, detail = _judge(cell, ring, taken)
        results.append(Result(NAME, cell_name, passed, detail))
    return results
