import heapq
import math

import pya

from .description import Rows, Unit
from .draw import DrawError
from .kit import kit as find_kit

# TIER GEOMETRY
# All in nm, in a tier's own frame with vss at the bottom; a flipped tier is mirrored about its
# middle. Grid rows sit at 125 + 250 j, which the mirror maps onto itself.
SLOT = 255                 # half the contacted gate pitch: strips on even slots, gates between
ROW = 250
TIER = 7000
ROWS = TIER // ROW         # 28 grid rows a tier
FIRST_X = 510              # first slot from the cell's left edge: the N-well encloses P+ inside it, and
                           # every cell is a whole number of slots wide, so abutting cells share one grid
RAIL = 360
TIE = (30, 330)
TIE_INSET = 240            # tie diffusion kept off the side edges, so abutting ties keep Act.b
N_BOTTOM = 660
N_WIDTH = 2000
P_TOP = TIER - 810        # pSD 300 past the P gates, then pSD.d to the N-well tie
P_WIDTH = 2000
P_SELECT = 300
PAD_ROWS = (12, 13, 14, 15)  # gate contacts in the band between the N and P regions
RESISTOR_ROOM = TIER - 2 * (RAIL + 700)
PAD_RUN = 8                # gate slots fed by one contact
M2_EDGE = 1                # Metal2 rows kept off the cell's outer edges

MIN_WIDTH = 1000           # a cell holds its supply column
PIN_WIDTH = 700            # and one signal column a pin beside it

# LAYOUT RULES USED BELOW
KIT = find_kit("ihp-sg13g2")
M1_HALF = 150              # a used Metal1 node is a 300 nm square, M1.d met on its own
M2_HALF = 145
WIRE_HALF = 100
M1_SPACE = KIT.rule("M1.b")
M2_SPACE = KIT.rule("Mn.b")
POLY_SPACE = KIT.rule("Gat.b")
STRIP_HALF = 105
CONTACT = KIT.rule("Cnt.a")
CONTACT_PITCH = KIT.rule("Cnt.a") + KIT.rule("Cnt.b")


class RowError(DrawError):
    pass


def _fold(width, most):
    least = max(1, math.ceil(width / most))
    for count in range(least, least + 4):
        finger = width // count
        if width % count == 0 and finger % 5 == 0 and (finger >= 300 or count == 1):
            return [finger] * count
    return None


def split_width(width, most):
    """Equal finger widths on the 5 nm grid that add up to width exactly, none over most and none
    under 300 nm unless the device itself is. A width that folds into no such fingers within
    three more than the least count is refused, with the nearest width that does."""
    fingers = _fold(width, most)
    if fingers is None:
        nearest = next(candidate for step in range(5, width, 5) for candidate in (width - step, width + step)
                       if _fold(candidate, most))
        raise RowError("a device of %d nm does not fold into equal fingers of %d nm or less on the 5 nm grid; "
                       "take a width that does, such as %d nm" % (width, most, nearest))
    return fingers


def _gap(box, x, y, half_x, half_y):
    """Gaps along x and y from box (x0, y0, x1, y1) to a rectangle centred on (x, y)."""
    gap_x = max(box[0] - (x + half_x), (x - half_x) - box[2], 0)
    gap_y = max(box[1] - (y + half_y), (y - half_y) - box[3], 0)
    return gap_x, gap_y


def _near(a, b, space):
    """Two boxes closer than space in both directions, the square metric, which is stricter than
    the deck's Euclidean corner check."""
    gap_x = max(b[0] - a[2], a[0] - b[2], 0)
    gap_y = max(b[1] - a[3], a[1] - b[3], 0)
    return gap_x < space and gap_y < space


# PLAN

class Finger:
    def __init__(self, side, device, width, gate, left, right, start, span):
        self.side, self.device, self.width, self.gate = side, device, width, gate
        self.left, self.right = left, right          # strip nets
        self.start, self.span = start, span
        self.length = device.l.nm

    @property
    def center(self):
        return self.start + self.span // 2


class Piece:
    """Consecutive fingers of one device in one row: their gates share a poly bar."""

    def __init__(self, side, device, widths):
        self.side, self.device, self.widths = side, device, widths
        self.fingers = []

    def nets(self, flipped):
        first, second = (self.device.d, self.device.s) if flipped else (self.device.s, self.device.d)
        return [first if index % 2 == 0 else second for index in range(len(self.widths) + 1)]

    @property
    def span(self):
        if hasattr(self, "_span"):
            return self._span
        length = self.device.l.nm
        slots = 2 * math.ceil((380 + length) / (2 * SLOT))
        if min(self.widths) < 300:
            slots = max(slots, 4)     # narrow fingers take wider contact heads, so the gate stands off
        return slots

    @span.setter
    def span(self, value):
        self._span = value


def _pieces(description, units, side, most):
    pieces = []
    for unit in units:
        device = description.device(unit.device)
        widths = split_width(device.w.nm, most) * unit.fingers
        pieces.append(Piece(side, device, widths))
    return pieces


def _columns(n_pieces, p_pieces):
    """Pairs of an N piece and a P piece on one input, in the cell's order, with lone pieces
    where an input drives one side only."""
    groups, n, p = [], list(n_pieces), list(p_pieces)
    while n or p:
        if n and p and n[0].device.g == p[0].device.g and n[0].device.l == p[0].device.l:
            groups.append((n.pop(0), p.pop(0)))
        elif n and (not p or n[0].device.g not in [piece.device.g for piece in p]):
            groups.append((n.pop(0), None))
        elif p and (not n or p[0].device.g not in [piece.device.g for piece in n]):
            groups.append((None, p.pop(0)))
        else:
            groups.append((n.pop(0), None))
    return groups


class Tier:
    def __init__(self, index, flipped, rows):
        self.index, self.flipped, self.rows = index, flipped, rows
        self.fingers = []
        self.strips = []          # (side, slot, net, bottom, top) in tier coordinates
        self.pieces = []
        self.resistors = []       # (device, first slot, slots)
        self.bays = []            # x spans kept free of the N-well for resistors
        self.breaks = 0           # diffusion breaks, which a wider plan widens
        self.width = 0            # slots used

    def y(self, local):
        return self.index * TIER + (TIER - local if self.flipped else local)

    def row(self, local_row):
        return self.index * ROWS + (ROWS - 1 - local_row if self.flipped else local_row)

    def local_row(self, row):
        local = row - self.index * ROWS
        return ROWS - 1 - local if self.flipped else local


def plan_tier(description, tier, drawing, spread=0, single=True, isolated=False):
    n_pieces = _pieces(description, [u for u in tier.rows.nmos if description.device(u.device).polarity == "n"],
                       "n", N_WIDTH)
    p_pieces = _pieces(description, tier.rows.pmos, "p", P_WIDTH)
    resistors = [description.device(u.device) for u in tier.rows.nmos if description.device(u.device).polarity == "r"]
    last = {"n": None, "p": None}        # (slot, net) of each side's last strip
    groups = _columns(n_pieces, p_pieces)
    for index, group in enumerate(groups):
        present = [piece for piece in group if piece is not None]
        starts, orientation = {}, {}
        for piece in present:
            side = piece.side
            following = next((g[0 if side == "n" else 1] for g in groups[index + 1:] if g[0 if side == "n" else 1]), None)
            choices = []
            for flipped in (False, True):
                nets = piece.nets(flipped)
                share = not isolated and last[side] is not None and last[side][1:] == (nets[0], piece.widths[0])
                ahead = following is not None and nets[-1] in (following.device.s, following.device.d)
                choices.append((not share, not ahead, flipped))
            choices.sort()
            share, _, flipped = choices[0]
            share = not share
            orientation[side] = flipped
            if last[side] is None:
                starts[side] = 0
            else:
                starts[side] = last[side][0] if share else last[side][0] + 2 + 2 * spread
                tier.breaks += 0 if share else 1
        start = max(starts.values())
        span = max(piece.span for piece in present)
        for piece in present:
            piece.span = span
            side = piece.side
            nets = piece.nets(orientation[side])
            slot = start
            for number, width in enumerate(piece.widths):
                finger = Finger(side, piece.device, width, piece.device.g, nets[number], nets[number + 1],
                                slot, piece.span)
                piece.fingers.append(finger)
                tier.fingers.append(finger)
                slot += piece.span
            last[side] = (slot, nets[-1], piece.widths[-1])
            tier.pieces.append(piece)
    tier.width = max([f.start + f.span for f in tier.fingers], default=0)

    # a resistor stands in its own bay past the devices, where its tier has no N-well
    slot = tier.width + (4 if tier.fingers else 0)
    for device in resistors:
        if single is False:
            raise RowError("cell %s: resistor %s needs a cell of one tier, whose N-well it can leave out"
                           % (description.name, device.name))
        cell = drawing.pcell(device.model, w="%gu" % (device.w.nm / 1000.0), l="%gu" % (device.l.nm / 1000.0),
                             b=device.bends)
        if cell.bbox().height() > RESISTOR_ROOM:
            raise RowError("cell %s: resistor %s is %d nm tall, past the %d nm of a bay; give it more bends"
                           % (description.name, device.name, cell.bbox().height(), RESISTOR_ROOM))
        slots = math.ceil((cell.bbox().width() + 1000) / SLOT) + 1
        tier.resistors.append((device, cell, slot, slots))
        slot += slots + 1
    tier.width = max(tier.width, slot - 1 if resistors else tier.width)

    # strips: a shared strip is as tall as the narrower finger beside it
    by_slot = {}
    for finger in tier.fingers:
        for slot, net in ((finger.start, finger.left), (finger.start + finger.span, finger.right)):
            key = (finger.side, slot)
            width = max(finger.width, 300)
            if key in by_slot:
                if by_slot[key][0] != net:
                    raise RowError("cell %s: nets %s and %s meet on one strip" % (description.name, by_slot[key][0], net))
                by_slot[key] = (net, min(by_slot[key][1], width))
            else:
                by_slot[key] = (net, width)
    for (side, slot), (net, width) in sorted(by_slot.items()):
        bottom, top = (N_BOTTOM, N_BOTTOM + width) if side == "n" else (P_TOP - width, P_TOP)
        tier.strips.append((side, slot, net, bottom, top))


# ROUTING

class Grid:
    """Metal1 and Metal2 nodes on the slot and row grid. A node holds the nets whose fixed shapes
    come too close to it, which bar it, and the nets whose wires do, which only cost."""

    def __init__(self, slots, rows, tiers):
        self.slots, self.rows, self.tiers = slots, rows, tiers
        self.fixed = [[[set() for _ in range(rows)] for _ in range(slots)] for _ in range(2)]
        self.wired = [[[{} for _ in range(rows)] for _ in range(slots)] for _ in range(2)]
        self.vias = [[{} for _ in range(rows)] for _ in range(slots)]
        self.history = [[[0] * rows for _ in range(slots)] for _ in range(2)]
        self.shapes = [[], []]           # fixed (net, box) on Metal1 and Metal2
        self.m2_rows = [self._m2_allowed(row) for row in range(rows)]

    @staticmethod
    def x(slot):
        return FIRST_X + slot * SLOT

    @staticmethod
    def y(row):
        return ROW // 2 + row * ROW

    def _m2_allowed(self, row):
        return M2_EDGE <= row < self.rows - M2_EDGE

    def reach(self, layer, box):
        """Nodes that a shape on layer bars for other nets."""
        half = M1_HALF if layer == 0 else M2_HALF
        space = M1_SPACE if layer == 0 else M2_SPACE
        reach = half + space
        first = max(0, (box[0] - reach - FIRST_X) // SLOT)
        last = min(self.slots - 1, (box[2] + reach - FIRST_X) // SLOT + 1)
        low = max(0, (box[1] - reach - ROW // 2) // ROW)
        high = min(self.rows - 1, (box[3] + reach - ROW // 2) // ROW + 1)
        found = []
        for i in range(first, last + 1):
            for j in range(low, high + 1):
                gap_x, gap_y = _gap(box, self.x(i), self.y(j), half, half)
                if gap_x < space and gap_y < space:
                    found.append((i, j))
        return found

    def add_shape(self, layer, net, box):
        self.shapes[layer].append((net, box))
        for i, j in self.reach(layer, box):
            self.fixed[layer][i][j].add(net)

    def legal(self, layer, i, j, net):
        if not (0 <= i < self.slots and 0 <= j < self.rows):
            return False
        if layer == 1 and not self.m2_rows[j]:
            return False
        others = self.fixed[layer][i][j]
        return not others or others == {net}

    def crowd(self, layer, i, j, net):
        """Other nets' wires near the node."""
        return sum(1 for other, count in self.wired[layer][i][j].items() if other != net and count)

    def via_crowd(self, i, j, net):
        crowd = 0
        for di in (-1, 0, 1):
            for dj in (-1, 0, 1):
                if 0 <= i + di < self.slots and 0 <= j + dj < self.rows:
                    for other, count in self.vias[i + di][j + dj].items():
                        if count and (di or dj or other != net):
                            crowd += 1
        return crowd

    def node_box(self, layer, i, j):
        half = M1_HALF if layer == 0 else M2_HALF
        return (self.x(i) - half, self.y(j) - half, self.x(i) + half, self.y(j) + half)


class Router:
    """Negotiated routing: every net is routed alone against the fixed shapes, wires of other
    nets only cost more each round, and nets that still clash are routed again."""

    ROUNDS = 100

    def __init__(self, grid):
        self.grid = grid
        self.routes = {}           # net: (nodes, edges, vias, chosen)
        self.marks = {}            # net: wired and via entries to take back
        self.pressure = 1.0

    def route_all(self, nets, groups_of, reserved, pin_nets):
        order = list(nets)
        for round_number in range(self.ROUNDS):
            for net in order:
                self._rip(net)
                if not self.route(net, groups_of[net], reserved, net in pin_nets):
                    return False, "%s (no path)" % net
            clashes = self._clashes()
            if not clashes:
                return True, None
            for layer, i, j in clashes["nodes"]:
                self.grid.history[layer][i][j] += 1
            self.pressure = min(self.pressure * 1.3, 1000.0)
            # every tenth round all nets are routed again, on the history so far
            order = list(nets) if round_number % 10 == 9 else [net for net in nets if net in clashes["nets"]]
        return False, sorted(clashes["nets"])[0]

    def _clashes(self):
        grid = self.grid
        nets, nodes = set(), set()
        for net, (path_nodes, edges, vias, chosen) in self.routes.items():
            for layer, i, j in path_nodes:
                if grid.crowd(layer, i, j, net):
                    nets.add(net)
                    nodes.add((layer, i, j))
            for i, j in vias:
                if grid.via_crowd(i, j, net):
                    nets.add(net)
                    nodes.add((1, i, j))
        return {"nets": nets, "nodes": nodes} if nets else None

    def _rip(self, net):
        grid = self.grid
        for kind, i, j, layer in self.marks.pop(net, []):
            table = grid.wired[layer][i][j] if kind == "wire" else grid.vias[i][j]
            table[net] -= 1
        self.routes.pop(net, None)

    def route(self, net, groups, reserved, need_pin):
        """Join the net's terminal groups, each a set of (layer, i, j) nodes. A group of gate
        contact places is joined on whichever place the path reaches, which becomes its pad."""
        nodes, edges, vias, chosen = set(), set(), set(), []
        rest = list(groups)
        first = rest.pop(0)
        tree = set(first["nodes"])
        gate_sources = first["kind"] == "gate"
        while rest:
            targets = {node: index for index, group in enumerate(rest) for node in group["nodes"]}
            path = self._search(net, tree, targets, reserved)
            if path is None:
                return False
            group = rest.pop(targets[path[-1]])
            if gate_sources:
                chosen.append(path[0])
                tree = {path[0]}
                gate_sources = False
            self._walk(path, nodes, edges, vias)
            tree |= set(path)
            if group["kind"] == "gate":
                chosen.append(path[-1])
            else:
                tree |= group["nodes"]
        if need_pin and not self._has_pin(nodes):
            path = self._search_pin(net, tree, reserved)
            if path is None:
                return False
            if gate_sources:
                chosen.append(path[0])
            self._walk(path, nodes, edges, vias)
        self._commit(net, nodes, vias)
        self.routes[net] = (nodes, edges, vias, chosen)
        return True

    def _neighbours(self, net, node, reserved):
        layer, i, j = node
        grid = self.grid
        # Metal1 runs along the band and up the strips, Metal2 mostly across the rows
        steps = ((1, 0, 10 if layer == 1 else 14), (-1, 0, 10 if layer == 1 else 14), (0, 1, 10), (0, -1, 10))
        for di, dj, cost in steps:
            if grid.legal(layer, i + di, j + dj, net):
                other = (layer, i + di, j + dj)
                yield other, cost + self._toll(net, other, reserved)
        if grid.legal(1 - layer, i, j, net):
            other = (1 - layer, i, j)
            yield other, 40 + self._toll(net, other, reserved) + int(40 * self.pressure * grid.via_crowd(i, j, net))

    def _toll(self, net, node, reserved):
        grid = self.grid
        layer, i, j = node
        toll = 20 * grid.history[layer][i][j] + int(40 * self.pressure * grid.crowd(layer, i, j, net))
        if node in reserved and reserved[node] != net:
            toll += 100
        return toll

    @staticmethod
    def _estimate(targets):
        """A lower bound of the cost from a node to the targets; none in a cell."""
        return lambda node: 0

    def _search(self, net, sources, targets, reserved):
        grid = self.grid
        estimate = self._estimate(targets)
        best, previous, heap = {}, {}, []
        for node in sources:
            if grid.legal(node[0], node[1], node[2], net):
                best[node] = 0
                heapq.heappush(heap, (estimate(node), 0, node))
        while heap:
            _, cost, node = heapq.heappop(heap)
            if cost > best.get(node, math.inf):
                continue
            if node in targets and node not in sources:
                path = [node]
                while path[-1] in previous:
                    path.append(previous[path[-1]])
                return path[::-1]
            for other, step in self._neighbours(net, node, reserved):
                total = cost + step
                if total < best.get(other, math.inf):
                    best[other] = total
                    previous[other] = node
                    heapq.heappush(heap, (total + estimate(other), total, other))
        return None

    @staticmethod
    def _has_pin(nodes):
        return any(all((1, i + k * di, j + k * dj) in nodes for k in range(3))
                   for layer, i, j in nodes for di, dj in ((1, 0), (0, 1)))

    def _search_pin(self, net, sources, reserved):
        """A path to three Metal2 nodes in a line, where the placer lands its via stack."""
        grid = self.grid
        targets = {}
        for i in range(grid.slots):
            for j in range(grid.rows):
                for di, dj in ((0, 1), (1, 0)):
                    if all(grid.legal(1, i + k * di, j + k * dj, net) for k in range(3)):
                        targets.setdefault((1, i, j), (di, dj))
        path = self._search(net, sources, targets, reserved)
        if path is None:
            return None
        layer, i, j = path[-1]
        di, dj = targets[path[-1]]
        return path + [(1, i + di, j + dj), (1, i + 2 * di, j + 2 * dj)]

    @staticmethod
    def _walk(path, nodes, edges, vias):
        for a, b in zip(path, path[1:]):
            if a[0] != b[0]:
                vias.add((a[1], a[2]))
            else:
                edges.add((a, b))
        nodes.update(path)

    def _commit(self, net, nodes, vias):
        grid = self.grid
        marks = []
        for node in nodes:
            for i, j in grid.reach(node[0], grid.node_box(*node)):
                table = grid.wired[node[0]][i][j]
                table[net] = table.get(net, 0) + 1
                marks.append(("wire", i, j, node[0]))
        for i, j in vias:
            grid.vias[i][j][net] = grid.vias[i][j].get(net, 0) + 1
            marks.append(("via", i, j, None))
        self.marks[net] = marks


# DRAWING

class RowCell:
    """A leaf cell drawn in tiers of one row height, rails on the tier edges, with its wiring on
    Metal1 and Metal2 over the devices."""

    def __init__(self, drawing, description):
        self.drawing = drawing
        self.cell_description = description
        self.layout = drawing.layout
        self.cell = self.layout.create_cell(description.name)
        self.pins = []
        self.taps = []
        self.rail_boxes = {}
        self.regions = {}

    def region(self, name):
        if name not in self.regions:
            self.regions[name] = pya.Region()
        return self.regions[name]

    def add(self, name, x0, y0, x1, y1):
        self.region(name).insert(pya.Box(int(min(x0, x1)), int(min(y0, y1)), int(max(x0, x1)), int(max(y0, y1))))

    def draw(self):
        description = self.cell_description
        for spread in range(4):
            try:
                self._draw(description, spread)
                return self.cell
            except RowError as error:
                # wider breaks between diffusions leave more room; a cell without breaks
                # would only be planned the same again
                breaks = sum(tier.breaks for tier in self.tiers)
                if "wiring did not close" not in str(error) or spread == 3 or not breaks:
                    raise
                self.cell.clear()
                self.regions = {}

    def _draw(self, description, spread):
        tiers_rows = description.tiers or (description.rows,)
        first_flipped = description.first_flipped
        self.tiers = [Tier(index, (index % 2 == 1) != first_flipped, rows) for index, rows in enumerate(tiers_rows)]
        # the units of a matched arrangement (a pair or a mirror with its dummies) each keep
        # diffusion of their own, so that every finger sees the same edges
        default = Rows(tuple(Unit(d.name, d.fingers) for d in description.devices if d.polarity in "nr"),
                       tuple(Unit(d.name, d.fingers) for d in description.devices if d.polarity == "p"))
        isolated = description.tiers is None and description.rows != default
        for tier in self.tiers:
            plan_tier(description, tier, self.drawing, spread, single=len(self.tiers) == 1, isolated=isolated)
        slots = max(tier.width for tier in self.tiers) + 1
        # room for the placer's columns: a supply column and one column a signal pin
        signals = sum(1 for pin in description.pins if pin.direction not in ("power", "ground"))
        slots = max(slots, math.ceil((MIN_WIDTH + PIN_WIDTH * signals - 2 * FIRST_X) / SLOT) + 1)
        self.slots = slots
        self.width = FIRST_X * 2 + (slots - 1) * SLOT
        self.height = TIER * len(self.tiers)
        self.rail_nets = self._rail_nets()

        self.grid = Grid(slots, ROWS * len(self.tiers), self.tiers)
        self.poly = []             # (piece id, box) for pad placement
        self.groups = {}
        self.strip_rows = {}
        self.pad_places = {}
        self.strip_cells = []      # (shape, x, y) of each strip's contacts and Metal1
        for tier in self.tiers:
            self._devices(tier)
            self._resistors(tier)
        self._rails()
        self._strips()
        self._route()
        self._draw_routes()
        self._wells()
        self._pins()
        self._quiet()
        # the wiring keeps inside the outline, where the rails already cover the edge rows
        self.outline = pya.Box(0, 0, self.width, self.height)
        for name, region in self.regions.items():
            region.merge()
            if name in ("Metal1", "Metal2"):
                region &= pya.Region(self.outline)
            self.cell.shapes(self.drawing.layer(name)).insert(region)
        self.drawing.box(self.cell, "prBoundary", 0, 0, self.width, self.height)

    def _rail_nets(self):
        bulks = {"n": set(), "p": set()}
        for device in self.cell_description.devices:
            if device.polarity in "np":
                bulks[device.polarity].add(device.b)
        for side, nets in bulks.items():
            if len(nets) > 1:
                raise RowError("cell %s: one bulk net a row, not %s" % (self.cell_description.name, sorted(nets)))
        pins = {pin.name: pin.direction for pin in self.cell_description.pins}
        ground = next((name for name, direction in pins.items() if direction == "ground"), None)
        power = next((name for name, direction in pins.items() if direction == "power"), None)
        return {"n": bulks["n"].pop() if bulks["n"] else ground, "p": bulks["p"].pop() if bulks["p"] else power}

    # GROUPS OF TERMINALS

    def _group(self, net, kind, nodes, owner=None):
        self.groups.setdefault(net, []).append({"kind": kind, "nodes": set(nodes), "owner": owner})

    def _devices(self, tier):
        grid = self.grid
        # strips: diffusion, contacts and their Metal1
        for side, slot, net, bottom, top in tier.strips:
            x = grid.x(slot)
            self.add("Activ", x - 150, tier.y(bottom), x + 150, tier.y(top))
            count = max(1, (top - bottom - 140 - CONTACT) // CONTACT_PITCH + 1)
            middle = (bottom + top) // 10 * 5
            first = middle - (count - 1) * CONTACT_PITCH // 2
            low = first - CONTACT // 2 - 50
            high = first + (count - 1) * CONTACT_PITCH + CONTACT // 2 + 50
            if high - low < 430:     # M1.d on a strip that nothing else widens
                if side == "n":
                    high = low + 430
                else:
                    low = high - 430
            if net == self.rail_nets[side]:
                if side == "n":
                    low = 0
                else:
                    high = TIER
            box = self._box(tier, x - STRIP_HALF, low, x + STRIP_HALF, high)
            grid.add_shape(0, net, box)
            center = tier.y(middle)
            self.strip_cells.append(((count, box[1] - center, box[3] - center), x, center))
            rows = [j for j in range(grid.rows) if box[1] <= grid.y(j) <= box[3]]
            self.strip_rows[(tier.index, side, slot)] = rows
            if net == self.rail_nets[side]:
                continue
            self._group(net, "strip", [(0, slot, j) for j in rows])

        # finger bodies and gates
        owner = {id(f): piece for piece in tier.pieces for f in piece.fingers}
        for finger in tier.fingers:
            x0, x1 = grid.x(finger.start), grid.x(finger.start + finger.span)
            bottom, top = (N_BOTTOM, N_BOTTOM + finger.width) if finger.side == "n" else (P_TOP - finger.width, P_TOP)
            self.add("Activ", x0, tier.y(bottom), x1, tier.y(top))
            center = grid.x(finger.center)
            half = finger.length // 2
            low, high = (N_BOTTOM - 180, N_BOTTOM + finger.width) if finger.side == "n" else (P_TOP - finger.width, P_TOP + 180)
            box = self._box(tier, center - half, low, center + half, high)
            self.poly.append((id(owner[id(finger)]), box))
        for piece in tier.pieces:
            self._bar(tier, piece)

        # one input on both sides of a slot: a poly column joins the two bars
        parent = {id(piece): piece for piece in tier.pieces}

        def root(piece):
            while parent[id(piece)] is not piece:
                piece = parent[id(piece)]
            return piece

        p_at = {f.center: f for f in tier.fingers if f.side == "p"}
        tier.split = set()
        tier.joined = {}
        for finger in tier.fingers:
            other = p_at.get(finger.center) if finger.side == "n" else None
            if other is None:
                continue
            if finger.gate != other.gate or finger.length != other.length:
                tier.split.add(finger.center)
                continue
            n_piece, p_piece = owner[id(finger)], owner[id(other)]
            tier.joined[finger.center] = (n_piece.bar[0], p_piece.bar[1])
            center, half = grid.x(finger.center), finger.length // 2
            box = self._box(tier, center - half, n_piece.bar[0], center + half, p_piece.bar[1])
            self.add("GatPoly", *box)
            self.poly.append((id(n_piece), box))
            parent[id(root(n_piece))] = root(p_piece)
        components = {}
        for piece in tier.pieces:
            components.setdefault(id(root(piece)), []).append(piece)
        for pieces in components.values():
            self._pad_candidates(tier, pieces)

    def _strips(self):
        """Strips of one shape at equal steps along a row are one array of one strip cell."""
        groups = {}
        for shape, x, y in self.strip_cells:
            groups.setdefault((shape, y), []).append(x)
        for (shape, y), xs in sorted(groups.items()):
            count, low, high = shape
            key = ("strip", shape)
            if key not in self.drawing.cells:
                cell = self.layout.create_cell("p_strip_%d_%d_%d" % (count, -low, high))
                self.drawing.cut_column(cell, "Cont", 0, 0, count)
                self.drawing.box(cell, "Metal1", -STRIP_HALF, low, STRIP_HALF, high)
                self.drawing.cells[key] = cell
            cell = self.drawing.cells[key]
            xs = sorted(xs)
            start = 0
            while start < len(xs):
                end = start + 1
                step = xs[end] - xs[start] if end < len(xs) else 0
                while end < len(xs) and xs[end] - xs[end - 1] == step:
                    end += 1
                if end - start == 1:
                    self.drawing.place(self.cell, cell, xs[start], y)
                else:
                    self.cell.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(pya.Point(xs[start], y)),
                                                       pya.Vector(step, 0), pya.Vector(0, 0), end - start, 1))
                start = end

    def _box(self, tier, x0, y0, x1, y1):
        a, b = tier.y(y0), tier.y(y1)
        return (int(x0), int(min(a, b)), int(x1), int(max(a, b)))

    def _bar(self, tier, piece):
        """Poly across the piece's fingers in the band, just clear of the diffusion."""
        grid = self.grid
        fingers = piece.fingers
        if piece.side == "n":
            edge = max(N_BOTTOM + max(max(f.width, 300) for f in fingers), N_BOTTOM + 300) + 70
            low, high = edge, edge + 130
        else:
            edge = min(P_TOP - max(max(f.width, 300) for f in fingers), P_TOP - 300) - 70
            low, high = edge - 130, edge
        piece.bar = (low, high)
        left = grid.x(fingers[0].center) - fingers[0].length // 2
        right = grid.x(fingers[-1].center) + fingers[-1].length // 2
        box = self._box(tier, left, low, right, high)
        self.add("GatPoly", *box)
        self.poly.append((id(piece), box))

        # the fingers from their end cap to the bar, one array a piece
        width, length = fingers[0].width, fingers[0].length
        reach = (N_BOTTOM - 180, high) if piece.side == "n" else (low, P_TOP + 180)
        box = self._box(tier, -(length // 2), reach[0], length - length // 2, reach[1])
        key = ("finger", box)
        if key not in self.drawing.cells:
            cell = self.layout.create_cell("p_finger_%d_%d" % (length, box[3] - box[1]))
            self.drawing.box(cell, "GatPoly", box[0], 0, box[2], box[3] - box[1])
            self.drawing.cells[key] = cell
        cell = self.drawing.cells[key]
        origin = pya.Trans(pya.Point(grid.x(fingers[0].center), box[1]))
        if len(fingers) == 1:
            self.cell.insert(pya.CellInstArray(cell.cell_index(), origin))
        else:
            self.cell.insert(pya.CellInstArray(cell.cell_index(), origin, pya.Vector(fingers[0].span * SLOT, 0),
                                               pya.Vector(0, 0), len(fingers), 1))

    def _pad_box(self, tier, piece, finger, local_row):
        """The pad, and a link of the pad's width down to the bar, so that no notch opens between."""
        grid = self.grid
        y = ROW // 2 + local_row * ROW
        half = 150     # also on a long gate, so that pads two slots apart keep Gat.b
        center = grid.x(finger.center)
        pad = (center - half, y - 150, center + half, y + 150)
        low, high = min(y, piece.bar[0]), max(y, piece.bar[1])
        if finger.center in tier.joined:
            low, high = min(low, tier.joined[finger.center][0]), max(high, tier.joined[finger.center][1])
        link = (center - half, low, center + half, high)
        return self._box(tier, *pad), self._box(tier, *link)

    def _pad_candidates(self, tier, pieces):
        """Gate contact places for pieces joined in poly: any band row whose pad and link keep
        their space from all other poly, the same net's unjoined poly too. At a slot shared with
        another input the N pad takes the lowest row and the P pad the highest.

        The gates of a long part are taken in runs of at most PAD_RUN slots, each with its own
        contact on the middle half of the run, so that no finger is fed through more than a
        quarter of the run's bar."""
        net = pieces[0].device.g
        own = {id(piece) for piece in pieces}
        fingers = sorted(((finger.center, piece, finger) for piece in pieces for finger in piece.fingers),
                         key=lambda item: (item[0], item[1].side))
        centers = sorted({center for center, _, _ in fingers})
        runs = max(1, math.ceil(len(centers) / PAD_RUN))
        size = math.ceil(len(centers) / runs)
        for run in range(runs):
            chosen = centers[run * size:(run + 1) * size]
            middle = chosen[len(chosen) // 4:len(chosen) - len(chosen) // 4] if len(chosen) >= 4 else chosen
            candidates = {}
            for center, piece, finger in fingers:
                if center not in middle:
                    continue
                rows = PAD_ROWS
                if center in tier.split:
                    rows = PAD_ROWS[:1] if piece.side == "n" else PAD_ROWS[-1:]
                for local_row in rows:
                    pad, link = self._pad_box(tier, piece, finger, local_row)
                    if any(other not in own and (_near(box, pad, POLY_SPACE) or _near(box, link, POLY_SPACE))
                           for other, box in self.poly):
                        continue
                    candidates.setdefault((0, center, tier.row(local_row)), (tier, piece, finger, local_row))
            if not candidates:
                raise RowError("cell %s: no place for the gate contact of %s"
                               % (self.cell_description.name, pieces[0].device.name))
            for node, place in candidates.items():
                self.pad_places[(net, node)] = place
            self._group(net, "gate", candidates)

    def _resistors(self, tier):
        grid = self.grid
        for device, pcell, slot, slots in tier.resistors:
            box = pcell.bbox()
            x = grid.x(slot) + 500 - box.left
            y = tier.y(RAIL + 700) - box.bottom if not tier.flipped else tier.y(RAIL + 700) - box.top
            transform = pya.Trans(pya.Trans.R0 if not tier.flipped else pya.Trans.M0, x, y)
            self.cell.insert(pya.CellInstArray(pcell.cell_index(), transform))
            placed = box.transformed(transform)
            tier.bays.append((placed.left - 600, placed.right + 600))
            pads = sorted((b.transformed(transform) for b in self.drawing.shapes_of(pcell, "Metal1")),
                          key=lambda b: b.left)
            if len(pads) != 2:
                raise RowError("resistor %s: its PCell has %d Metal1 pads" % (device.name, len(pads)))
            for net, pad in zip((device.a, device.b), pads):
                center = pad.center()
                i = min(range(grid.slots), key=lambda k: abs(grid.x(k) - center.x))
                j = min(range(grid.rows), key=lambda k: abs(grid.y(k) - center.y))
                patch = (min(pad.left, grid.x(i) - M1_HALF), min(pad.bottom, grid.y(j) - M1_HALF),
                         max(pad.right, grid.x(i) + M1_HALF), max(pad.top, grid.y(j) + M1_HALF))
                self.add("Metal1", *patch)
                grid.add_shape(0, net, patch)
                self._group(net, "strip", [(0, i, j)])

    def _rails(self):
        """Rails and ties on the tier edges of each side that holds devices; an edge that two
        tiers share gets one rail and one tie."""
        grid = self.grid
        edges = {}
        for tier in self.tiers:
            for side in ("n", "p"):
                net = self.rail_nets[side]
                used = any(f.side == side for f in tier.fingers)
                if net is None or not (used or (tier.index == 0 and not any(
                        f.side == side for t in self.tiers for f in t.fingers))):
                    continue
                local = 0 if side == "n" else TIER
                edges.setdefault(tier.y(local), []).append((side, tier))
        self.rail_boxes = {}
        self.rail_tiers = {(t.index, s) for users in edges.values() for s, t in users}
        for edge, users in sorted(edges.items()):
            side, tier = users[0]
            net = self.rail_nets[side]
            boxes = [self._box(t, 0, 0 if s == "n" else TIER - RAIL, self.width, RAIL if s == "n" else TIER)
                     for s, t in users]
            low, high = min(b[1] for b in boxes), max(b[3] for b in boxes)
            box = (0, low, self.width, high)
            self.add("Metal1", *box)
            grid.add_shape(0, net, box)
            self.rail_boxes.setdefault(net, []).append(pya.Box(*box))
            rows = [j for j in range(grid.rows) if low <= grid.y(j) <= high]
            nodes = [(0, i, j) for i in range(grid.slots) for j in rows]
            for s, t in users:
                nodes += [(0, slot, j) for strip_side, slot, strip_net, bottom, top in t.strips
                          if strip_side == s and strip_net == net for j in self.strip_rows[(t.index, s, slot)]]
            self._group(net, "rail", nodes)

            bays = [(left - TIE_INSET, right + TIE_INSET) for t in self.tiers for left, right in t.bays] if side == "p" else []
            tie = self._box(tier, 0, TIE[0] if side == "n" else TIER - TIE[1], 0, TIE[1] if side == "n" else TIER - TIE[0])
            for left, right in self._spans(TIE_INSET, self.width - TIE_INSET, bays):
                self.add("Activ", left, tie[1], right, tie[3])
                if side == "n":
                    self.add("pSD", left - 30, tie[1] - 30, right + 30, tie[3] + 30)
                self.drawing.contact_row(self.cell, left, right, (tie[1] + tie[3]) // 2)

    @staticmethod
    def _spans(left, right, cuts):
        spans, start = [], left
        for cut_left, cut_right in sorted(cuts):
            if cut_left > start:
                spans.append((start, min(cut_left, right)))
            start = max(start, cut_right)
        if start < right:
            spans.append((start, right))
        return [(a, b) for a, b in spans if b - a >= 600]

    def _wells(self):
        for tier in self.tiers:
            if not any(f.side == "p" for f in tier.fingers) and (tier.index, "p") not in self.rail_tiers:
                continue
            bays = tier.bays
            low, high = P_TOP - P_WIDTH - 310, TIER + 210
            for left, right in self._spans(0, self.width, bays):
                self.add("NWell", *self._box(tier, left, low, right, high))
            if any(f.side == "p" for f in tier.fingers):
                for left, right in self._spans(0, self.width, bays):
                    self.add("pSD", *self._box(tier, left, P_TOP - P_WIDTH - P_SELECT, right, P_TOP + P_SELECT))

    # ROUTING

    def _route(self):
        description = self.cell_description
        pin_nets = {pin.name for pin in description.pins if pin.direction not in ("power", "ground")}
        nets = [net for net in self.groups if len(self.groups[net]) > 1 or net in pin_nets]
        for net in pin_nets:
            if net not in self.groups:
                raise RowError("cell %s: pin %s reaches no device" % (description.name, net))
        # Metal1 on or beside another gate's contact places costs more
        reserved = {}
        for net, groups in self.groups.items():
            for group in groups:
                if group["kind"] == "gate":
                    for layer, i, j in group["nodes"]:
                        for di in (-1, 0, 1):
                            for dj in (-1, 0, 1):
                                reserved.setdefault((0, i + di, j + dj), net)

        def span(net):
            xs = [node[1] for group in self.groups[net] for node in group["nodes"]]
            return max(xs) - min(xs)

        order = sorted(nets, key=lambda net: (net not in self.rail_nets.values(), -span(net), net))
        groups_of = {net: sorted(self.groups[net], key=lambda g: (g["kind"] == "gate", g["kind"] != "rail"))
                     for net in order}
        router = Router(self.grid)
        done, failed = router.route_all(order, groups_of, reserved, pin_nets)
        if not done:
            raise RowError("cell %s: the wiring did not close, last on %s" % (description.name, failed))
        self.router = router

    def _draw_routes(self):
        grid = self.router.grid
        self.contacts = []
        layers = ("Metal1", "Metal2")
        for net, (nodes, edges, vias, chosen) in sorted(self.router.routes.items()):
            for layer, i, j in nodes:
                half = M1_HALF if layer == 0 else M2_HALF
                self.add(layers[layer], grid.x(i) - half, grid.y(j) - half, grid.x(i) + half, grid.y(j) + half)
            # wires as wide as the node squares, so that a route merges into few corners
            for a, b in edges:
                layer = a[0]
                half = M1_HALF if layer == 0 else M2_HALF
                x0, x1 = sorted((grid.x(a[1]), grid.x(b[1])))
                y0, y1 = sorted((grid.y(a[2]), grid.y(b[2])))
                self.add(layers[layer], x0 - half, y0 - half, x1 + half, y1 + half)
            for i, j in sorted(vias):
                self.drawing.place(self.cell, self.drawing.via("Via1"), grid.x(i), grid.y(j))
            for node in chosen:
                self._pad(net, node)

    def _pad(self, net, node):
        place = self.pad_places.get((net, node))
        if place is None:
            raise RowError("cell %s: node %s is no gate contact place of %s" % (self.cell_description.name, node, net))
        tier, piece, finger, local_row = place
        pad, link = self._pad_box(tier, piece, finger, local_row)
        self.add("GatPoly", *pad)
        self.add("GatPoly", *link)
        grid = self.grid
        # a pad of the same net that overlaps this one already holds the contact
        if any(abs(node[1] - i) <= 1 and abs(node[2] - j) <= 1 for i, j in self.contacts):
            return
        self.contacts.append((node[1], node[2]))
        self.drawing.place(self.cell, self.drawing.via("Cont"), grid.x(node[1]), grid.y(node[2]))
        self.add("Metal1", grid.x(node[1]) - M1_HALF, grid.y(node[2]) - M1_HALF,
                 grid.x(node[1]) + M1_HALF, grid.y(node[2]) + M1_HALF)

    # PINS

    def _run_box(self, length, across, i, j):
        """The wire of a straight Metal2 run of length steps from node (i, j), along a row or not."""
        grid = self.router.grid
        if across:
            return pya.Box(grid.x(i) - M2_HALF, grid.y(j) - WIRE_HALF, grid.x(i + length) + M2_HALF, grid.y(j) + WIRE_HALF)
        return pya.Box(grid.x(i) - WIRE_HALF, grid.y(j) - M2_HALF, grid.x(i) + WIRE_HALF, grid.y(j + length) + M2_HALF)

    def _pins(self):
        grid = self.router.grid
        for pin in self.cell_description.pins:
            if pin.direction in ("power", "ground"):
                boxes = self.rail_boxes.get(pin.name)
                if not boxes:
                    raise RowError("cell %s: supply %s has no rail" % (self.cell_description.name, pin.name))
                for box in boxes:
                    self.drawing.pin(self.cell, pin.name, "Metal1", box)
                    self.pins.append((pin.name, "Metal1", box))
                continue
            nodes = self.router.routes[pin.name][0]
            runs = []
            for layer, i, j in sorted(nodes):
                for di, dj in ((1, 0), (0, 1)):
                    if layer == 1 and (1, i - di, j - dj) not in nodes:
                        end = 0
                        while (1, i + (end + 1) * di, j + (end + 1) * dj) in nodes:
                            end += 1
                        runs.append((end, di, i, j))
            if not runs or max(runs)[0] < 2:
                raise RowError("cell %s: pin %s has no Metal2 run" % (self.cell_description.name, pin.name))
            box = self._run_box(*max(runs))
            self.drawing.pin(self.cell, pin.name, "Metal2", box)
            self.pins.append((pin.name, "Metal2", box))
            # every straight Metal2 run of three nodes or more, and every other Metal2 node of the
            # net, is a place for the placer's stack
            for layer, i, j in sorted(nodes):
                if layer == 1:
                    self.taps.append((pin.name, "Metal2", pya.Box(*grid.node_box(layer, i, j))))
            for length, across, i, j in sorted(runs, reverse=True):
                if length >= 2:
                    self.taps.append((pin.name, "Metal2", self._run_box(length, across, i, j)))

    # QUIET NETS

    def _quiet(self):
        """Boxes over the metal of each quiet net and over the gates that it drives, which a
        block's wires keep off."""
        quiet = set(self.cell_description.quiet)
        grid = self.grid
        boxes = []
        for net in sorted(quiet):
            for layer, i, j in sorted(self.router.routes.get(net, ((),))[0]):
                boxes.append(pya.Box(*grid.node_box(layer, i, j)))
        for tier in self.tiers:
            for side, slot, net, bottom, top in tier.strips:
                if net in quiet:
                    boxes.append(pya.Box(*self._box(tier, grid.x(slot) - STRIP_HALF, bottom, grid.x(slot) + STRIP_HALF, top)))
            for finger in tier.fingers:
                if finger.gate in quiet:
                    half = finger.length // 2
                    boxes.append(pya.Box(*self._box(tier, grid.x(finger.center) - half, N_BOTTOM,
                                                    grid.x(finger.center) + half, P_TOP)))
        self.quiet_boxes = boxes
