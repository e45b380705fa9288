import re

import pya

from .description import Cell
from .kit import kit as find_kit

RAILS = ("vss", "vdd")


class DrawError(RuntimeError):
    pass


def _snap(value, grid=5):
    return int(round(value / grid)) * grid


def _runs(values):
    """Sorted values as (first, step, count) runs of equal steps, each as long as it can be."""
    runs, index = [], 0
    while index < len(values):
        end = index + 1
        if end < len(values):
            step = values[end] - values[index]
            while end + 1 < len(values) and values[end + 1] - values[end] == step:
                end += 1
            if step > 0:
                runs.append((values[index], step, end - index + 1))
                index = end + 1
                continue
        runs.append((values[index], 0, 1))
        index += 1
    return runs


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
        self.stacks = {}
        self.units = {}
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
            size = self.cut_size(name)
            cell = self.layout.create_cell("prairie_%s" % name.lower())
            half = size // 2
            self.box(cell, name, -half, -half, size - half, size - half)
            self.vias[name] = cell
        return self.vias[name]

    def place(self, parent, child, x, y):
        parent.insert(pya.CellInstArray(child.cell_index(), pya.Trans(pya.Point(_snap(x), _snap(y)))))

    def place_row(self, parent, child, xs, y):
        """child at each x of xs on one y: each run of equal steps is one array instance."""
        xs = sorted(_snap(x) for x in xs)
        for start, step, count in _runs(xs):
            if count == 1:
                self.place(parent, child, start, y)
            else:
                parent.insert(pya.CellInstArray(child.cell_index(), pya.Trans(pya.Point(start, _snap(y))),
                                                pya.Vector(step, 0), pya.Vector(0, 0), count, 1))

    def bar(self, layer, width, length):
        """A cell of one box, width wide and length long, its origin at the lower left corner."""
        key = ("bar", layer, width, length)
        if key not in self.units:
            cell = self.layout.create_cell("prairie_bar_%s_%d_%d" % (layer.lower(), width, length))
            self.box(cell, layer, 0, 0, width, length)
            self.units[key] = cell
        return self.units[key]

    def gate_head(self, height):
        """The gate's poly pad, contact and Metal1, centred on the contact."""
        key = ("head", height)
        if key not in self.units:
            cell = self.layout.create_cell("prairie_gate_head_%d" % height)
            self.box(cell, "GatPoly", -150, -height // 2, 150, height - height // 2)
            self.place(cell, self.via("Cont"), 0, 0)
            self.box(cell, "Metal1", -150, -150, 150, 150)
            self.units[key] = cell
        return self.units[key]

    def stub(self, side, rise):
        """A strip's or a gate's way to its channel track, rise above its pad. NMOS side: a
        Metal2 stub up to the Metal3 track. PMOS side: a Metal4 stub down to it."""
        key = ("stub", side, rise)
        if key not in self.units:
            cell = self.layout.create_cell("prairie_stub_%s_%d" % (side, rise))
            if side == "n":
                self.via_stack(cell, 0, 0, "Metal1", "Metal2")
                self.via_stack(cell, 0, rise, "Metal2", "Metal3")
                layer = "Metal2"
            else:
                self.via_stack(cell, 0, 0, "Metal1", "Metal4", away=1)
                self.via_stack(cell, 0, rise, "Metal3", "Metal4")
                layer = "Metal4"
            self.box(cell, layer, -100, min(0, rise) - 145, 100, max(0, rise) + 145)
            self.units[key] = cell
        return self.units[key]

    def mos_strips(self, l, fingers):
        """x of each source and drain strip of a MOS drawn from its Activ's left edge, as the kit's
        PCell spaces them: a contact, Cnt.f to the gate, the gate, Cnt.f to the next contact."""
        first = self.kit.rule("Cnt.c") + self.kit.rule("Cnt.a") // 2
        pitch = self.kit.rule("Cnt.a") + 2 * self.kit.rule("Cnt.f") + l
        return [first + index * pitch for index in range(fingers + 1)]

    def mos_unit(self, device, fingers, side, gate_offset, gate_bar):
        """A MOS of fingers fingers sharing their diffusion, with its gate bar toward the channel,
        gate contact left of its Activ and a Metal1 strip on every source and drain.

        Drawn here rather than by the kit's PCell, so that its fingers, strips and contacts are
        arrays of one cell each. The geometry is the PCell's. Its origin is the left edge of its
        Activ at the Activ's bottom. Returns the cell, the gate contact's centre and the y where
        a strip's stub lands, level with the gate contact.
        """
        w, l = device.w.nm, device.l.nm
        bar_low, bar_high, pad_far = gate_bar
        key = ("mos", device.polarity, w, l, fingers, side)
        if key not in self.units:
            rule = self.kit.rule
            strips = self.mos_strips(l, fingers)
            right = strips[-1] + rule("Cnt.c") + rule("Cnt.a") // 2
            pitch = strips[1] - strips[0]
            cell = self.layout.create_cell("prairie_%smos_%d_%d_%d_%s" % (device.polarity, w, l, fingers, side))
            self.box(cell, "Activ", 0, 0, right, w)
            if device.polarity == "p":
                self.box(cell, "pSD", -rule("pSD.c"), -300, right + rule("pSD.c"), w + 300)
            sign = 1 if side == "n" else -1
            edge = w if side == "n" else 0
            bar = sorted((edge + sign * bar_low, edge + sign * bar_high))
            pad = sorted((edge + sign * bar_low, edge + sign * pad_far))
            # fingers from their endcap past the far Activ edge to the gate bar
            far = -rule("Gat.c") if side == "n" else w + rule("Gat.c")
            finger_x = strips[0] + rule("Cnt.a") // 2 + rule("Cnt.f")
            finger = self.bar("GatPoly", l, abs(edge + sign * bar_high - far))
            cell.insert(pya.CellInstArray(finger.cell_index(), pya.Trans(pya.Point(finger_x, min(far, edge + sign * bar_high))),
                                          pya.Vector(pitch, 0), pya.Vector(0, 0), fingers, 1))
            gate_x = -gate_offset
            if strips[0] - 105 - (gate_x + 150) < rule("M1.b"):
                raise DrawError("gate contact %d nm left of the Activ leaves its Metal1 under M1.b from the first strip"
                                % gate_offset)
            center = (pad[0] + pad[1]) // 2
            self.box(cell, "GatPoly", gate_x - 150, bar[0], finger_x + (fingers - 1) * pitch + l, bar[1])
            self.place(cell, self.gate_head(pad[1] - pad[0]), gate_x, center)
            # each strip: its contacts, and Metal1 on past the Activ edge over the gate bar to the
            # height of the gate contact, wide enough for Via1, where its stub lands; so a strip's
            # stub and a gate's stub to one track are alike
            reach = w + pad_far if side == "n" else -pad_far
            strip = self.units.get(("strip", w, side))
            if strip is None:
                strip = self.layout.create_cell("prairie_strip_%d_%s" % (w, side))
                count = (w - 2 * rule("Cnt.c") - rule("Cnt.a")) // (rule("Cnt.a") + rule("Cnt.b")) + 1
                self.cut_column(strip, "Cont", 0, w // 2, count)
                self.box(strip, "Metal1", -105, min(0, reach), 105, max(w, reach))
                self.units[("strip", w, side)] = strip
            cell.insert(pya.CellInstArray(strip.cell_index(), pya.Trans(pya.Point(strips[0], 0)),
                                          pya.Vector(pitch, 0), pya.Vector(0, 0), fingers + 1, 1))
            self.units[key] = (cell, (gate_x, center), center)
        return self.units[key]

    # PINS AND VIAS

    def pin(self, cell, name, layer, box):
        """Pin shape and label of a port, both on the metal's own layer."""
        number = self.kit.layer(layer).number
        cell.shapes(self.layout.layer(number, self.kit.pin_datatype)).insert(box)
        cell.shapes(self.layout.layer(number, self.kit.text_datatype)).insert(
            pya.Text(name, pya.Trans(box.center().x, box.center().y)))

    def cut_size(self, name):
        return {"Cont": self.kit.rule("Cnt.a"), "Via1": self.kit.rule("V1.a")}.get(name, self.kit.rule("Vn.a"))

    def cut_space(self, name):
        return {"Cont": self.kit.rule("Cnt.b"), "Via1": self.kit.rule("V1.b")}.get(name, self.kit.rule("Vn.b"))

    def cut_row(self, cell, name, x, y, count=1, pitch=None):
        """A row of one cut cell along x, centred on (x, y), as one array instance."""
        return self._cut_array(cell, name, x, y, count, pitch, vertical=False)

    def cut_column(self, cell, name, x, y, count=1, pitch=None):
        """A column of one cut cell along y, centred on (x, y), as one array instance."""
        return self._cut_array(cell, name, x, y, count, pitch, vertical=True)

    def _cut_array(self, cell, name, x, y, count, pitch, vertical):
        """Returns the first and last cut's centre along the array."""
        pitch = pitch or self.cut_size(name) + self.cut_space(name)
        first = (y if vertical else x) - (count - 1) * pitch // 2
        start = (x, first) if vertical else (first, y)
        if count == 1:
            self.place(cell, self.via(name), *start)
        else:
            step = pya.Vector(0, pitch) if vertical else pya.Vector(pitch, 0)
            cell.insert(pya.CellInstArray(self.via(name).cell_index(), pya.Trans(pya.Point(_snap(start[0]), _snap(start[1]))),
                                          step, pya.Vector(0, 0), count, 1))
        return first, first + (count - 1) * pitch

    def contact_row(self, cell, x0, x1, y):
        """As many contacts as fit between x0 and x1, kept Cnt.c inside both ends."""
        size, pitch = self.cut_size("Cont"), self.cut_size("Cont") + self.cut_space("Cont")
        room = x1 - x0 - 2 * self.kit.rule("Cnt.c") - size
        if room < 0:
            raise DrawError("no room for a contact between %d and %d" % (x0, x1))
        count = room // pitch + 1
        return self.cut_row(cell, "Cont", (x0 + x1) // 2, y, count, pitch)

    STACK = (("Metal1", "Via1", "Metal2"), ("Metal2", "Via2", "Metal3"), ("Metal3", "Via3", "Metal4"),
             ("Metal4", "Via4", "Metal5"))
    PAD_LENGTH = 720       # a lone pad on Metal2 to Metal4 keeps Mn.d at 200 nm wide

    def via_stack(self, cell, x, y, lower, upper, count=1, away=0, rows=1):
        """Cuts from one metal up to another at (x, y), with a pad on each metal between.

        A pad runs up (away=1), down (away=-1) or both ways (away=0) from the cut, so it can be
        kept off nearby tracks. Each kind of stack is one cell, placed once a use, or as one
        array of rows upwards from y.
        """
        names = [level[0] for level in self.STACK] + [self.STACK[-1][2]]
        if lower not in names or upper not in names or names.index(lower) >= names.index(upper):
            raise DrawError("no via stack from %s to %s" % (lower, upper))
        key = (lower, upper, count, away)
        if key not in self.stacks:
            stack = self.layout.create_cell("prairie_stack_%s_%s_%d_%s" % (lower[-1], upper[-1], count,
                                                                            {1: "up", -1: "down", 0: "mid"}[away]))
            for bottom, cut, top in self.STACK[names.index(lower):names.index(upper)]:
                first, last = self.cut_row(stack, cut, 0, 0, count)
                if top == upper:
                    continue
                reach = self.PAD_LENGTH - 145
                low = -145 if away > 0 else -(reach if away < 0 else self.PAD_LENGTH // 2)
                high = 145 if away < 0 else (reach if away > 0 else self.PAD_LENGTH // 2)
                self.box(stack, top, first - 100, low, last + 100, high)
            self.stacks[key] = stack
        if rows == 1:
            self.place(cell, self.stacks[key], x, y)
        else:
            pitch = self.cut_size("Via1") + self.cut_space("Via1")
            cell.insert(pya.CellInstArray(self.stacks[key].cell_index(), pya.Trans(pya.Point(_snap(x), _snap(y))),
                                          pya.Vector(0, 0), pya.Vector(0, pitch), 1, rows))

    def strap(self, cell, layer, box, rails):
        """A rail on an upper metal over box, with a via array down to every rail (layer, box)
        that it crosses, filling the crossing. Returns how many rails it reached."""
        names = [level[0] for level in self.STACK] + [self.STACK[-1][2]]
        if layer not in names[1:]:
            raise DrawError("no strap on %s" % layer)
        self.box(cell, layer, box.left, box.bottom, box.right, box.top)
        reached = 0
        pitch = self.cut_size("Via1") + self.cut_space("Via1")
        margin = 100 + self.kit.rule("Mn.c1")
        for rail_layer, rail in rails:
            if rail_layer not in names or names.index(rail_layer) >= names.index(layer):
                raise DrawError("a strap on %s cannot reach a rail on %s" % (layer, rail_layer))
            cross = box & rail
            if cross.empty():
                continue
            columns = (cross.width() - 2 * margin) // pitch + 1
            rows = (cross.height() - 2 * margin) // pitch + 1
            if columns < 1 or rows < 1:
                raise DrawError("a strap on %s crosses a rail on %s too narrowly for a cut" % (layer, rail_layer))
            first_y = cross.center().y - (rows - 1) * pitch // 2
            self.via_stack(cell, cross.center().x, first_y, rail_layer, layer, count=columns, rows=rows)
            reached += 1
        return reached

    def shapes_of(self, cell, name):
        region = pya.Region(cell.begin_shapes_rec(self.layer(name)))
        region.merge()
        return sorted((polygon.bbox() for polygon in region.each()), key=lambda box: (box.left, box.bottom))

    # CELL FROM ITS DESCRIPTION

    def draw(self, description):
        """Draw a cell once, its outline's lower left corner at the origin."""
        if description.name in self.drawn:
            return self.drawn[description.name]
        if description.floorplan is not None:
            from .place import PlacedCell
            generator = PlacedCell(self, description)
        elif description.rings:
            raise DrawError("cell %s declares a guard ring but no floorplan; only placed blocks draw rings" % description.name)
        else:
            # a cell of instances without a floorplan is drawn flat, as one row cell
            generator = RowCell(self, description.flattened())
        generator.draw()
        box = generator.cell.bbox()
        shift = pya.Trans(-box.left, -box.bottom)
        generator.cell.transform(shift)
        generator.pins = [(name, layer, shift * pin_box) for name, layer, pin_box in generator.pins]
        generator.taps = [(net, layer, shift * tap_box) for net, layer, tap_box in generator.taps]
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
        self.taps = []               # (net, layer name, box) of each stub, where a route may land
        self.track_boxes = {}
        self.rail_boxes = {}
        self.rail_columns = []
        self.rail_strips = []        # (x, bottom, top) of each strip that runs to its row's rail

    def draw(self):
        description = self.cell_description
        nmos_bulk = {description.device(unit.device).bulk for unit in description.rows.nmos}
        pmos_bulk = {description.device(unit.device).bulk for unit in description.rows.pmos}
        if len(nmos_bulk) > 1 or len(pmos_bulk) > 1:
            raise DrawError("cell %s: one bulk net a row, not %s and %s" % (description.name, nmos_bulk, pmos_bulk))
        self.nmos_rail = nmos_bulk.pop() if nmos_bulk else None
        self.pmos_rail = pmos_bulk.pop() if pmos_bulk else None

        self.starts = self._columns(description)

        # NMOS ROW
        heights = [entry["activ_local"].height() for entry in self._plan_row(description.rows.nmos)]
        nmos_activ_top = self.TIE_HEIGHT + self.NMOS_GAP + max(heights, default=0)
        nmos_units = self._row(description.rows.nmos, nmos_activ_top, side="n")
        channel_low = max([unit["activ"].top + self.PAD_FAR for unit in nmos_units], default=0)

        # TRACKS
        rows = self._track_rows(nmos_units, self._plan_row(description.rows.pmos, starts=self.starts.get("p")))
        track_y = {net: channel_low + self.TRACK_MARGIN + row * self.TRACK_PITCH for net, row in rows.items()}
        channel_high = channel_low + self.TRACK_MARGIN * 2 + (max(rows.values(), default=0)) * self.TRACK_PITCH

        # PMOS ROW
        pmos_activ = channel_high + self.PAD_FAR
        heights = [entry["activ_local"].height() for entry in self._plan_row(description.rows.pmos)]
        self.pmos_tie = pmos_activ + max(heights, default=0) + self.PMOS_GAP
        pmos_units = self._row(description.rows.pmos, pmos_activ, side="p")

        # STUBS, TRACKS, RAILS
        self._stubs(nmos_units + pmos_units, track_y)
        self._rail_strips()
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

    def _plan_resistor(self, unit, device, x):
        """A resistor is placed mirrored, so that both ends of its odd count of bends face the channel."""
        pcell = self.drawing.pcell(device.model, w="%gu" % (device.w.nm / 1000.0), l="%gu" % (device.l.nm / 1000.0),
                                   b=device.bends)
        local = pcell.bbox().transformed(pya.Trans.M0)
        origin = x + self.UNIT_SPACE - local.left
        pads = [box.transformed(pya.Trans.M0) for box in self.drawing.shapes_of(pcell, "Metal1")]
        if len(pads) != 2:
            raise DrawError("resistor %s: its PCell has %d Metal1 pads, not 2" % (device.name, len(pads)))
        return {"unit": unit, "device": device, "pcell": pcell, "x": origin, "resistor": True,
                "pads": sorted(pads, key=lambda box: box.left), "activ_local": local}, origin + local.right + self.UNIT_SPACE

    def _plan_row(self, units, shift=0, starts=None):
        """x of each unit's gate column and its strips, before anything is placed.

        starts, where given, holds the least x of each unit, so that units can be held in columns.
        """
        plan = []
        x = shift
        for index, unit in enumerate(units):
            if starts is not None:
                x = max(x, starts[index])
            device = self.cell_description.device(unit.device)
            if device.polarity == "r":
                entry, x = self._plan_resistor(unit, device, x)
                plan.append(entry)
                continue
            if device.w.nm < self.kit.narrow_finger_nm:
                # a finger narrower than a contact takes the kit's PCell, which widens its Activ
                # under each contact
                device, name, params = self._unit_params(unit)
                pcell = self.drawing.pcell(name, **params)
                activ_box = pya.Box()
                for box in self.drawing.shapes_of(pcell, "Activ"):
                    activ_box += box
                strips = [(box.left + box.right) // 2 for box in self.drawing.shapes_of(pcell, "Metal1")]
            else:
                pcell = None
                strips = self.drawing.mos_strips(device.l.nm, unit.fingers)
                activ_box = pya.Box(0, 0, strips[-1] + self.kit.rule("Cnt.c") + self.kit.rule("Cnt.a") // 2, device.w.nm)
            origin = x + self.GATE_OFFSET + 150 - activ_box.left
            plan.append({"unit": unit, "device": device, "pcell": pcell, "x": origin,
                         "gate_x": origin + activ_box.left - self.GATE_OFFSET,
                         "strips": [origin + strip for strip in strips], "activ_local": activ_box})
            x = origin + activ_box.right + self.UNIT_SPACE
        return plan

    def _row(self, units, activ_edge, side, shift=0):
        """Place a row. activ_edge is the Activ top of NMOS units and the Activ bottom of PMOS
        units: the edge toward the channel, so that every stub of a row has one length a track."""
        plan = self._plan_row(units, shift, self.starts.get(side))
        for entry in plan:
            local = entry["activ_local"]
            bottom = activ_edge - local.height() if side == "n" else activ_edge
            if entry.get("resistor"):
                y = bottom - local.bottom
                self.cell.insert(pya.CellInstArray(entry["pcell"].cell_index(), pya.Trans(pya.Trans.M0, entry["x"], y)))
                entry["activ"] = local.moved(entry["x"], y)
                entry["side"] = side
                for net, pad in zip((entry["device"].a, entry["device"].b), entry["pads"]):
                    center = pad.moved(entry["x"], y).center()
                    self.terminals.append((net, center.x, center.y, side))
                continue
            if entry["pcell"] is None:
                unit_cell, gate, pad_y = self.drawing.mos_unit(entry["device"], entry["unit"].fingers, side,
                                                               self.GATE_OFFSET, (self.BAR_LOW, self.BAR_HIGH, self.PAD_FAR))
            else:
                unit_cell, gate, pad_y = self._unit_cell(entry, side)
            self.drawing.place(self.cell, unit_cell, entry["x"], bottom)
            entry["activ"] = pya.Box(entry["x"] + local.left, bottom, entry["x"] + local.right, bottom + local.height())
            entry["side"] = side
            self.terminals.append((entry["device"].g, entry["x"] + gate[0], bottom + gate[1], side))
            self._strips(entry, bottom + pad_y)
        return plan

    def _unit_cell(self, entry, side):
        """A narrow-finger unit: the kit's PCell with its gate bar, gate contact and a Metal1 pad
        on every strip. Its origin is the unit's x at the bottom edge of its Activ."""
        pcell, local = entry["pcell"], entry["activ_local"]
        key = (pcell.cell_index(), side)
        if key not in self.drawing.units:
            cell = self.layout.create_cell("prairie_%s_%s" % (pcell.name.replace("$", "_"), side))
            self.drawing.place(cell, pcell, 0, -local.bottom)
            height = local.height()
            fingers = [box.moved(0, -local.bottom) for box in self.drawing.shapes_of(pcell, "GatPoly")]
            gate_x = local.left - self.GATE_OFFSET
            sign = 1 if side == "n" else -1
            edge = height if sign > 0 else 0
            bar = (edge + sign * self.BAR_LOW, edge + sign * self.BAR_HIGH)
            pad = (edge + sign * self.BAR_LOW, edge + sign * self.PAD_FAR)
            self.drawing.box(cell, "GatPoly", gate_x - 150, bar[0], max(box.right for box in fingers), bar[1])
            for box in fingers:
                self.drawing.box(cell, "GatPoly", box.left, edge, box.right, bar[1])
            pad = sorted(pad)
            center = (pad[0] + pad[1]) // 2
            self.drawing.place(cell, self.drawing.gate_head(pad[1] - pad[0]), gate_x, center)

            # the strip pads run past the Activ edge, so that a narrow finger's strip still keeps M1.d
            pad_y = height - 145 if side == "n" else 145
            for box in self.drawing.shapes_of(pcell, "Metal1"):
                x = (box.left + box.right) // 2
                if side == "n":
                    self.drawing.box(cell, "Metal1", x - 105, pad_y - 145, x + 105, height + 140)
                else:
                    self.drawing.box(cell, "Metal1", x - 105, -140, x + 105, pad_y + 145)
            self.drawing.units[key] = (cell, (gate_x, center), pad_y)
        return self.drawing.units[key]

    def _strips(self, entry, pad_y):
        """Sources and drains alternate along the unit, starting with the source. A strip on the
        rail of its row runs straight to it on Metal1, from the middle of the strip, since a narrow
        finger's strip stops short of the Activ edge."""
        device = entry["device"]
        activ = entry["activ"]
        rail = self.nmos_rail if entry["side"] == "n" else self.pmos_rail
        for index, x in enumerate(entry["strips"]):
            net = device.s if index % 2 == 0 else device.d
            if net != rail:
                self.terminals.append((net, x, pad_y, entry["side"]))
                continue
            middle = activ.center().y
            if entry["side"] == "n":
                self.rail_strips.append((x, self.TIE_HEIGHT // 2, middle))
            else:
                self.rail_strips.append((x, middle, self.pmos_tie + 200))

    def _rail_strips(self):
        """Equal rail strips at equal steps are one array."""
        groups = {}
        for x, low, high in self.rail_strips:
            groups.setdefault((low, high), []).append(x)
        for (low, high), xs in sorted(groups.items()):
            self.drawing.place_row(self.cell, self.drawing.bar("Metal1", 160, high - low), [x - 80 for x in xs], low)

    # COLUMNS

    @staticmethod
    def _group(name):
        """The NMOS and PMOS of one gate share a name but for their MN or MP."""
        return re.sub(r"(^|_)M[NP]", r"\1M", name, count=1)

    def _columns(self, description):
        """Least x of each unit, so that the NMOS and PMOS of one gate stand one above the other.

        Only cells in their default row order are aligned; a cell with its own rows keeps them.
        """
        default = Cell(description.name, description.pins, description.devices, kit=description.kit).rows
        if description.rows != default:
            return {}
        widths = {}
        for side, units in (("n", description.rows.nmos), ("p", description.rows.pmos)):
            plan = self._plan_row(units)
            widths[side] = [later["x"] - entry["x"] for entry, later in zip(plan, plan[1:])] + [0]
        cursor = {"n": 0, "p": 0}
        starts = {"n": [], "p": []}
        index = {"n": 0, "p": 0}
        devices = list(description.devices)
        position = 0
        while position < len(devices):
            group = self._group(devices[position].name)
            column = []
            while position < len(devices) and self._group(devices[position].name) == group:
                column.append(devices[position])
                position += 1
            sides = {"p" if device.polarity == "p" else "n" for device in column}
            if len(sides) == 2:
                cursor["n"] = cursor["p"] = max(cursor.values())
            for device in column:
                side = "p" if device.polarity == "p" else "n"
                # each device is one unit, drawn whole
                starts[side].append(cursor[side])
                cursor[side] += widths[side][index[side]]
                index[side] += 1
            if len(sides) == 2:
                cursor["n"] = cursor["p"] = max(cursor.values())
        return starts

    # TRACKS

    TRACK_GAP = 300        # between two nets' segments on one track, past Mn.b

    def _pmos_columns(self, pmos_plan):
        """(net, x) of each PMOS stub, known from the plan before the PMOS row is placed."""
        columns = []
        for entry in pmos_plan:
            device = entry["device"]
            columns.append((device.g, entry["gate_x"]))
            for index, x in enumerate(entry["strips"]):
                net = device.s if index % 2 == 0 else device.d
                if net != self.pmos_rail:
                    columns.append((net, x))
        return columns

    def _track_rows(self, nmos_units, pmos_plan):
        """Nets whose spans do not overlap share a track (left-edge assignment), which keeps the
        channel and every stub across it short."""
        xs = {}
        for net, x in [(net, x) for net, x, _, _ in self.terminals] + self._pmos_columns(pmos_plan):
            xs.setdefault(net, []).append(x)
        extents = [x for values in xs.values() for x in values]
        for entry in nmos_units + pmos_plan:
            local = entry["activ_local"]
            extents += [entry["x"] + local.left - self.GATE_OFFSET - 150, entry["x"] + local.right]
        right = max(extents) + 400
        for net in (self.nmos_rail, self.pmos_rail):
            if net is not None and net in xs:
                xs[net].append(right)
                right += 450
        spans = {}
        for net, values in xs.items():
            left, end = min(values) - 145, max(values) + 145
            if end - left < 800:
                middle = (left + end) // 2
                left, end = middle - 400, middle + 400
            spans[net] = (left, end)
        rows, ends = {}, []
        for net in sorted(spans, key=lambda name: (spans[name][0], name)):
            left, end = spans[net]
            for row, last in enumerate(ends):
                if last + self.TRACK_GAP <= left:
                    ends[row] = end
                    rows[net] = row
                    break
            else:
                rows[net] = len(ends)
                ends.append(end)
        return rows

    # WIRES

    def _stubs(self, units, track_y):
        """Stubs of one net from one row to its track are alike; those at equal steps are one array."""
        groups = {}
        for net, x, y, side in self.terminals:
            if net not in track_y:
                raise DrawError("cell %s: net %s has a stub but no track" % (self.cell_description.name, net))
            groups.setdefault((net, y, track_y[net], side), []).append(x)
        for (net, y, target, side), xs in sorted(groups.items()):
            self.drawing.place_row(self.cell, self.drawing.stub(side, target - y), xs, y)
            for x in xs:
                self._tap(net, x, y, target, side)

    def _stub(self, x, y, target, side, net):
        """NMOS side: Metal2 up to the Metal3 track. PMOS side: Metal4 down to it."""
        self.drawing.place(self.cell, self.drawing.stub(side, target - y), x, y)
        self._tap(net, x, y, target, side)

    def _tap(self, net, x, y, target, side):
        layer = "Metal2" if side == "n" else "Metal4"
        self.taps.append((net, layer, pya.Box(_snap(x - 100), _snap(min(y, target) - 145), _snap(x + 100), _snap(max(y, target) + 145))))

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
        """Substrate tie under the NMOS row, N-well tie over the PMOS row, each under its Metal1 rail.

        The ties are drawn here rather than as kit PCells, so that their contacts are one array
        instance and not a rectangle each.
        """
        y0, y1 = bottom, bottom + self.TIE_HEIGHT
        net = self.nmos_rail if side == "n" else self.pmos_rail
        x0, x1 = self.left + 200, self.right - 200
        self.drawing.box(self.cell, "Activ", x0, y0, x1, y1)
        if side == "n":
            self.drawing.box(self.cell, "pSD", x0 - 30, y0 - 30, x1 + 30, y1 + 30)
        self.drawing.contact_row(self.cell, x0, x1, (y0 + y1) // 2)
        self.drawing.box(self.cell, "Metal1", self.left, y0, self.right, y1)
        self.rail_boxes[net] = pya.Box(_snap(self.left), y0, _snap(self.right), y1)
        for column_net, x, target in self.rail_columns:
            if column_net == net:
                self._stub(x, (y0 + y1) // 2, target, "n" if side == "n" else "p", net)

    def _well(self, pmos_units, tie_bottom):
        nwell_enclosure = self.kit.rule("NW.c")
        bottom = min(unit["activ"].bottom for unit in pmos_units) - nwell_enclosure
        top = tie_bottom + self.TIE_HEIGHT + self.kit.rule("NW.e")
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
