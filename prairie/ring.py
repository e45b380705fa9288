import pya

CLEARANCE = 1000       # cell content to the ring's diffusion
PSD_MARGIN = 30        # pSD past the ring's Activ, as on the tie rows


def _down(value, grid):
    return value // grid * grid


def _up(value, grid):
    return -(-value // grid) * grid


def _loop(drawing, cell, layer, outer, inner):
    """Four boxes between two nested rectangles: the top and bottom run the full length."""
    drawing.box(cell, layer, outer.left, outer.bottom, outer.right, inner.bottom)
    drawing.box(cell, layer, outer.left, inner.top, outer.right, outer.top)
    drawing.box(cell, layer, outer.left, inner.bottom, inner.left, inner.top)
    drawing.box(cell, layer, inner.right, inner.bottom, outer.right, inner.top)


def _fit(low, high, size, pitch, grid):
    """Count and grid centre of the most cuts of a pitch that fit wholly between low and high."""
    # Both ends keep one grid step of slack, so that snapping the centre cannot push a cut out.
    # CLEARANCE alone leaves room for several cuts on every side.
    count = (high - low - size - 2 * grid) // pitch + 1
    return count, _down((low + high) // 2, grid)


def _contacts(drawing, cell, activ, hole):
    """One row of contacts along the top and bottom sides, over the corners, and one column
    along each of the left and right sides, held Cnt.b off the rows."""
    kit = drawing.kit
    grid = kit.grid_nm
    size, space, enclosure = kit.rule("Cnt.a"), kit.rule("Cnt.b"), kit.rule("Cnt.c")
    pitch = size + space
    width = hole.bottom - activ.bottom

    # ROWS
    count, x = _fit(activ.left + enclosure, activ.right - enclosure, size, pitch, grid)
    low_y = _down(activ.bottom + width // 2, grid)
    high_y = _up(activ.top - width // 2, grid)
    for y in (low_y, high_y):
        drawing.cut_row(cell, "Cont", x, y, count, pitch)

    # COLUMNS
    half = size // 2
    count, y = _fit(low_y + (size - half) + space, high_y - half - space, size, pitch, grid)
    for x in (_down(activ.left + width // 2, grid), _up(activ.right - width // 2, grid)):
        drawing.cut_column(cell, "Cont", x, y, count, pitch)


def draw_ring(drawing, cell, inner, ring):
    """A closed guard ring around inner, tied to ring.net on Metal1. Returns the box of all it draws."""
    kit = drawing.kit
    grid = kit.grid_nm
    width = ring.width.nm

    # DIFFUSION LOOP
    hole = pya.Box(_down(inner.left - CLEARANCE, grid), _down(inner.bottom - CLEARANCE, grid),
                   _up(inner.right + CLEARANCE, grid), _up(inner.top + CLEARANCE, grid))
    activ = hole.enlarged(width, width)
    _loop(drawing, cell, "Activ", activ, hole)

    # IMPLANT OR WELL
    if ring.kind == "substrate":
        outer = activ.enlarged(PSD_MARGIN, PSD_MARGIN)
        _loop(drawing, cell, "pSD", outer, hole.enlarged(-PSD_MARGIN, -PSD_MARGIN))
    else:
        # An N-well inside the ring must be joined to the ring's net by metal. The ring's well
        # stands CLEARANCE - NW.e off the inner box, which is under NW.b1 for wells of another net.
        enclosure = kit.rule("NW.e")
        # The well is widened outward when the diffusion and its enclosure alone fall under NW.a.
        extra = _up(max(0, kit.rule("NW.a") - width - 2 * enclosure), grid)
        outer = activ.enlarged(enclosure + extra, enclosure + extra)
        _loop(drawing, cell, "NWell", outer, hole.enlarged(-enclosure, -enclosure))

    # METAL AND CONTACTS
    _loop(drawing, cell, "Metal1", activ, hole)
    _contacts(drawing, cell, activ, hole)
    return outer
