from dataclasses import dataclass, replace
import re

from .errors import DescriptionError
from .kit import kit as find_kit
from .units import Length

NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
DIRECTIONS = ("in", "out", "inout", "power", "ground")


def _name(value, field_name):
    if not isinstance(value, str) or not NAME.match(value):
        raise DescriptionError(field_name, "%r is not a plain name (letters, digits, underscore)" % (value,))
    return value


def _length(value, field_name, kit):
    length = value if isinstance(value, Length) else Length.parse(value, field_name, kit.grid_nm)
    if length.nm % kit.grid_nm:
        raise DescriptionError(field_name, "%s is off the %d nm grid" % (length, kit.grid_nm))
    return length


@dataclass(frozen=True)
class Mos:
    """One transistor: w is the width of one finger."""
    name: str
    model: str
    w: Length
    l: Length
    fingers: int
    d: str
    g: str
    s: str
    b: str
    kit: str = "ihp-sg13g2"

    def __post_init__(self):
        process = find_kit(self.kit)
        _name(self.name, "name")
        if self.model not in process.models:
            raise DescriptionError("model", "%r is not a device of %s (known: %s)"
                                   % (self.model, process.name, ", ".join(sorted(process.models))))
        object.__setattr__(self, "w", _length(self.w, "w", process))
        object.__setattr__(self, "l", _length(self.l, "l", process))
        if self.l.nm < process.min_l_nm:
            raise DescriptionError("l", "%d nm is under the kit minimum of %d nm" % (self.l.nm, process.min_l_nm))
        if self.w.nm < process.min_w_nm:
            raise DescriptionError("w", "%d nm is under the kit minimum of %d nm" % (self.w.nm, process.min_w_nm))
        if self.w.nm < process.narrow_finger_nm and self.w.nm % process.narrow_step_nm:
            raise DescriptionError("w", "a finger under %d nm must be a multiple of %d nm, not %d nm"
                                   % (process.narrow_finger_nm, process.narrow_step_nm, self.w.nm))
        if isinstance(self.fingers, bool) or not isinstance(self.fingers, int) or self.fingers < 1:
            raise DescriptionError("fingers", "must be a whole number of at least 1, not %r" % (self.fingers,))
        for terminal in ("d", "g", "s", "b"):
            _name(getattr(self, terminal), terminal)

    @property
    def polarity(self):
        return find_kit(self.kit).models[self.model]

    @property
    def bulk(self):
        return self.b

    @property
    def total_width(self):
        return self.w * self.fingers

    def terminals(self):
        return (("d", self.d), ("g", self.g), ("s", self.s), ("b", self.b))


@dataclass(frozen=True)
class Res:
    """A poly resistor between nets a and b, drawn in bends + 1 legs of length l each, as the kit's PCell."""
    name: str
    model: str
    w: Length
    l: Length
    bends: int
    a: str
    b: str
    bulk: str
    kit: str = "ihp-sg13g2"

    def __post_init__(self):
        process = find_kit(self.kit)
        _name(self.name, "name")
        if self.model not in process.resistors:
            raise DescriptionError("model", "%r is not a resistor of %s (known: %s)"
                                   % (self.model, process.name, ", ".join(sorted(process.resistors))))
        object.__setattr__(self, "w", _length(self.w, "w", process))
        object.__setattr__(self, "l", _length(self.l, "l", process))
        min_w, min_l = process.resistors[self.model]
        if self.w.nm < min_w:
            raise DescriptionError("w", "%d nm is under the %s minimum of %d nm" % (self.w.nm, self.model, min_w))
        if isinstance(self.bends, bool) or not isinstance(self.bends, int) or self.bends < 0:
            raise DescriptionError("bends", "must be a whole number of at least 0, not %r" % (self.bends,))
        if self.bends % 2 == 0:
            raise DescriptionError("bends", "an even count of bends puts the ends on opposite sides; use an odd count")
        if self.l.nm < min_l:
            raise DescriptionError("l", "a leg of %d nm is under the %s minimum of %d nm" % (self.l.nm, self.model, min_l))
        for terminal in ("a", "b", "bulk"):
            _name(getattr(self, terminal), terminal)

    polarity = "r"
    fingers = 1        # one PCell, one unit in the row

    def terminals(self):
        return (("a", self.a), ("b", self.b), ("bulk", self.bulk))


@dataclass(frozen=True)
class Pin:
    """A port of the cell, on the net of the same name."""
    name: str
    direction: str

    def __post_init__(self):
        _name(self.name, "pin name")
        if self.direction not in DIRECTIONS:
            raise DescriptionError("direction", "%r for pin %s is not one of %s" % (self.direction, self.name, ", ".join(DIRECTIONS)))

    @property
    def net(self):
        return self.name


@dataclass(frozen=True)
class Instance:
    """A subcell placed once. Repeat the instance for more; there is no multiplier."""
    name: str
    cell: "Cell"
    nets: tuple
    multiplier: int = 1

    def __post_init__(self):
        _name(self.name, "instance name")
        if not isinstance(self.cell, Cell):
            raise DescriptionError("cell", "instance %s names no described subcell (%r)" % (self.name, self.cell))
        if self.multiplier != 1:
            raise DescriptionError("multiplier", "instance %s has m=%r; ngspice can drop m= on a subcircuit, so repeat the instance"
                                   % (self.name, self.multiplier))
        object.__setattr__(self, "nets", tuple(self.nets))
        if len(self.nets) != len(self.cell.pins):
            raise DescriptionError("nets", "instance %s gives %d nets for the %d pins of %s"
                                   % (self.name, len(self.nets), len(self.cell.pins), self.cell.name))
        for net in self.nets:
            _name(net, "instance net")


@dataclass(frozen=True)
class Unit:
    """Part of a device drawn as one PCell: the layout splits a device into units."""
    device: str
    fingers: int


@dataclass(frozen=True)
class Rows:
    """Order of units in the NMOS row (bottom) and the PMOS row (top)."""
    nmos: tuple
    pmos: tuple


RING_KINDS = {"substrate": "ground", "well": "power"}


@dataclass(frozen=True)
class GuardRing:
    """A closed ring around the whole cell: P+ in the substrate tied to a ground pin, or N+ in an
    N-well tied to a power pin. width is that of its diffusion."""
    kind: str
    net: str
    width: Length = "0.6u"
    kit: str = "ihp-sg13g2"

    def __post_init__(self):
        process = find_kit(self.kit)
        if self.kind not in RING_KINDS:
            raise DescriptionError("kind", "%r is not a ring kind (known: %s)" % (self.kind, ", ".join(RING_KINDS)))
        _name(self.net, "net")
        object.__setattr__(self, "width", _length(self.width, "width", process))
        least = process.rule("ring.w")
        if self.width.nm < least:
            raise DescriptionError("width", "%d nm is under the least ring width of %d nm" % (self.width.nm, least))


@dataclass(frozen=True)
class Cell:
    name: str
    pins: tuple
    devices: tuple = ()
    instances: tuple = ()
    rows: Rows = None
    kit: str = "ihp-sg13g2"
    floorplan: tuple = None        # rows of instance names, bottom row first, each left to right
    rings: tuple = ()
    tiers: tuple = None            # Rows of each tier of a taller row cell, bottom first
    first_flipped: bool = False    # the bottom tier has vdd at its bottom edge
    quiet: tuple = ()              # nets that a placing block routes over only where it must

    def __post_init__(self):
        find_kit(self.kit)
        _name(self.name, "cell name")
        object.__setattr__(self, "pins", tuple(self.pins))
        object.__setattr__(self, "devices", tuple(self.devices))
        object.__setattr__(self, "instances", tuple(self.instances))
        if not self.pins:
            raise DescriptionError("pins", "cell %s has no pins" % self.name)
        for item in self.pins:
            if not isinstance(item, Pin):
                raise DescriptionError("pins", "cell %s: %r is not a Pin" % (self.name, item))

        # unique names
        self._unique("pin", [pin.name for pin in self.pins])
        self._unique("device or instance", [item.name for item in self.devices + self.instances])
        for device in self.devices:
            if not isinstance(device, (Mos, Res)):
                raise DescriptionError("devices", "cell %s: %r is not a device" % (self.name, device))
            if device.kit != self.kit:
                raise DescriptionError("kit", "device %s is of %s in a cell of %s" % (device.name, device.kit, self.kit))

        # connectivity
        uses = self.net_uses()
        for pin in self.pins:
            if pin.net not in uses:
                raise DescriptionError("pins", "pin %s of %s is on no device or instance" % (pin.name, self.name))
        ported = {pin.net for pin in self.pins}
        # a subcell's output or inout is driven inside it, so it may end there (the starved node)
        driven = {"%s.%s" % (instance.name, pin.name) for instance in self.instances
                  for pin in instance.cell.pins if pin.direction != "in"}
        for net, terminals in uses.items():
            if net in ported:
                continue
            if len(terminals) < 2 and terminals[0] not in driven:
                raise DescriptionError("nets", "net %s of %s is floating: only %s touches it" % (net, self.name, terminals[0]))
            if all(terminal.endswith((".g", ".bulk")) for terminal in terminals):
                raise DescriptionError("nets", "net %s of %s is floating: it reaches gates only (%s)" % (net, self.name, ", ".join(terminals)))

        if self.rows is None:
            object.__setattr__(self, "rows", Rows(
                tuple(Unit(device.name, device.fingers) for device in self.devices if device.polarity in "nr"),
                tuple(Unit(device.name, device.fingers) for device in self.devices if device.polarity == "p")))
        self._check_rows()
        self._check_tiers()
        self._check_floorplan()
        self._check_rings()
        self._check_quiet()

    def _check_floorplan(self):
        if self.floorplan is None:
            return
        rows = tuple(tuple(row) for row in self.floorplan)
        object.__setattr__(self, "floorplan", rows)
        if self.devices:
            raise DescriptionError("floorplan", "cell %s places subcells but also holds devices of its own" % self.name)
        placed = [name for row in rows for name in row]
        if not rows or any(not row for row in rows):
            raise DescriptionError("floorplan", "cell %s has an empty row" % self.name)
        # a cell of several tiers is named in each row that it covers, which must follow each other
        for row in rows:
            self._unique("placed instance", row)
        for name in set(placed):
            covered = [index for index, row in enumerate(rows) if name in row]
            if covered != list(range(covered[0], covered[0] + len(covered))):
                raise DescriptionError("placed instance", "cell %s places %s in rows that do not follow each other"
                                       % (self.name, name))
        placed = list(dict.fromkeys(placed))
        instances = {instance.name: instance for instance in self.instances}
        # INSTANCE/SUBCELL places a subcell of a placed instance in these rows, which flattens
        # the instance into them
        opened = {}
        for name in placed:
            outer, _, inner = name.partition("/")
            if outer not in instances:
                raise DescriptionError("floorplan", "cell %s places %s, which it does not hold" % (self.name, name))
            if inner:
                cell = instances[outer].cell
                if cell.floorplan is None or inner not in {instance.name for instance in cell.instances}:
                    raise DescriptionError("floorplan", "cell %s places %s, which %s does not place"
                                           % (self.name, name, outer))
                opened.setdefault(outer, set()).add(inner)
        for outer, inners in opened.items():
            if outer in placed:
                raise DescriptionError("floorplan", "cell %s places %s whole and in parts" % (self.name, outer))
            missing = sorted({instance.name for instance in instances[outer].cell.instances} - inners)
            if missing:
                raise DescriptionError("floorplan", "cell %s does not place %s/%s" % (self.name, outer, missing[0]))
        unplaced = sorted(set(instances) - set(placed) - set(opened))
        if unplaced:
            raise DescriptionError("floorplan", "cell %s does not place instance %s" % (self.name, unplaced[0]))

    def _check_quiet(self):
        object.__setattr__(self, "quiet", tuple(self.quiet))
        nets = {net for device in self.devices for _, net in device.terminals()}
        for net in self.quiet:
            if net not in nets:
                raise DescriptionError("quiet", "cell %s: quiet net %s is on none of its devices" % (self.name, net))

    def _check_rings(self):
        object.__setattr__(self, "rings", tuple(self.rings))
        directions = {pin.name: pin.direction for pin in self.pins}
        for ring in self.rings:
            if not isinstance(ring, GuardRing):
                raise DescriptionError("rings", "cell %s: %r is not a GuardRing" % (self.name, ring))
            if ring.kit != self.kit:
                raise DescriptionError("kit", "ring on %s is of %s in a cell of %s" % (ring.net, ring.kit, self.kit))
            if ring.net not in directions:
                raise DescriptionError("rings", "cell %s: ring net %s is not a pin of the cell" % (self.name, ring.net))
            if directions[ring.net] != RING_KINDS[ring.kind]:
                raise DescriptionError("rings", "cell %s: a %s ring ties to a %s pin, and %s is %s"
                                       % (self.name, ring.kind, RING_KINDS[ring.kind], ring.net, directions[ring.net]))
        self._unique("ring kind", [ring.kind for ring in self.rings])

    def _unique(self, what, names):
        # SPICE folds case, so MNa and MNA are one device to ngspice
        seen = set()
        for name in names:
            if name.lower() in seen:
                raise DescriptionError(what, "%s is used twice in cell %s" % (name, self.name))
            seen.add(name.lower())

    def _check_rows(self):
        devices = {device.name: device for device in self.devices}
        drawn = {}
        for polarity, row in (("n", self.rows.nmos), ("p", self.rows.pmos)):
            for unit in row:
                device = devices.get(unit.device)
                if device is None:
                    raise DescriptionError("rows", "cell %s draws %s, which it does not hold" % (self.name, unit.device))
                if device.polarity != polarity and not (device.polarity == "r" and polarity == "n"):
                    raise DescriptionError("rows", "cell %s draws %s in the wrong row" % (self.name, unit.device))
                if isinstance(unit.fingers, bool) or not isinstance(unit.fingers, int) or unit.fingers < 1:
                    raise DescriptionError("rows", "unit of %s has %r fingers" % (unit.device, unit.fingers))
                drawn[unit.device] = drawn.get(unit.device, 0) + unit.fingers
        for device in self.devices:
            if drawn.get(device.name, 0) != device.fingers:
                raise DescriptionError("rows", "cell %s draws %d of the %d fingers of %s"
                                       % (self.name, drawn.get(device.name, 0), device.fingers, device.name))

    def _check_tiers(self):
        if self.tiers is None:
            return
        object.__setattr__(self, "tiers", tuple(self.tiers))
        drawn = {}
        for tier in self.tiers:
            if not isinstance(tier, Rows):
                raise DescriptionError("tiers", "cell %s: %r is not a Rows" % (self.name, tier))
            for unit in tier.nmos + tier.pmos:
                drawn[unit.device] = drawn.get(unit.device, 0) + unit.fingers
        for device in self.devices:
            if drawn.get(device.name, 0) != device.fingers:
                raise DescriptionError("tiers", "cell %s draws %d of the %d fingers of %s in its tiers"
                                       % (self.name, drawn.get(device.name, 0), device.fingers, device.name))
        unknown = sorted(set(drawn) - {device.name for device in self.devices})
        if unknown:
            raise DescriptionError("tiers", "cell %s draws %s, which it does not hold" % (self.name, unknown[0]))

    def net_uses(self):
        """Every net with the terminals on it, as 'device.terminal' or 'instance.pin'."""
        uses = {}
        for device in self.devices:
            for terminal, net in device.terminals():
                uses.setdefault(net, []).append("%s.%s" % (device.name, terminal))
        for instance in self.instances:
            for pin, net in zip(instance.cell.pins, instance.nets):
                uses.setdefault(net, []).append("%s.%s" % (instance.name, pin.name))
        return uses

    @property
    def nets(self):
        return tuple(sorted(self.net_uses()))

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise KeyError(name)

    def flattened(self):
        """The same cell with every instance replaced by its devices, named INSTANCE_NAME."""
        if not self.instances:
            return self
        devices = list(self.devices)
        for instance in self.instances:
            inner = instance.cell.flattened()
            outer = {pin.name: net for pin, net in zip(inner.pins, instance.nets)}
            rename = lambda net: outer.get(net, "%s_%s" % (instance.name, net))
            for device in inner.devices:
                changes = {terminal: rename(net) for terminal, net in device.terminals()}
                devices.append(replace(device, name="%s_%s" % (instance.name, device.name), **changes))
        return Cell(self.name, self.pins, devices, kit=self.kit)

    def subcells(self):
        """Every cell below this one, each once, leaves first."""
        found = []
        for instance in self.instances:
            for cell in instance.cell.subcells() + [instance.cell]:
                if cell not in found:
                    found.append(cell)
        return found
