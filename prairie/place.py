import pya

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
SUPPLIES = ("power", "ground")


class PlaceError(RuntimeError):
    pass


class PlacedCell:
    """A block drawn as its subcells, each drawn once and placed as an instance.

    Rows stack from the bottom with a routing channel below, between and above them. A net
    between subcells runs on its own Metal4 track in one channel, and every pin of the net
    reaches that track through a via stack and a Metal5 column. Metal5 is free inside every
    row cell, so columns may cross other cells.
    """

    CELL_GAP = 1000        # between neighbouring cells of a row
    TRACK_PITCH = 500      # Metal4 signal tracks
    SIGNAL_WIDTH = 200
    SUPPLY_WIDTH = 1000
    SUPPLY_CUTS = 2
    CHANNEL_MARGIN = 600   # row outline to the nearest track edge
    SPACE = 240            # between shapes of different nets on one metal: Mn.e, the wide-metal space, so that a
                           # narrow shape next to a supply or a wide pad is spaced right too (fresh review, F14)
    STEP = 50              # pin access search step along a pin
    END = 150              # metal past the last cut, past Mn.c1
    PAD_HALF = 360         # intermediate pads of a stack, as Drawing.via_stack draws them
    CUT_PITCH = 410
    SPINE_GAP = 2000       # from the rows to a supply spine's centre
    RING_CLEARANCE = 1000  # as prairie.ring draws it
    TIE_STACKS = 3         # stacks from a ring's Metal1 up to its net's strap
    TIE_PITCH = 1200

    def __init__(self, drawing, description):
        self.drawing = drawing
        self.kit = drawing.kit
        self.layout = drawing.layout
        self.cell_description = description
        self.cell = self.layout.create_cell(description.name)
        self.pins = []
        self.taps = []
        self.columns = []          # columns placed so far
        self.below = set()         # (a, b, channel): a's track must lie below b's there
        self.pads = []             # (net, instance, layer, local box) placed so far
        self.obstacles = {}        # layer: Region of every subcell's metal, placed

    # PLACEMENT

    def draw(self):
        description = self.cell_description
        instances = {instance.name: instance for instance in description.instances}
        drawn = {name: self.drawing.draw(instance.cell) for name, instance in instances.items()}

        # rows left to right, bottom aligned
        self.rows = []
        for row in description.floorplan:
            x, entries = 0, []
            for name in row:
                box = drawn[name].outline
                if box.left != 0 or box.bottom != 0:
                    raise PlaceError("subcell %s is not drawn from the origin" % name)
                entries.append({"name": name, "x": x, "width": box.width(), "height": box.height()})
                x += box.width() + self.CELL_GAP
            self.rows.append(entries)
        row_of = {entry["name"]: index for index, row in enumerate(self.rows) for entry in row}
        x_of = {entry["name"]: entry["x"] for row in self.rows for entry in row}

        # nets and their pins
        directions = {pin.name: pin.direction for pin in description.pins}
        nets = {}
        for name, instance in instances.items():
            pin_nets = {pin.name: net for pin, net in zip(instance.cell.pins, instance.nets)}
            for pin_name, layer, box in drawn[name].pins:
                net = pin_nets[pin_name]
                nets.setdefault(net, []).append({"instance": name, "name": pin_name, "row": row_of[name], "layer": layer,
                                                 "box": box, "x0": x_of[name]})
        for pin in description.pins:
            if pin.name not in nets:
                raise PlaceError("cell %s: port %s reaches no subcell pin" % (description.name, pin.name))
        self.supply = {net for net, direction in directions.items() if direction in SUPPLIES}

        self._obstacles_local(drawn)
        width = max(entry["x"] + entry["width"] for row in self.rows for entry in row)
        self.spine_x = {net: (-self.SPINE_GAP if directions[net] == "ground" else width + self.SPINE_GAP)
                        for net in self.supply}
        plan = {}
        for net in sorted(nets, key=lambda name: (name not in self.supply, name)):
            if len(nets[net]) == 1 and net not in directions:
                continue        # a subcell's node that nothing else reaches takes no wire
            plan.update(self._plan_net(net, nets[net], drawn, directions.get(net)))

        # channels and rows in y
        tracks = self._tracks(plan)
        self._heights(tracks)

        # draw
        for row_index, row in enumerate(self.rows):
            for entry in row:
                self.drawing.place(self.cell, drawn[entry["name"]].cell, entry["x"], self.row_y[row_index])
        self._bridges(nets)
        for key, entry in plan.items():
            self._route(key, entry)
        self._spines(plan)
        self._rings()
        self._pins(plan)
        self.plan = plan
        return self.cell

    # OBSTACLES

    def _obstacles_local(self, drawn):
        """Metal of each subcell in its own coordinates, for the pin access search."""
        self.local = {}
        for name, generator in drawn.items():
            key = generator.cell.cell_index()
            if key in self.local:
                continue
            self.local[key] = {layer: pya.Region(generator.cell.begin_shapes_rec(self.drawing.layer(layer))).merged()
                               for layer in METALS}

    def _stack_shapes(self, lower, x, y, cuts):
        """Pads that a stack from lower to Metal5 puts on the metals between, and its top cut."""
        half = (cuts - 1) * self.CUT_PITCH // 2 + 100
        levels = METALS[METALS.index(lower) + 1:METALS.index("Metal5")]
        return [(layer, pya.Box(x - half, y - self.PAD_HALF, x + half, y + self.PAD_HALF)) for layer in levels]

    def _free(self, region, box):
        return region.interacting(pya.Region(box.enlarged(self.SPACE, self.SPACE))).is_empty()

    # NETS

    def _plan_net(self, net, pins, drawn, direction):
        """Channel tracks of the net, each with one access column for each pin that it serves.

        A signal net takes the one channel that needs the least climbing. A supply net takes a
        track in the channel below each row for ground and above it for power, so that its
        columns stay outside the rows, and a spine at the block's edge joins the tracks.
        """
        if net not in self.supply:
            rows = [pin["row"] for pin in pins]
            channel = min(range(len(self.rows) + 1),
                          key=lambda index: (sum(abs(2 * index - (2 * row + 1)) for row in rows), index))
            accesses = [self._required(net, pin, channel, drawn, self.SIGNAL_WIDTH, 1) for pin in pins]
            return {(net, channel): self._entry(accesses, self.SIGNAL_WIDTH, 1)}

        # Metal1 rails at one height of a row are bridged, so one column serves them, on the
        # widest cell; a rail takes the channel on its own side of the row
        groups = {}
        for pin in sorted(pins, key=lambda item: -item["box"].width()):
            key = ("rails", pin["row"], pin["box"].bottom) if pin["layer"] == "Metal1" else ("pin", pin["instance"], pin["name"])
            groups.setdefault(key, []).append(pin)
        entries = {}
        for group in groups.values():
            # a rail goes to the channel on its own side; a placed subcell's spine as power or ground
            upper = direction == "power"
            if group[0]["layer"] == "Metal1":
                height = drawn[group[0]["instance"]].cell_height
                middle = group[0]["box"].center().y * 2
                upper = middle > height or (middle == height and direction == "power")
            channel = group[0]["row"] + (1 if upper else 0)
            for pin in group:
                access = (self._access(net, pin, channel, drawn, self.SUPPLY_WIDTH, self.SUPPLY_CUTS)
                          or self._access(net, pin, channel, drawn, self.SIGNAL_WIDTH, 1))
                if access:
                    entries.setdefault(channel, []).append(access)
                    break
            else:
                raise PlaceError("net %s: no free column on %s of %s" % (net, group[0]["layer"], group[0]["instance"]))
        return {(net, channel): self._entry(accesses, self.SUPPLY_WIDTH, self.SUPPLY_CUTS, self.spine_x[net])
                for channel, accesses in entries.items()}

    def _required(self, net, pin, channel, drawn, width, cuts):
        access = self._access(net, pin, channel, drawn, width, cuts)
        if access is None:
            raise PlaceError("net %s: no free column on %s of %s" % (net, pin["layer"], pin["instance"]))
        return access

    @staticmethod
    def _entry(accesses, width, cuts, spine=None):
        xs = [access["x"] for access in accesses] + ([spine] if spine is not None else [])
        return {"accesses": accesses, "width": width, "cuts": cuts, "span": (min(xs), max(xs)), "spine": spine}

    def _access(self, net, pin, channel, drawn, width, cuts):
        """A column for one pin: a stack on the pin itself, or past its end on a short extension
        of the pin's own metal where the stack's pads would hit the subcell's wiring."""
        generator = drawn[pin["instance"]]
        local = self.local[generator.cell.cell_index()]
        box, layer = pin["box"], pin["layer"]
        cell_width = generator.outline.width()
        y = box.center().y

        # a spine of a placed subcell continues as the column from its end nearest the channel
        if layer == "Metal5":
            if box.width() < width:
                return None
            y = box.top - width // 2 if channel > pin["row"] else box.bottom + width // 2
            return self._column(net, pin, channel, drawn, box.center().x, y, width, cuts, [], None, layer)

        reach = (cuts - 1) * self.CUT_PITCH // 2 + width // 2 + self.END
        inside = list(range(box.left + reach, box.right - reach + 1, self.STEP))
        inside.sort(key=lambda x: abs(x - box.center().x))
        outside = []
        if layer != "Metal1":
            outside = sorted(range(self.STEP * (-self.CELL_GAP // 2 // self.STEP), cell_width + self.CELL_GAP // 2 + 1, self.STEP),
                             key=lambda x: min(abs(x - box.left), abs(x - box.right)))
            outside = [x for x in outside if not box.left + reach <= x <= box.right - reach]
            outside = [x for x in outside if 0 < x < cell_width or x in (-self.CELL_GAP // 2, cell_width + self.CELL_GAP // 2)]
        # the net's own Metal4 stubs take a via straight up; its Metal2 stubs take a stack where
        # the metals above them are free
        for tap_net, tap_layer, tap in generator.taps:
            if tap_net != pin["name"] or tap_layer not in ("Metal2", "Metal4") or min(tap.width(), tap.height()) < width:
                continue
            # along an upright tap the column keeps its x; along a level one each x is a new column
            upright = tap.height() >= tap.width()
            if max(tap.width(), tap.height()) < 500:
                places, upright = [(tap.center().x, tap.center().y)], False
            elif upright:
                places = [(tap.center().x, y_tap) for y_tap in range(tap.bottom + 250, tap.top - 250 + 1, self.STEP)]
            else:
                places = [(x_tap, tap.center().y) for x_tap in range(tap.left + 250, tap.right - 250 + 1, self.STEP)]
            for x, y_tap in places:
                pads = self._stack_shapes(tap_layer, x, y_tap, cuts)
                if not all(self._free(local[level], pad) for level, pad in pads):
                    continue
                if self._pads_clash(net, pin["instance"], pads):
                    continue
                access = self._column(net, pin, channel, drawn, x, y_tap, width, cuts, pads, None, tap_layer)
                if access:
                    return access
                if upright:
                    break
        own = pya.Region(box)
        for x in inside + outside:
            extension = None
            if not box.left + reach <= x <= box.right - reach:
                left, right = min(box.left, x - reach), max(box.right, x + reach)
                extension = pya.Box(left, box.bottom, right, box.top)
                if not self._free(local[layer] - own, extension):
                    continue
            pads = self._stack_shapes(layer, x, y, cuts)
            if not all(self._free(local[level], pad) for level, pad in pads):
                continue
            if self._pads_clash(net, pin["instance"], pads):
                continue
            if extension is not None and self._pads_clash(None, pin["instance"], [(layer, extension)]):
                continue
            access = self._column(net, pin, channel, drawn, x, y, width, cuts, pads, extension, layer)
            if access:
                return access
        return self._jog(net, pin, channel, drawn, generator, local, width, cuts)

    JOG = 4000             # longest Metal3 jog from a row cell's pin to its column

    def _jog(self, net, pin, channel, drawn, generator, local, width, cuts):
        """A column beside a Metal2 pin of a row cell, reached along Metal3, which row cells
        leave free, where no column fits over the pin itself."""
        if pin["layer"] != "Metal2" or cuts != 1:
            return None
        cell_width = generator.outline.width()
        places = [(tap.center().x, tap.center().y) for tap_net, tap_layer, tap in generator.taps
                  if tap_net == pin["name"] and tap_layer == "Metal2"] or [(pin["box"].center().x, pin["box"].center().y)]
        offsets = sorted(range(-self.JOG, self.JOG + 1, self.STEP), key=abs)
        for x_pin, y in places:
            for offset in offsets:
                x = x_pin + offset
                if offset == 0 or not 300 <= x <= cell_width - 300:
                    continue
                jog = pya.Box(min(x_pin, x) - 145, y - 100, max(x_pin, x) + 145, y + 100)
                if jog.width() < 720:      # Metal3 area
                    jog = jog.enlarged((720 - jog.width() + 1) // 2, 0)
                pads = [("Metal3", jog)] + self._stack_shapes("Metal3", x, y, cuts)
                if not all(self._free(local[level], pad) for level, pad in pads):
                    continue
                if self._pads_clash(net, pin["instance"], pads):
                    continue
                access = self._column(net, pin, channel, drawn, x, y, width, cuts, pads, None, "Metal3")
                if access:
                    access["jog"] = (pin["x0"] + x_pin, jog)
                    return access
        return None

    def _pads_clash(self, net, instance, pads):
        """True when one of pads, (layer, box) in the instance's own coordinates, comes within
        SPACE of a pad already placed on that instance for another net; with net None, for any net."""
        return any(other_net != net and other_instance == instance and other_layer == layer
                   and pad.enlarged(self.SPACE, self.SPACE).overlaps(other_pad)
                   for other_net, other_instance, other_layer, other_pad in self.pads for layer, pad in pads)

    def _column(self, net, pin, channel, drawn, x, y, width, cuts, pads, extension, layer):
        span = self._column_span(pin["row"], channel)
        column = {"net": net, "x": pin["x0"] + x, "span": span, "width": width, "channel": channel,
                  "from_below": pin["row"] < channel, "segments": self._segments(pin["row"], y, channel),
                  "instance": pin["instance"], "pin_box": pin["box"]}
        order = self._column_clash(column, drawn)
        if order is None:
            return None
        self.columns.append(column)
        self.below |= order
        self.pads += [(net, pin["instance"], level, pad) for level, pad in pads]
        if extension is not None:
            self.pads.append((net, pin["instance"], layer, extension))
        return {"pin": pin, "x": pin["x0"] + x, "local_y": y, "span": span, "width": width, "cuts": cuts,
                "extension": extension, "layer": layer}

    @staticmethod
    def _column_span(row, channel):
        """Rows and channels a column passes, as ordinals: channel c is 2c, row r is 2r + 1."""
        return (min(2 * row + 1, 2 * channel), max(2 * row + 1, 2 * channel))

    def _segments(self, row, y, channel):
        """The part of each row that a column covers, in the row's own y; a channel is whole."""
        height = max(entry["height"] for entry in self.rows[row])
        margin = self.PAD_HALF + self.SPACE
        low, high = self._column_span(row, channel)
        segments = {}
        for ordinal in range(low, high + 1):
            if ordinal % 2 == 0:
                segments[ordinal] = None
            elif ordinal == 2 * row + 1:
                segments[ordinal] = (y - margin, height + margin) if channel > row else (-margin, y + margin)
            else:
                segments[ordinal] = (-margin, max(entry["height"] for entry in self.rows[ordinal // 2]) + margin)
        return segments

    def _column_clash(self, column, drawn):
        """None where the column hits another net's column or a subcell's Metal5, else the track
        orders that it needs. Two columns that meet one channel from opposite sides may share an x
        when the track of the one from below lies below the other's."""
        net, x, span, width = column["net"], column["x"], column["span"], column["width"]
        order = set()
        for other in self.columns:
            if other["net"] == net and other["x"] == x:
                continue
            if abs(other["x"] - x) >= (width + other["width"]) // 2 + self.SPACE:
                continue
            for ordinal, segment in column["segments"].items():
                if ordinal not in other["segments"]:
                    continue
                other_segment = other["segments"][ordinal]
                if segment is not None:
                    if segment[0] < other_segment[1] and other_segment[0] < segment[1]:
                        return None
                    continue
                ends_here = ordinal == 2 * column["channel"] and ordinal == 2 * other["channel"]
                if ends_here and column["from_below"] != other["from_below"] and other["net"] != net:
                    pair = (net, other["net"]) if column["from_below"] else (other["net"], net)
                    if (pair[1], pair[0], column["channel"]) in self.below | order:
                        return None
                    order.add(pair + (column["channel"],))
                    continue
                return None
        # Metal5 of the subcells in the rows that the column crosses
        for row_index in range(len(self.rows)):
            segment = column["segments"].get(2 * row_index + 1)
            if segment is None:
                continue
            for entry in self.rows[row_index]:
                if not entry["x"] - width <= x <= entry["x"] + entry["width"] + width:
                    continue
                local = self.local[drawn[entry["name"]].cell.cell_index()]["Metal5"]
                if entry["name"] == column["instance"]:
                    local = local - pya.Region(column["pin_box"])
                strip = pya.Box(x - entry["x"] - width // 2, segment[0], x - entry["x"] + width // 2, segment[1])
                if not self._free(local, strip):
                    return None
        return order

    # CHANNELS

    def _tracks(self, plan):
        """Tracks of each channel from the bottom up. A supply gets a wide track of its own;
        signal nets share a track where their spans leave room (left edge first), and a net goes
        in only after every net that must lie below it."""
        tracks = {}
        for channel in range(len(self.rows) + 1):
            members = [key for key in plan if key[1] == channel]
            for key in members:
                left, right = plan[key]["span"]
                left, right = left - plan[key]["width"] // 2 - self.END, right + plan[key]["width"] // 2 + self.END
                if right - left < 800:
                    middle = (left + right) // 2
                    left, right = middle - 400, middle + 400
                plan[key]["track_x"] = (left, right)
            # A column from below and one from above that share an x end a pad's reach past their
            # tracks, so their tracks need one free track between them to keep Metal5 spaced.
            rows, remaining, placed = [], set(members), {}
            while remaining:
                blocked = {key for key in remaining
                           if any((other[0], key[0], channel) in self.below for other in remaining)}
                if len(blocked) == len(remaining):
                    raise PlaceError("channel %d: the columns of %s need their tracks in a circle"
                                     % (channel, ", ".join(sorted(key[0] for key in remaining))))
                ready = sorted(key for key in remaining - blocked
                               if not any((other[0], key[0], channel) in self.below and placed[other] == len(rows) - 1
                                          for other in placed))
                if not ready:
                    rows.append([])
                    continue
                supplies = [key for key in ready if key[0] in self.supply]
                if supplies:
                    placed[supplies[0]] = len(rows)
                    rows.append([supplies[0]])
                    remaining.remove(supplies[0])
                    continue
                track, end = [], None
                for key in sorted(ready, key=lambda item: (plan[item]["track_x"][0], item)):
                    if end is None or end + self.SPACE + 100 <= plan[key]["track_x"][0]:
                        track.append(key)
                        end = plan[key]["track_x"][1]
                placed.update((key, len(rows)) for key in track)
                rows.append(track)
                remaining -= set(track)
            tracks[channel] = rows
        return tracks

    def _heights(self, tracks):
        """y of every row and channel track, from the bottom."""
        gap = self.TRACK_PITCH - self.SIGNAL_WIDTH
        self.track_y = {}
        self.row_y = []
        y = 0
        for channel in range(len(self.rows) + 1):
            edge = y + self.CHANNEL_MARGIN
            for members in tracks[channel]:
                width = self.SUPPLY_WIDTH if members and members[0][0] in self.supply else self.SIGNAL_WIDTH
                for key in members:
                    self.track_y[key] = edge + width // 2
                edge += width + gap
            y = edge - (gap if tracks[channel] else 0) + self.CHANNEL_MARGIN
            if channel < len(self.rows):
                self.row_y.append(y)
                y += max(entry["height"] for entry in self.rows[channel])

    # WIRES

    def _bridges(self, nets):
        """Metal1 across the gap between neighbouring cells of a row, for each supply rail that
        both of them have, so that the row's rails form one net."""
        for net in sorted(self.supply):
            rails = {}
            for pin in nets.get(net, ()):
                if pin["layer"] == "Metal1":
                    rails.setdefault(pin["instance"], []).append(pin["box"].moved(pin["x0"], self.row_y[pin["row"]]))
            for row in self.rows:
                for left, right in zip(row, row[1:]):
                    for a in rails.get(left["name"], ()):
                        for b in rails.get(right["name"], ()):
                            if a.bottom < b.top and b.bottom < a.top:
                                self.drawing.box(self.cell, "Metal1", a.right - 50, min(a.bottom, b.bottom),
                                                 b.left + 50, max(a.top, b.top))


    def _route(self, key, entry):
        track = self.track_y[key]
        left, right = entry["track_x"]
        entry["track_box"] = box = pya.Box(left, track - entry["width"] // 2, right, track + entry["width"] // 2)
        self.drawing.box(self.cell, "Metal4", box.left, box.bottom, box.right, box.top)
        for access in entry["accesses"]:
            pin, x, width, cuts = access["pin"], access["x"], access["width"], access["cuts"]
            y = self.row_y[pin["row"]] + access["local_y"]
            if access["extension"] is not None:
                extension = access["extension"].moved(pin["x0"], self.row_y[pin["row"]])
                self.drawing.box(self.cell, pin["layer"], extension.left, extension.bottom, extension.right, extension.top)
            if access.get("jog"):
                x_pin, jog = access["jog"]
                jog = jog.moved(pin["x0"], self.row_y[pin["row"]])
                self.drawing.cut_row(self.cell, "Via2", x_pin, y, 1)
                self.drawing.box(self.cell, "Metal3", jog.left, jog.bottom, jog.right, jog.top)
            if access["layer"] == "Metal4":
                self.drawing.cut_row(self.cell, "Via4", x, y, cuts)
            elif access["layer"] != "Metal5":
                self.drawing.via_stack(self.cell, x, y, access["layer"], "Metal5", count=cuts)
            self.drawing.cut_row(self.cell, "Via4", x, track, cuts)
            low, high = min(y, track), max(y, track)
            half = max(width // 2, (cuts - 1) * self.CUT_PITCH // 2 + 100)
            self.drawing.box(self.cell, "Metal5", x - half, low - self.END - 100, x + half, high + self.END + 100)

    def _spines(self, plan):
        self.spines = {}
        for net in sorted(self.supply):
            tracks = [entry["track_box"] for key, entry in plan.items() if key[0] == net]
            if not tracks:
                raise PlaceError("supply %s reaches no channel" % net)
            x, half = self.spine_x[net], self.SUPPLY_WIDTH // 2
            box = pya.Box(x - half, min(track.bottom for track in tracks) - self.END,
                          x + half, max(track.top for track in tracks) + self.END)
            if self.drawing.strap(self.cell, "Metal5", box, [("Metal4", track) for track in tracks]) != len(tracks):
                raise PlaceError("the %s spine misses one of its tracks" % net)
            self.spines[net] = box

    # PINS AND OUTLINE

    def _rings(self):
        """Each declared ring around everything drawn so far, tied to its net's spine by a Metal5
        strap and stacks down to the ring's Metal1 on the spine's side. The ring carries the
        net's pin."""
        from .ring import draw_ring
        self.ring_pins = {}
        for ring in self.cell_description.rings:
            inner = self.cell.bbox()
            outer = draw_ring(self.drawing, self.cell, inner, ring)
            spine = self.spines[ring.net]
            width = ring.width.nm
            left_side = spine.center().x < inner.center().x
            hole_edge = inner.left - self.RING_CLEARANCE if left_side else inner.right + self.RING_CLEARANCE
            side = (pya.Box(hole_edge - width, inner.bottom - self.RING_CLEARANCE - width, hole_edge,
                            inner.top + self.RING_CLEARANCE + width) if left_side else
                    pya.Box(hole_edge, inner.bottom - self.RING_CLEARANCE - width, hole_edge + width,
                            inner.top + self.RING_CLEARANCE + width))
            x = side.center().x
            low = spine.bottom + self.SUPPLY_WIDTH
            ys = [low + index * self.TIE_PITCH for index in range(self.TIE_STACKS)]
            for y in ys:
                self.drawing.via_stack(self.cell, x, y, "Metal1", "Metal5")
            strap = (min(x, spine.center().x) - 100, ys[0] - self.END - 100, max(x, spine.center().x) + 100, ys[-1] + self.END + 100)
            self.drawing.box(self.cell, "Metal5", *strap)
            self.ring_pins[ring.net] = side

    def _pins(self, plan):
        for pin in self.cell_description.pins:
            if pin.name in self.ring_pins:
                layer, box = "Metal1", self.ring_pins[pin.name]
            elif pin.name in self.supply:
                layer, box = "Metal5", self.spines[pin.name]
            else:
                layer, box = "Metal4", next(entry["track_box"] for key, entry in plan.items() if key[0] == pin.name)
            self.drawing.pin(self.cell, pin.name, layer, box)
            self.pins.append((pin.name, layer, box))
        box = self.cell.bbox()
        self.drawing.box(self.cell, "prBoundary", box.left, box.bottom, box.right, box.top)
