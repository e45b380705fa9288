import pya

from .rowcell import ROW, SLOT, TIER, Grid, Router, _gap

SUPPLIES = ("power", "ground")
HALF = 145                 # a block node: a 290 nm square on Metal3 or Metal4, a via's landing
QUIET = "(quiet)"          # owner of the nodes over a quiet net


class PlaceError(RuntimeError):
    pass


# ROUTING OVER THE ROWS

class BlockGrid(Grid):
    """Metal3 (layer 0) and Metal4 (layer 1) nodes over a block's rows, on the row cells' own
    grid, so that a Via2 lands on a Metal2 node of a cell."""

    def __init__(self, columns, rows, space):
        super().__init__(columns, rows, ())
        self.space = space
        self.m2_rows = [True] * rows
        self.no_via = set()        # nodes too near a supply stack's cuts for a Via3

    @staticmethod
    def x(i):
        return i * SLOT

    @staticmethod
    def y(j):
        return ROW // 2 + j * ROW

    def reach(self, layer, box):
        reach = HALF + self.space
        first = max(0, (box[0] - reach) // SLOT)
        last = min(self.slots - 1, (box[2] + reach) // SLOT + 1)
        low = max(0, (box[1] - reach - ROW // 2) // ROW)
        high = min(self.rows - 1, (box[3] + reach - ROW // 2) // ROW + 1)
        found = []
        for i in range(first, last + 1):
            for j in range(low, high + 1):
                gap_x, gap_y = _gap(box, self.x(i), self.y(j), HALF, HALF)
                if gap_x < self.space and gap_y < self.space:
                    found.append((i, j))
        return found

    def node_box(self, layer, i, j):
        return (self.x(i) - HALF, self.y(j) - HALF, self.x(i) + HALF, self.y(j) + HALF)

    def quiet_nodes(self, box):
        """Nodes on both layers whose squares overlap box."""
        found = []
        for i in range(max(0, (box.left - HALF) // SLOT), min(self.slots - 1, (box.right + HALF) // SLOT + 1) + 1):
            for j in range(max(0, (box.bottom - HALF - ROW // 2) // ROW),
                           min(self.rows - 1, (box.top + HALF - ROW // 2) // ROW + 1) + 1):
                if abs(self.x(i) - box.center().x) * 2 < box.width() + 2 * HALF and \
                        abs(self.y(j) - box.center().y) * 2 < box.height() + 2 * HALF:
                    found += [(0, i, j), (1, i, j)]
        return found


class BlockRouter(Router):
    """The leaf generator's negotiated router on Metal3, which runs along the rows, and Metal4,
    which runs across them, searched towards the targets' box."""

    ACROSS = 30            # a step against a layer's direction
    QUIET_TOLL = 200       # a node over a quiet net, which a wire crosses only where it must

    def _neighbours(self, net, node, reserved):
        layer, i, j = node
        grid = self.grid
        for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            if grid.legal(layer, i + di, j + dj, net):
                other = (layer, i + di, j + dj)
                along = (dj == 0) == (layer == 0)
                yield other, (10 if along else self.ACROSS) + self._toll(net, other, reserved)
        if grid.legal(1 - layer, i, j, net) and (i, j) not in grid.no_via:
            other = (1 - layer, i, j)
            yield other, 40 + self._toll(net, other, reserved) + int(40 * self.pressure * grid.via_crowd(i, j, net))

    def _toll(self, net, node, reserved):
        grid = self.grid
        layer, i, j = node
        toll = 20 * grid.history[layer][i][j] + int(40 * self.pressure * grid.crowd(layer, i, j, net))
        return toll + (self.QUIET_TOLL if node in reserved else 0)

    @staticmethod
    def _estimate(targets):
        """Steps along the layers' directions to the targets' box, each at the least step cost."""
        columns = [node[1] for node in targets]
        rows = [node[2] for node in targets]
        left, right, low, high = min(columns), max(columns), min(rows), max(rows)
        return lambda node: 10 * (max(left - node[1], 0, node[1] - right) + max(low - node[2], 0, node[2] - high))


# PLACEMENT

class PlacedCell:
    """A block of row cells in rows of one width. Odd rows are mirrored, so neighbouring rows
    share a rail line; nets between cells run over the rows on Metal3 and Metal4, and the
    supplies reach the rails from Metal5 straps over each rail line."""

    SPACE = 210            # Mn.b between block wires of different nets
    STRAP = 1000           # Metal5 strap over a rail line, and each spine
    SPINE_INSET = 500      # block edge to a spine
    STRAP_END = 600        # a strap's end to the other supply's spine
    STACK_PITCH = 5000     # stacks along a rail, about
    STACK_PAD = 360        # half the pads of a stack, along y
    STACK_MARGIN = 300     # a stack's pads kept inside its strap
    NWELL_SPACE = 620      # NW.b: gaps in a row under this get their N-well filled
    PSD_SPACE = 310        # pSD.b
    RING_CLEARANCE = 1000  # as prairie.ring draws it
    TIE_STACKS = 3         # stacks from a ring's Metal1 up to its net's spine
    TIE_ROWS = 2           # cuts of each, one above the other
    TIE_PITCH = 1600

    def __init__(self, drawing, description):
        self.drawing = drawing
        self.kit = drawing.kit
        self.layout = drawing.layout
        self.cell_description = description
        self.cell = self.layout.create_cell(description.name)
        self.pins = []
        self.taps = []
        self.outline = None

    def draw(self):
        description = self.cell_description
        self.directions = {pin.name: pin.direction for pin in description.pins}
        self.supply = {net for net, direction in self.directions.items() if direction in SUPPLIES}
        self._leaves()
        self._place()
        self._fill()
        self._ties()
        self._supplies()
        self._route()
        self._draw_routes()
        self._rings()
        self._pins()
        box = self.cell.bbox()
        self.drawing.box(self.cell, "prBoundary", box.left, box.bottom, box.right, box.top)
        return self.cell

    # LEAVES

    def _leaves(self):
        """Each placed entry's row cell and the block nets of its pins. PATH/ST names ST inside
        the placed instance PATH, whose own nets become PATH/NET."""
        instances = {instance.name: instance for instance in self.cell_description.instances}
        self.leaves = {}
        for row in self.cell_description.floorplan:
            for name in row:
                outer, _, inner = name.partition("/")
                instance = instances[outer]
                binding = {pin.name: net for pin, net in zip(instance.cell.pins, instance.nets)}
                cell = instance.cell
                if inner:
                    sub = next(item for item in cell.instances if item.name == inner)
                    binding = {pin.name: binding.get(net, "%s/%s" % (outer, net)) for pin, net in zip(sub.cell.pins, sub.nets)}
                    cell = sub.cell
                if cell.floorplan is not None:
                    raise PlaceError("cell %s: %s is a placed block; place its subcells as %s/NAME"
                                     % (self.cell_description.name, name, name))
                self.leaves[name] = (cell, binding)

    def _place(self):
        """x of every cell: each row left to right, a cell of several tiers as far right as its
        furthest left neighbour in any of its rows."""
        floorplan = self.cell_description.floorplan
        self.generators = {name: self.drawing.draw(cell) for name, (cell, binding) in self.leaves.items()}
        first_row, tiers = {}, {}
        for index, row in enumerate(floorplan):
            for name in row:
                first_row.setdefault(name, index)
                tiers[name] = tiers.get(name, 0) + 1
        for name, generator in self.generators.items():
            outline = generator.outline
            if outline.left != 0 or outline.bottom != 0 or outline.height() != TIER * tiers[name]:
                raise PlaceError("cell %s: %s is %d nm tall and named in %d rows of %d nm"
                                 % (self.cell_description.name, name, outline.height(), tiers[name], TIER))
            if outline.width() % SLOT:
                raise PlaceError("cell %s: %s is %d nm wide, not a whole number of %d nm slots"
                                 % (self.cell_description.name, name, outline.width(), SLOT))
            if tiers[name] % 2 == 0 and first_row[name] % 2:
                raise PlaceError("cell %s: %s has %d tiers and must start on an upright (even) row, not row %d"
                                 % (self.cell_description.name, name, tiers[name], first_row[name]))
        x = {name: 0 for name in self.generators}
        for _ in range(len(x) + 1):
            moved = False
            for row in floorplan:
                for left, right in zip(row, row[1:]):
                    end = x[left] + self.generators[left].outline.width()
                    if x[right] < end:
                        x[right], moved = end, True
            if not moved:
                break
        self.rows = len(floorplan)
        self.width = max(x[name] + self.generators[name].outline.width() for name in x)
        self.height = self.rows * TIER
        self.placed = []
        for name, generator in self.generators.items():
            self.placed.append({"name": name, "generator": generator, "row": first_row[name],
                                "tiers": tiers[name], "x": x[name], "binding": self.leaves[name][1]})
        self._orient()
        for entry in self.placed:
            self.cell.insert(pya.CellInstArray(entry["generator"].cell.cell_index(), entry["trans"]))

    @staticmethod
    def _trans(entry, turned):
        """A cell that starts on an odd row is mirrored about its middle line, so that its bottom
        edge carries vdd; a turned cell is mirrored left to right as well."""
        width = entry["generator"].outline.width()
        row, top = entry["row"], (entry["row"] + entry["tiers"]) * TIER
        if row % 2:
            return (pya.Trans(pya.Trans.R180, pya.Vector(entry["x"] + width, top)) if turned
                    else pya.Trans(pya.Trans.M0, pya.Vector(entry["x"], top)))
        return (pya.Trans(pya.Trans.M90, pya.Vector(entry["x"] + width, row * TIER)) if turned
                else pya.Trans(pya.Vector(entry["x"], row * TIER)))

    def _orient(self):
        """Each cell turned left to right where that shortens the half perimeter of the nets
        between cells, one cell at a time, until no turn helps."""
        centres = {}
        for entry in self.placed:
            found = {}
            for name, layer, box in entry["generator"].taps:
                if layer == "Metal2" and name in entry["binding"] and entry["binding"][name] not in self.supply:
                    found.setdefault(name, []).append(box.center())
            centres[entry["name"]] = {name: pya.Point(sum(p.x for p in points) // len(points),
                                                      sum(p.y for p in points) // len(points))
                                      for name, points in found.items()}

        def length(turns):
            spans = {}
            for entry in self.placed:
                trans = self._trans(entry, turns[entry["name"]])
                for name, centre in centres[entry["name"]].items():
                    spans.setdefault(entry["binding"][name], []).append(trans * centre)
            return sum(max(p.x for p in points) - min(p.x for p in points) + max(p.y for p in points)
                       - min(p.y for p in points) for points in spans.values() if len(points) > 1)

        turns = {entry["name"]: False for entry in self.placed}
        best = length(turns)
        for _ in range(4):
            changed = False
            for entry in self.placed:
                turns[entry["name"]] = not turns[entry["name"]]
                trial = length(turns)
                if trial < best:
                    best, changed = trial, True
                else:
                    turns[entry["name"]] = not turns[entry["name"]]
            if not changed:
                break
        for entry in self.placed:
            entry["turned"] = turns[entry["name"]]
            entry["trans"] = self._trans(entry, turns[entry["name"]])

    def _region(self, layer, names=None):
        region = pya.Region()
        for entry in self.placed:
            if names is None or entry["name"] in names:
                shapes = pya.Region(entry["generator"].cell.begin_shapes_rec(self.drawing.layer(layer)))
                region += shapes.transformed(entry["trans"])
        return region.merged()

    def _fill(self):
        """Across a narrow gap between two cells of a row: the N-well and pSD where both sides
        have them, so that no space under the rule is left, and the rails always."""
        for row in range(self.rows):
            cells = sorted((entry for entry in self.placed if entry["row"] <= row < entry["row"] + entry["tiers"]),
                           key=lambda entry: entry["x"])
            bottom = row * TIER
            for left, right in zip(cells, cells[1:]):
                start = left["x"] + left["generator"].outline.width()
                end = right["x"]
                if end <= start:
                    continue
                for layer, space in (("NWell", self.NWELL_SPACE), ("pSD", self.PSD_SPACE), ("Metal1", None)):
                    if space is not None and end - start >= space:
                        continue
                    sides = []
                    for entry, edge in ((left, start), (right, end)):
                        region = self._region(layer, {entry["name"]})
                        touch = region & pya.Region(pya.Box(edge - 5, bottom, edge + 5, bottom + TIER))
                        sides.append(touch)
                    for box in sides[0].each():
                        box = box.bbox()
                        for other in sides[1].each():
                            other = other.bbox()
                            low, high = max(box.bottom, other.bottom), min(box.top, other.top)
                            if layer == "Metal1" and high - low < 300:
                                continue
                            if high > low:
                                self.drawing.box(self.cell, layer, start - 5, max(low, bottom - 300),
                                                 end + 5, min(high, bottom + TIER + 300))

    def _ties(self):
        """Neighbouring rows draw their ties 60 nm either side of the rail line they share; the
        gap is filled where both have a tie, so that Act.b holds."""
        activ = self._region("Activ")
        for line in range(1, self.rows):
            y = line * TIER
            lower = activ & pya.Region(pya.Box(-1, y - 330, self.width + 1, y - 30))
            upper = activ & pya.Region(pya.Box(-1, y + 30, self.width + 1, y + 330))
            gap = pya.Region(pya.Box(-1, y - 30, self.width + 1, y + 30))
            fill = (lower.sized(0, 60, 2) & upper.sized(0, 60, 2) & gap).merged()
            self.cell.shapes(self.drawing.layer("Activ")).insert(fill)

    # SUPPLIES

    def _supplies(self):
        """A Metal5 strap over each rail line, a stack down to the rail about every STACK_PITCH
        where the cells' Metal2 leaves room, and a spine joining the straps of each supply: vss
        over the left end of the rows, vdd over the right, so the two combs interleave."""
        rails = {}
        for entry in self.placed:
            for name, layer, box in entry["generator"].pins:
                net = entry["binding"].get(name)
                if layer == "Metal1" and net in self.supply:
                    rails.setdefault(net, pya.Region()).insert(entry["trans"] * box)
        nets = {self.directions[net]: net for net in self.supply}
        if set(nets) != set(SUPPLIES):
            raise PlaceError("cell %s needs one power and one ground pin" % self.cell_description.name)
        metal2 = self._region("Metal2")
        left = pya.Box(self.SPINE_INSET, 0, self.SPINE_INSET + self.STRAP, self.height)
        right = pya.Box(self.width - self.SPINE_INSET - self.STRAP, 0, self.width - self.SPINE_INSET, self.height)
        spans = {nets["ground"]: (left.left, right.left - self.STRAP_END),
                 nets["power"]: (left.right + self.STRAP_END, right.right)}
        if any(high - low < 2 * self.STACK_MARGIN + SLOT for low, high in spans.values()):
            raise PlaceError("cell %s is %d nm wide, too narrow for its two supply combs"
                             % (self.cell_description.name, self.width))
        self.spines = {nets["ground"]: left, nets["power"]: right}
        self.stacks = []
        ends = {}
        for line in range(self.rows + 1):
            y = line * TIER
            band = pya.Box(-1, y - 400, self.width + 1, y + 400)
            owners = [net for net in self.supply if not (rails.get(net, pya.Region()) & pya.Region(band)).is_empty()]
            if not owners:
                continue
            if len(owners) > 1:
                raise PlaceError("cell %s: rail line %d carries both supplies" % (self.cell_description.name, line))
            net = owners[0]
            rail = (rails[net] & pya.Region(band)).merged()
            low, high = spans[net]
            strap = pya.Box(low, max(y - self.STRAP // 2, 0), high, min(y + self.STRAP // 2, self.height))
            self.drawing.box(self.cell, "Metal5", strap.left, strap.bottom, strap.right, strap.top)
            ends.setdefault(net, []).append(strap)
            stacks = self._rail_stacks(net, rail, strap, metal2)
            for piece in rail.each():
                if not any(piece.inside(pya.Point(x, y_stack)) for x, y_stack in stacks):
                    box = piece.bbox()
                    raise PlaceError("cell %s: no room for a supply stack on the %s rail from %d to %d nm at y %d"
                                     % (self.cell_description.name, net, box.left, box.right, y))
        for net, straps in ends.items():
            spine = self.spines[net]
            spine = pya.Box(spine.left, min(s.bottom for s in straps), spine.right, max(s.top for s in straps))
            self.spines[net] = spine
            self.drawing.box(self.cell, "Metal5", spine.left, spine.bottom, spine.right, spine.top)

    def _rail_stacks(self, net, rail, strap, metal2):
        """Stacks along one rail line, about STACK_PITCH apart, where the rail encloses the
        Via1 and the cells' Metal2 leaves room for the pads."""
        low, high = strap.left + self.STACK_MARGIN, strap.right - self.STACK_MARGIN
        line = round(strap.center().y / TIER) * TIER
        places = []
        for x in range(-(-low // SLOT) * SLOT, high + 1, SLOT):
            for y in (line, line + 180, line - 180):
                enclosure = pya.Region(pya.Box(x - 145, y - 105, x + 145, y + 105))
                if not (enclosure - rail).is_empty():
                    continue
                pad = pya.Box(x - 100, y - self.STACK_PAD, x + 100, y + self.STACK_PAD)
                if metal2.interacting(pya.Region(pad.enlarged(self.SPACE, self.SPACE))).is_empty():
                    places.append((x, y))
                break
        chosen = []
        for x, y in places:
            if not chosen or x - chosen[-1][0] >= self.STACK_PITCH:
                chosen.append((x, y))
        # every piece of the rail gets one at least
        for piece in rail.each():
            if not any(piece.inside(pya.Point(x, y)) for x, y in chosen):
                inside = [(x, y) for x, y in places if piece.inside(pya.Point(x, y))
                          and all(abs(x - other) >= 2 * SLOT for other, _ in chosen)]
                if inside:
                    chosen.append(inside[len(inside) // 2])
        for x, y in chosen:
            self.drawing.via_stack(self.cell, x, y, "Metal1", "Metal5")
            self.stacks.append((net, x, y))
        return chosen

    # SIGNALS

    def _route(self):
        columns = self.width // SLOT + 1
        rows = self.height // ROW
        self.grid = grid = BlockGrid(columns, rows, self.SPACE)
        cut_pitch = self.kit.rule("Vn.a") + self.kit.rule("Vn.b")
        for net, x, y in self.stacks:
            pad = (x - 100, y - self.STACK_PAD, x + 100, y + self.STACK_PAD)
            grid.add_shape(0, net, pad)
            grid.add_shape(1, net, pad)
            grid.no_via |= {(i, j) for i in range(grid.slots) for j in range(grid.rows)
                            if abs(grid.x(i) - x) < cut_pitch and abs(grid.y(j) - y) < cut_pitch}
        quiet = {}
        for entry in self.placed:
            for box in entry["generator"].quiet_boxes:
                quiet.update((node, QUIET) for node in grid.quiet_nodes(entry["trans"] * box))
        self.quiet = quiet

        # terminals: the Metal2 nodes of each cell pin, one of which takes a Via2, and the
        # block's side columns for a port
        groups = {}
        for entry in self.placed:
            rails = {pin.name for pin in entry["generator"].cell_description.pins if pin.direction in SUPPLIES}
            pin_nets = {name: net for name, net in entry["binding"].items() if name not in rails}
            found = {}
            for name, layer, box in entry["generator"].taps:
                if layer != "Metal2" or name not in pin_nets or box.width() != 2 * HALF or box.height() != 2 * HALF:
                    continue
                center = (entry["trans"] * box).center()
                if center.x % SLOT or (center.y - ROW // 2) % ROW:
                    raise PlaceError("cell %s: pin %s of %s lies off the block grid at (%d, %d)"
                                     % (self.cell_description.name, name, entry["name"], center.x, center.y))
                node = (0, center.x // SLOT, (center.y - ROW // 2) // ROW)
                found.setdefault(name, set()).add(node)
            for name, net in pin_nets.items():
                if name not in found:
                    raise PlaceError("cell %s: pin %s of %s has no Metal2 node" % (self.cell_description.name, name, entry["name"]))
                groups.setdefault(net, []).append({"kind": "gate", "nodes": found[name]})
                # a route leaves a pin on Metal3, so that no Metal3 island under M3.d's least area
                # is left between a Via2 and a Via3
                grid.no_via |= {(i, j) for layer, i, j in found[name]}
        ports = [pin.name for pin in self.cell_description.pins if pin.name not in self.supply]
        for net in ports:
            if net not in groups:
                raise PlaceError("cell %s: port %s reaches no cell pin" % (self.cell_description.name, net))
            side = {(0, i, j) for i in (0, columns - 1) for j in range(rows)}
            groups[net].append({"kind": "gate", "nodes": side, "side": True})
        # a cell pin on a supply that is no rail, such as a mirror's source, joins the nearest stack
        for net in self.supply & set(groups):
            pads = {(0, x // SLOT, j) for stack_net, x, y in self.stacks if stack_net == net
                    for j in range(grid.rows) if abs(grid.y(j) - y) <= self.STACK_PAD - HALF}
            groups[net].append({"kind": "rail", "nodes": pads})
        nets = [net for net in groups if len(groups[net]) > 1]

        def span(net):
            columns_used = [node[1] for group in groups[net] if not group.get("side") for node in group["nodes"]]
            return max(columns_used) - min(columns_used)

        order = sorted(nets, key=lambda net: (-span(net), net))
        # the side columns are the last terminal of a port, so that its path starts in the cells
        self.groups = groups_of = {net: groups[net] for net in order}
        router = BlockRouter(grid)
        done, failed = router.route_all(order, groups_of, quiet, set())
        if not done:
            raise PlaceError("cell %s: the wiring over the rows did not close, last on %s"
                             % (self.cell_description.name, failed))
        self.router = router

    def _draw_routes(self):
        grid = self.grid
        layers = ("Metal3", "Metal4")
        regions = [pya.Region(), pya.Region()]
        self.side_pins = {}
        for net, (nodes, edges, vias, chosen) in sorted(self.router.routes.items()):
            for layer, i, j in nodes:
                regions[layer].insert(pya.Box(*grid.node_box(layer, i, j)))
            for a, b in edges:
                x0, x1 = sorted((grid.x(a[1]), grid.x(b[1])))
                y0, y1 = sorted((grid.y(a[2]), grid.y(b[2])))
                regions[a[0]].insert(pya.Box(x0 - HALF, y0 - HALF, x1 + HALF, y1 + HALF))
            for i, j in sorted(vias):
                self.drawing.place(self.cell, self.drawing.via("Via3"), grid.x(i), grid.y(j))
            for group in self.groups[net]:
                if group["kind"] != "gate":
                    continue
                node = next(node for node in chosen if node in group["nodes"])
                if group.get("side"):
                    self.side_pins[net] = node
                else:
                    self.drawing.place(self.cell, self.drawing.via("Via2"), grid.x(node[1]), grid.y(node[2]))
        for layer, region in zip(layers, regions):
            self.cell.shapes(self.drawing.layer(layer)).insert(region.merged())

    # RING, PINS AND OUTLINE

    def _rings(self):
        """Each declared ring around everything drawn so far, tied to its net's spine by a Metal5
        strap and stacks down to the ring's Metal1, clear of the ports' Metal3 on that side. The
        pin stays on the spine alone, so that a router outside never returns the block's current
        through the ring."""
        from .ring import draw_ring
        self.ring_outer = None
        for ring in self.cell_description.rings:
            inner = self.cell.bbox()
            outer = draw_ring(self.drawing, self.cell, inner, ring)
            self.ring_outer = outer if self.ring_outer is None else self.ring_outer + outer
            spine = self.spines[ring.net]
            width = ring.width.nm
            left_side = spine.center().x < inner.center().x
            hole_edge = inner.left - self.RING_CLEARANCE if left_side else inner.right + self.RING_CLEARANCE
            side = (pya.Box(hole_edge - width, inner.bottom - self.RING_CLEARANCE - width, hole_edge,
                            inner.top + self.RING_CLEARANCE + width) if left_side else
                    pya.Box(hole_edge, inner.bottom - self.RING_CLEARANCE - width, hole_edge + width,
                            inner.top + self.RING_CLEARANCE + width))
            x = side.center().x
            edge_column = 0 if left_side else self.grid.slots - 1
            taken = [self.grid.y(node[2]) for net, node in self.side_pins.items() if node[1] == edge_column]
            reach = (self.TIE_ROWS - 1) * (self.kit.rule("V1.a") + self.kit.rule("V1.b"))
            ys = []
            for y in range(spine.bottom + self.STACK_PAD + 200, spine.top - reach - self.STACK_PAD - 200, ROW):
                low, high = y - self.STACK_PAD - self.SPACE - HALF, y + reach + self.STACK_PAD + self.SPACE + HALF
                if all(not low < other < high for other in taken) and all(abs(y - other) >= self.TIE_PITCH for other in ys):
                    ys.append(y)
                if len(ys) == self.TIE_STACKS:
                    break
            if len(ys) < self.TIE_STACKS:
                raise PlaceError("cell %s: no room for the %s ring's stacks" % (self.cell_description.name, ring.net))
            # a label without a pin names the ring's net for the guard-ring check and LVS
            number = self.kit.layer("Metal1").number
            self.cell.shapes(self.drawing.layout.layer(number, self.kit.text_datatype)).insert(
                pya.Text(ring.net, pya.Trans(side.center().x, side.center().y)))
            for y in ys:
                self.drawing.via_stack(self.cell, x, y, "Metal1", "Metal5", rows=self.TIE_ROWS)
                low, high = min(x, spine.center().x) - 100, max(x, spine.center().x) + 100
                self.drawing.box(self.cell, "Metal5", low, y - 400, high, y + reach + 400)

    def _pins(self):
        outer = self.ring_outer or self.cell.bbox()
        grid = self.grid
        for pin in self.cell_description.pins:
            if pin.name in self.supply:
                layer, box = "Metal5", self.spines[pin.name]
            else:
                node = self.side_pins.get(pin.name)
                if node is None:
                    raise PlaceError("cell %s: port %s reached no side" % (self.cell_description.name, pin.name))
                x, y = grid.x(node[1]), grid.y(node[2])
                # the port's Metal3 runs on over the ring to the outline
                box = (pya.Box(outer.left, y - HALF, x + HALF, y + HALF) if node[1] == 0
                       else pya.Box(x - HALF, y - HALF, outer.right, y + HALF))
                layer = "Metal3"
                self.drawing.box(self.cell, layer, box.left, box.bottom, box.right, box.top)
            self.drawing.pin(self.cell, pin.name, layer, box)
            self.pins.append((pin.name, layer, box))
