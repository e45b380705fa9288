import pya

from .kit import kit as find_kit

RAILS = ("vss", "vdd")


class DrawError(RuntimeError):
    pass


def _snap(value, grid=5):
    return int(round(value / grid)) * grid


class Drawing:
    """One layout holding every drawn cell, their PCell variants and via cells."""

    def __init__(self, kit_name="ihp-sg13g2"):
        self.kit = find_kit(kit_name)
        if self.kit.pcell_library not in pya.Library.library_names():
            raise DrawError("PCell library %s is not loaded; set KLAYOUT_PATH to the kit's klayout folder"
                            % self.kit.pcell_library)
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = self.kit.technology
        self.pcells = {}
        self.vias = {}
        self.drawn = {}

    # LAYERS

    def layer(self, name, datatype=None):
        number, default = self.kit.layer(name).pair()
        return self.layout.layer(number, default if datatype is None else datatype)

    def box(self, cell, name, x0, y0, x1, y1, datatype=None):
        cell.shapes(self.layer(name, datatype)).insert(
            pya.Box(_snap(min(x0, x1)), _snap(min(y0, y1)), _snap(max(x0, x1)), _snap(max(y0, y1))))

    # CELLS FROM THE KIT

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, self.kit.pcell_library, params)
            if cell is None:
                raise DrawError("PCell %s of %s could not be made with %s" % (name, self.kit.pcell_library, params))
            self.pcells[key] = cell
        return self.pcells[key]

    def via(self, name):
        """A one-cut cell, placed alone or as an array."""
        if name not in self.vias:
            size = self.kit.rule("V1.a") if name == "Via1" else self.kit.rule("Vn.a")
            cell = self.layout.create_cell("prairie_%s" % name.lower())
            half = size // 2
            self.box(cell, name, -half, -half, size - half, size - half)
            self.vias[name] = cell
        return self.vias[name]

    def place(self, parent, child, x, y):
        parent.insert(pya.CellInstArray(child.cell_index(), pya.Trans(pya.Point(_snap(x), _snap(y)))))

    # PINS AND VIAS

    def pin(self, cell, name, layer, box):
        """Pin shape and label of a port, both on the metal's own layer."""
        number = self.kit.layer(layer).number
        cell.shapes(self.layout.layer(number, self.kit.pin_datatype)).insert(box)
        cell.shapes(self.layout.layer(number, self.kit.text_datatype)).insert(
            pya.Text(name, pya.Trans(box.center().x, box.center().y)))

    def cut_row(self, cell, name, x, y, count=1, pitch=None):
        """A row of one cut cell along x, centred on (x, y), as one array instance."""
        size = self.kit.rule("V1.a") if name == "Via1" else self.kit.rule("Vn.a")
        pitch = pitch or size + (self.kit.rule("V1.b") if name == "Via1" else self.kit.rule("Vn.b"))
        first = x - (count - 1) * pitch // 2
        if count == 1:
            self.place(cell, self.via(name), first, y)
        else:
            cell.insert(pya.CellInstArray(self.via(name).cell_index(), pya.Trans(pya.Point(_snap(first), _snap(y))),
                                          pya.Vector(pitch, 0), pya.Vector(0, 0), count, 1))
        return first, first + (count - 1) * pitch

    STACK = (("Metal1", "Via1", "Metal2"), ("Metal2", "Via2", "Metal3"))

    def via_stack(self, cell, x, y, lower, upper, count=1):
        """Cuts from one metal up to another at (x, y), with a pad on each metal between."""
        names = [level[0] for level in self.STACK] + [self.STACK[-1][2]]
        if lower not in names or upper not in names or names.index(lower) >= names.index(upper):
            raise DrawError("no via stack from %s to %s" % (lower, upper))
        for bottom, cut, top in self.STACK[names.index(lower):names.index(upper)]:
            first, last = self.cut_row(cell, cut, x, y, count)
            if top != upper:
                self.box(cell, top, first - 145, y - 100, last + 145, y + 100)

    def shapes_of(self, cell, name):
        region = pya.Region(cell.begin_shapes_rec(self.layer(name)))
        region.merge()
        return sorted((polygon.bbox() for polygon in region.each()), key=lambda box: (box.left, box.bottom))

    # CELL FROM ITS DESCRIPTION

    def draw(self, description):
        if description.name in self.drawn:
            return self.drawn[description.name]
        if description.instances:
            raise DrawError("cell %s: cells of instances are drawn by their own generator, not by the row generator"
                            % description.name)
        generator = RowCell(self, description)
        generator.draw()
        self.drawn[description.name] = generator
        return generator


class RowCell:
    """The two-row generator.

    NMOS units sit in a row above a substrate tie and vss rail, PMOS units in a row below an
    N-well tie and vdd rail. Every source or drain strip and every gate reaches the channel
    between the rows through a Metal2 stub, and each net runs along the channel on its own
    Metal3 track. Strips on the rail of their row run straight to it on Metal1.
    """

    TRACK_PITCH = 500      # Metal2 stub ends of adjacent tracks keep Mn.b
    TIE_HEIGHT = 400
    NMOS_GAP = 350         # tie to NMOS Activ, clear of pSD and the poly endcap
    PMOS_GAP = 500         # PMOS Activ to N-well tie, past the PMOS pSD
    GATE_OFFSET = 290      # gate column left of the first Activ edge
    BAR_LOW = 120          # gate bar from the Activ edge
    BAR_HIGH = 300
    PAD_FAR = 420          # poly pad of the gate contact
    UNIT_SPACE = 400       # Activ to the next unit's gate column
    TRACK_MARGIN = 350     # gate pad to the first track, so that the shortest stub keeps Mn.d

    def __init__(self, drawing, description):
        self.drawing = drawing
        self.kit = drawing.kit
        self.cell_description = description
        self.layout = drawing.layout
        self.cell = self.layout.create_cell(description.name)
        self.terminals = []          # (net, x, y, side) for each stub
        self.pins = []               # (pin name, layer name, box)
        self.track_boxes = {}
        self.rail_boxes = {}
        self.rail_columns = []

    def draw(self):
        description = self.cell_description
        nmos_bulk = {description.device(unit.device).b for unit in description.rows.nmos}
        pmos_bulk = {description.device(unit.device).b for unit in description.rows.pmos}
        if len(nmos_bulk) > 1 or len(pmos_bulk) > 1:
            raise DrawError("cell %s: one bulk net a row, not %s and %s" % (description.name, nmos_bulk, pmos_bulk))
        self.nmos_rail = nmos_bulk.pop() if nmos_bulk else None
        self.pmos_rail = pmos_bulk.pop() if pmos_bulk else None

        # NMOS ROW
        self.nmos_activ = self.TIE_HEIGHT + self.NMOS_GAP
        nmos_units = self._row(description.rows.nmos, self.nmos_activ, side="n")
        channel_low = max([unit["activ"].top + self.PAD_FAR for unit in nmos_units], default=0)

        # TRACKS
        pmos_shift = 0
        for attempt in range(40):
            pmos_plan = self._plan_row(description.rows.pmos, pmos_shift)
            order = self._track_order(nmos_units, pmos_plan)
            if order is not None:
                break
            pmos_shift += 130
        else:
            raise DrawError("cell %s: no track order keeps the stubs apart" % description.name)
        track_y = {}
        y = channel_low + self.TRACK_MARGIN
        for net in order:
            track_y[net] = y
            y += self.TRACK_PITCH
        channel_high = y - self.TRACK_PITCH + self.TRACK_MARGIN

        # PMOS ROW
        pmos_activ = channel_high + self.PAD_FAR
        heights = [entry["activ_local"].height() for entry in self._plan_row(description.rows.pmos, pmos_shift)]
        self.pmos_tie = pmos_activ + max(heights, default=0) + self.PMOS_GAP
        pmos_units = self._row(description.rows.pmos, pmos_activ, side="p", shift=pmos_shift)

        # STUBS, TRACKS, RAILS
        self._stubs(nmos_units + pmos_units, track_y)
        self._extent(nmos_units + pmos_units)
        self._rail_columns(track_y)
        self._tracks(track_y)
        if nmos_units:
            self._tie_row("n", 0)
        if pmos_units:
            self._tie_row("p", self.pmos_tie)
            self._well(pmos_units, self.pmos_tie)
        self._pins()
        self._boundary()
        return self.cell

    # UNITS

    def _unit_params(self, unit):
        device = self.cell_description.device(unit.device)
        name = "nmos" if device.polarity == "n" else "pmos"
        params = {"w": "%gu" % (device.w.nm * unit.fingers / 1000.0), "l": "%gu" % (device.l.nm / 1000.0),
                  "ng": unit.fingers}
        return device, name, params

    def _plan_row(self, units, shift=0):
        """x of each unit's gate column and its strips, before anything is placed."""
        plan = []
        x = shift
        for unit in units:
            device, name, params = self._unit_params(unit)
            pcell = self.drawing.pcell(name, **params)
            activ = self.drawing.shapes_of(pcell, "Activ")
            activ_box = pya.Box()
            for box in activ:
                activ_box += box
            origin = x + self.GATE_OFFSET + 150 - activ_box.left
            strips = [origin + (box.left + box.right) // 2 for box in self.drawing.shapes_of(pcell, "Metal1")]
            plan.append({"unit": unit, "device": device, "pcell": pcell, "x": origin,
                         "gate_x": origin + activ_box.left - self.GATE_OFFSET, "strips": strips,
                         "activ_local": activ_box})
            x = origin + activ_box.right + self.UNIT_SPACE
        return plan

    def _row(self, units, activ_edge, side, shift=0):
        """Place a row. activ_edge is the Activ bottom of NMOS units and the Activ bottom of PMOS units."""
        plan = self._plan_row(units, shift)
        for entry in plan:
            local = entry["activ_local"]
            y = activ_edge - local.bottom
            self.drawing.place(self.cell, entry["pcell"], entry["x"], y)
            entry["activ"] = local.moved(entry["x"], y)
            entry["side"] = side
            self._gate(entry)
            self._strips(entry)
        return plan

    def _gate(self, entry):
        """Poly bar over the finger ends on the channel side, a contact and a Via1 in the gate column."""
        activ = entry["activ"]
        fingers = [box.moved(entry["x"], activ.bottom - entry["activ_local"].bottom)
                   for box in self.drawing.shapes_of(entry["pcell"], "GatPoly")]
        x_right = max(box.right for box in fingers)
        gate_x = entry["gate_x"]
        sign = 1 if entry["side"] == "n" else -1
        edge = activ.top if sign > 0 else activ.bottom
        bar = (edge + sign * self.BAR_LOW, edge + sign * self.BAR_HIGH)
        pad = (edge + sign * self.BAR_LOW, edge + sign * self.PAD_FAR)
        self.drawing.box(self.cell, "GatPoly", gate_x - 150, bar[0], x_right, bar[1])
        self.drawing.box(self.cell, "GatPoly", gate_x - 150, pad[0], gate_x + 150, pad[1])
        for box in fingers:
            self.drawing.box(self.cell, "GatPoly", box.left, edge, box.right, bar[1])
        center = (pad[0] + pad[1]) // 2
        self.drawing.box(self.cell, "Cont", gate_x - 80, center - 80, gate_x + 80, center + 80)
        self.drawing.box(self.cell, "Metal1", gate_x - 150, center - 150, gate_x + 150, center + 150)
        self.terminals.append((entry["device"].g, gate_x, center, entry["side"]))

    def _strips(self, entry):
        """Sources and drains alternate along the unit, starting with the source."""
        device = entry["device"]
        activ = entry["activ"]
        rail = self.nmos_rail if entry["side"] == "n" else self.pmos_rail
        for index, x in enumerate(entry["strips"]):
            net = device.s if index % 2 == 0 else device.d
            if net == rail:
                # run from the middle of the strip, since a narrow finger's strip stops short of the Activ edge
                middle = activ.center().y
                if entry["side"] == "n":
                    self.drawing.box(self.cell, "Metal1", x - 80, self.TIE_HEIGHT // 2, x + 80, middle)
                else:
                    self.drawing.box(self.cell, "Metal1", x - 80, middle, x + 80, self.pmos_tie + 200)
                continue
            # the pad runs past the Activ edge so that a strip of a narrow finger still keeps M1.d
            if entry["side"] == "n":
                y = activ.top - 145
                self.drawing.box(self.cell, "Metal1", x - 105, y - 145, x + 105, activ.top + 140)
            else:
                y = activ.bottom + 145
                self.drawing.box(self.cell, "Metal1", x - 105, activ.bottom - 140, x + 105, y + 145)
            self.terminals.append((net, x, y, entry["side"]))

    # TRACK ORDER

    def _track_nets(self, nmos_units, pmos_plan):
        columns = []
        for net, x, y, side in self.terminals:
            columns.append((net, x, side))
        for entry in pmos_plan:
            device = entry["device"]
            columns.append((device.g, entry["gate_x"], "p"))
            for index, x in enumerate(entry["strips"]):
                net = device.s if index % 2 == 0 else device.d
                if net != self.pmos_rail:
                    columns.append((net, x, "p"))
        return columns

    def _track_order(self, nmos_units, pmos_plan):
        """Tracks bottom to top, so that no NMOS stub meets a PMOS stub of another net.

        Stubs of one net from both rows must share their column exactly or keep clear of each
        other, because two Via2 cuts that overlap in part break V2.a. None means no order works.
        """
        columns = self._track_nets(nmos_units, pmos_plan)
        nets = []
        for net, x, side in columns:
            if net not in nets:
                nets.append(net)
        below = {net: set() for net in nets}
        for net_n, x_n, side_n in columns:
            if side_n != "n":
                continue
            for net_p, x_p, side_p in columns:
                if side_p != "p" or abs(x_n - x_p) >= 410:
                    continue
                if net_p != net_n:
                    below[net_p].add(net_n)
                elif x_n != x_p:
                    return None
        order = []
        while len(order) < len(nets):
            ready = [net for net in nets if net not in order and below[net] <= set(order)]
            if not ready:
                return None
            order.append(ready[0])
        return order

    # WIRES

    def _stubs(self, units, track_y):
        for net, x, y, side in self.terminals:
            target = track_y[net]
            self.drawing.via_stack(self.cell, x, y, "Metal1", "Metal2")
            self.drawing.via_stack(self.cell, x, target, "Metal2", "Metal3")
            self.drawing.box(self.cell, "Metal2", x - 100, min(y, target) - 145, x + 100, max(y, target) + 145)

    def _extent(self, units):
        xs = [x for net, x, y, side in self.terminals]
        for entry in units:
            xs += [entry["activ"].left - self.GATE_OFFSET - 150, entry["activ"].right]
        self.left = min(xs) - 400
        self.right = max(xs) + 400

    def _rail_columns(self, track_y):
        """A rail net with a track reaches its rail through a Metal2 column past the last unit."""
        x = self.right
        for net in (self.nmos_rail, self.pmos_rail):
            if net is None or net not in track_y:
                continue
            self.rail_columns.append((net, x, track_y[net]))
            self.terminals.append((net, x, track_y[net], "rail"))
            self.drawing.via_stack(self.cell, x, track_y[net], "Metal2", "Metal3")
            x += 450
        if self.rail_columns:
            self.right = x + 100

    def _tracks(self, track_y):
        for net, y in track_y.items():
            xs = [x for terminal, x, _, _ in self.terminals if terminal == net]
            left, right = min(xs) - 145, max(xs) + 145
            if right - left < 800:
                middle = (left + right) // 2
                left, right = middle - 400, middle + 400
            self.drawing.box(self.cell, "Metal3", left, y - 100, right, y + 100)
            self.track_boxes[net] = pya.Box(_snap(left), y - 100, _snap(right), y + 100)

    def _tie_row(self, side, bottom):
        """Substrate tie under the NMOS row, N-well tie over the PMOS row, each with its rail."""
        width_nm = _snap(self.right - self.left - 400, 10)
        if side == "n":
            tie = self.drawing.pcell("ptap1", w="%gu" % (width_nm / 1000.0), l="%gu" % (self.TIE_HEIGHT / 1000.0))
            y0, y1 = bottom, bottom + self.TIE_HEIGHT
            net = self.nmos_rail
        else:
            height = self.kit.rule("NBL.a")
            tie = self.drawing.pcell("ntap1", w="%gu" % (width_nm / 1000.0), l="%gu" % (height / 1000.0))
            y0, y1 = bottom, bottom + height
            net = self.pmos_rail
            self.top_rail = (y0, y1)
        self.drawing.place(self.cell, tie, self.left + 200, y0)
        self.drawing.box(self.cell, "Metal1", self.left, y0, self.right, y1)
        self.rail_boxes[net] = pya.Box(_snap(self.left), y0, _snap(self.right), y1)
        for column_net, x, target in self.rail_columns:
            if column_net != net:
                continue
            y = (y0 + y1) // 2
            self.drawing.via_stack(self.cell, x, y, "Metal1", "Metal2")
            self.drawing.box(self.cell, "Metal2", x - 100, min(y, target) - 145, x + 100, max(y, target) + 145)

    def _well(self, pmos_units, tie_bottom):
        nwell_enclosure = self.kit.rule("NW.c")
        bottom = min(unit["activ"].bottom for unit in pmos_units) - nwell_enclosure
        top = tie_bottom + self.kit.rule("NBL.a") + self.kit.rule("NW.e")
        self.drawing.box(self.cell, "NWell", self.left - 100, bottom, self.right + 100, top)
        self.well_box = pya.Box(_snap(self.left - 100), _snap(bottom), _snap(self.right + 100), _snap(top))

    # PINS AND OUTLINE

    def _pins(self):
        for pin in self.cell_description.pins:
            if pin.name in self.rail_boxes:
                layer, box = "Metal1", self.rail_boxes[pin.name]
            elif pin.name in self.track_boxes:
                layer, box = "Metal3", self.track_boxes[pin.name]
            else:
                raise DrawError("cell %s: pin %s has neither a track nor a rail" % (self.cell_description.name, pin.name))
            self.drawing.pin(self.cell, pin.name, layer, box)
            self.pins.append((pin.name, layer, box))

    def _boundary(self):
        box = self.cell.bbox()
        self.drawing.box(self.cell, "prBoundary", box.left, box.bottom, box.right, box.top)
