from .description import Cell, Mos, Pin, Rows, Unit
from .errors import DescriptionError

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"


def _stack(prefix, model, stack, top, bottom, gate, bulk):
    """Devices in series from the output (top) to the rail (bottom)."""
    if not stack:
        raise DescriptionError("stack", "an inverter needs at least one device in each stack")
    devices = []
    for index, entry in enumerate(stack):
        if len(entry) not in (3, 4):
            raise DescriptionError("stack", "%r is not (w, l, fingers) or (w, l, fingers, gate)" % (entry,))
        w, l, fingers = entry[:3]
        gate_net = entry[3] if len(entry) == 4 else gate
        drain = top if index == 0 else "%s%d" % (prefix.lower(), index)
        source = bottom if index == len(stack) - 1 else "%s%d" % (prefix.lower(), index + 1)
        devices.append(Mos("%s%d" % (prefix, index), model, w, l, fingers, drain, gate_net, source, bulk))
    return devices


def inverter(name, nmos, pmos, input_name="a", output_name="y"):
    """An inverter whose NMOS and PMOS sides are stacks, each a list of (w, l, fingers[, gate])."""
    devices = (_stack("MN", NMOS, nmos, output_name, "vss", input_name, "vss")
               + _stack("MP", PMOS, pmos, output_name, "vdd", input_name, "vdd"))
    gates = []
    for device in devices:
        if device.g not in gates and device.g not in (input_name, "vdd", "vss"):
            gates.append(device.g)
    pins = [Pin(input_name, "in")] + [Pin(gate, "in") for gate in gates]
    pins += [Pin(output_name, "out"), Pin("vdd", "power"), Pin("vss", "ground")]
    return Cell(name, pins, devices)


ARRANGEMENTS = {
    "interdigitated": "AB",
    "common_centroid": "ABBA",
}


def matched_pair(name, model, w, l, fingers, arrangement="common_centroid", cross_coupled=False):
    """Two equal devices A and B split into one-finger units in the given order.

    A plain pair shares its source (pin s). A cross-coupled pair has each gate on the
    other drain, the sources on the rail, and pins a and b for the two drains.
    """
    if arrangement not in ARRANGEMENTS:
        raise DescriptionError("arrangement", "%r is not one of %s" % (arrangement, ", ".join(ARRANGEMENTS)))
    pattern = ARRANGEMENTS[arrangement]
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1 or (2 * fingers) % len(pattern):
        raise DescriptionError("fingers", "%r fingers a device do not fill the %s pattern %s"
                               % (fingers, arrangement, pattern))
    polarity = {NMOS: "n", PMOS: "p"}.get(model)
    if polarity is None:
        raise DescriptionError("model", "%r is not a device of the matched pair" % (model,))
    rail = "vss" if polarity == "n" else "vdd"
    if cross_coupled:
        devices = [Mos("MA", model, w, l, fingers, "a", "b", rail, rail),
                   Mos("MB", model, w, l, fingers, "b", "a", rail, rail)]
        pins = [Pin("a", "inout"), Pin("b", "inout")]
    else:
        devices = [Mos("MA", model, w, l, fingers, "da", "ga", "s", rail),
                   Mos("MB", model, w, l, fingers, "db", "gb", "s", rail)]
        pins = [Pin("ga", "in"), Pin("gb", "in"), Pin("da", "out"), Pin("db", "out"), Pin("s", "inout")]
    pins.append(Pin(rail, "ground" if rail == "vss" else "power"))
    order = (pattern * (2 * fingers // len(pattern)))
    units = tuple(Unit("M" + letter, 1) for letter in order)
    rows = Rows(units, ()) if polarity == "n" else Rows((), units)
    return Cell(name, pins, devices, rows=rows)


def delay_chain(name, unit_nmos, unit_pmos, units):
    """Units of two inverters each, with a tap after every unit (pins t1 to tN)."""
    from .gates import inv
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise DescriptionError("units", "%r is not a whole number of at least 1" % (units,))
    devices = []
    previous = "a"
    for index in range(1, units + 1):
        middle, tap = "m%d" % index, "t%d" % index
        devices += inv("%da" % index, previous, middle, unit_nmos, unit_pmos)
        devices += inv("%db" % index, middle, tap, unit_nmos, unit_pmos)
        previous = tap
    pins = [Pin("a", "in")] + [Pin("t%d" % index, "out") for index in range(1, units + 1)]
    return Cell(name, pins + [Pin("vdd", "power"), Pin("vss", "ground")], devices)


def tapped_chain(name, unit_nmos, unit_pmos, units):
    """An inverter from a to tap t0, then units of two inverters with a tap after each (t1 to tN),
    and a dummy inverter that loads tN as the next unit loads the taps before it."""
    from .gates import inv
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise DescriptionError("units", "%r is not a whole number of at least 1" % (units,))
    devices = inv("0", "a", "t0", unit_nmos, unit_pmos)
    for index in range(1, units + 1):
        middle = "m%d" % index
        devices += inv("%da" % index, "t%d" % (index - 1), middle, unit_nmos, unit_pmos)
        devices += inv("%db" % index, middle, "t%d" % index, unit_nmos, unit_pmos)
    devices += inv("D", "t%d" % units, "md", unit_nmos, unit_pmos)
    pins = [Pin("a", "in")] + [Pin("t%d" % index, "out") for index in range(units + 1)]
    return Cell(name, pins + [Pin("vdd", "power"), Pin("vss", "ground")], devices)


def current_mirror(name, model, w, l, reference_fingers, output_fingers, dummies=1):
    """Reference diode g and output d on a common source s, with dummies at both ends tied to the rail."""
    polarity = {NMOS: "n", PMOS: "p"}.get(model)
    if polarity is None:
        raise DescriptionError("model", "%r is not a device of the current mirror" % (model,))
    if isinstance(dummies, bool) or not isinstance(dummies, int) or dummies < 1:
        raise DescriptionError("dummies", "a mirror keeps at least one dummy at each end, not %r" % (dummies,))
    rail = "vss" if polarity == "n" else "vdd"
    devices = [Mos("MREF", model, w, l, reference_fingers, "g", "g", "s", rail),
               Mos("MOUT", model, w, l, output_fingers, "d", "g", "s", rail),
               Mos("MDUML", model, w, l, dummies, rail, rail, rail, rail),
               Mos("MDUMR", model, w, l, dummies, rail, rail, rail, rail)]
    # equal one-finger units, the reference in the middle of the outputs, so that edges and
    # gradients fall alike on both sides of the ratio
    half = output_fingers // 2
    units = ((Unit("MDUML", dummies),) + tuple(Unit("MOUT", 1) for _ in range(half))
             + tuple(Unit("MREF", 1) for _ in range(reference_fingers))
             + tuple(Unit("MOUT", 1) for _ in range(output_fingers - half)) + (Unit("MDUMR", dummies),))
    rows = Rows(units, ()) if polarity == "n" else Rows((), units)
    pins = [Pin("d", "out"), Pin("g", "inout"), Pin("s", "inout"),
            Pin(rail, "ground" if rail == "vss" else "power")]
    return Cell(name, pins, devices, rows=rows)
