import pytest

from prairie.cells import decoder2, decoder_onehot, delay_path, tap_select
from prairie.description import Cell, Instance, Mos, Pin, Res
from prairie.errors import DescriptionError
from prairie.gates import nand2, nor2, transmission_gate
from prairie.netlist import subckt
from prairie.primitives import NMOS, PMOS, current_mirror, delay_chain, inverter, tapped_chain
from prairie.units import Length


def res(name="R1", model="rppd", w="0.5u", l="1u", bends=1, a="a", b="b", bulk="vss", **options):
    return Res(name, model, w, l, bends, a, b, bulk, **options)


def refusal(build):
    with pytest.raises(DescriptionError) as error:
        build()
    return error.value


def buffer():
    leaf = inverter("inv", nmos=[("1u", "0.13u", 1)], pmos=[("2u", "0.13u", 1)])
    pins = [Pin("a", "in"), Pin("y", "out"), Pin("vdd", "power"), Pin("vss", "ground")]
    instances = [Instance("I0", leaf, ("a", "mid", "vdd", "vss")),
                 Instance("I1", leaf, ("mid", "y", "vdd", "vss"))]
    return Cell("buffer", pins, instances=instances)


def stack(devices, output, rail):
    """'parallel' when each device joins output to rail, 'series' when two meet on a middle net."""
    ends = sorted((device.d, device.s) for device in devices)
    if ends == [(output, rail)] * len(devices):
        return "parallel"
    first, second = devices
    middle = {first.d, first.s} & {second.d, second.s}
    if len(middle) == 1 and {first.d, first.s} ^ {second.d, second.s} == {output, rail}:
        return "series"
    return "neither"


def levels(cell, inputs):
    """Switch-level values of every driven net, and the rails each net reaches at the end."""
    known = {"vdd": 1, "vss": 0, **inputs}
    while True:
        links = {}
        for device in cell.devices:
            gate = known.get(device.g)
            if gate is None or gate != (device.polarity == "n"):
                continue
            links.setdefault(device.d, set()).add(device.s)
            links.setdefault(device.s, set()).add(device.d)

        # rails reached through conducting channels
        reached = {}
        for net in set(cell.nets) - {"vdd", "vss"} - set(inputs):
            seen, todo = {net}, [net]
            while todo:
                current = todo.pop()
                for other in links.get(current, ()) if current not in ("vdd", "vss") else ():
                    if other not in seen:
                        seen.add(other)
                        todo.append(other)
            reached[net] = seen & {"vdd", "vss"}

        found = {"vdd": 1, "vss": 0, **inputs}
        for net, rails in reached.items():
            assert rails != {"vdd", "vss"}, "%s fights with inputs %s" % (net, inputs)
            if rails:
                found[net] = int(rails == {"vdd"})
        if found == known:
            return known, reached
        known = found


# RESISTOR WIDTH

def test_res_w_under_minimum():
    error = refusal(lambda: res(w="0.495u"))
    assert error.field == "w"


def test_res_w_at_minimum():
    assert res(w="0.5u").w == Length(500)


def test_res_w_garbled():
    error = refusal(lambda: res(w="wide"))
    assert error.field == "w"


# RESISTOR LEG

def test_rppd_leg_under_minimum():
    error = refusal(lambda: res(l="0.495u"))
    assert error.field == "l"


def test_rppd_leg_at_minimum():
    assert res(l="0.5u").l == Length(500)


def test_rhigh_leg_under_minimum():
    error = refusal(lambda: res(model="rhigh", l="0.955u"))
    assert error.field == "l"


def test_rhigh_leg_at_minimum():
    assert res(model="rhigh", l="0.96u").l == Length(960)


# RESISTOR BENDS

@pytest.mark.parametrize("bends", [2, 0, -1, True, 1.0])
def test_res_bends_refused(bends):
    error = refusal(lambda: res(bends=bends))
    assert error.field == "bends"


@pytest.mark.parametrize("bends", [1, 3])
def test_res_bends_odd(bends):
    assert res(bends=bends).bends == bends


# RESISTOR MODEL AND KIT

def test_res_unknown_model():
    error = refusal(lambda: res(model="rsil_typo"))
    assert error.field == "model"


def test_res_unknown_kit():
    error = refusal(lambda: res(kit="nokit"))
    assert error.field == "kit"


# RESISTOR IN A CELL

def test_res_cell_is_legal():
    devices = [res("R1", a="a", b="mid"), res("R2", a="mid", b="vss")]
    cell = Cell("divider", [Pin("a", "in"), Pin("vss", "ground")], devices)
    assert sorted(cell.net_uses()["mid"]) == ["R1.b", "R2.a"]
    assert [unit.device for unit in cell.rows.nmos] == ["R1", "R2"]


def test_net_on_res_bulk_and_gate_floats():
    devices = [res("R1", a="a", b="vss", bulk="well"),
               Mos("MN", NMOS, "1u", "0.13u", 1, "y", "well", "vss", "vss")]
    pins = [Pin("a", "in"), Pin("y", "out"), Pin("vss", "ground")]
    error = refusal(lambda: Cell("tied", pins, devices))
    assert error.field == "nets"
    assert "well" in error.rule and "gates only" in error.rule


# RESISTOR NETLIST

def test_res_netlist_line():
    device = res("R1", l="1.205u", bends=3, a="a", b="b", bulk="bulk")
    cell = Cell("rcell", [Pin("a", "inout"), Pin("b", "inout"), Pin("bulk", "ground")], [device])
    lines = subckt(cell).splitlines()
    assert lines[1] == "XR1 a b bulk rppd w=0.5u l=1.205u b=3"


# FLATTENING

def test_delay_path_flattened_has_devices_only():
    flat = delay_path().flattened()
    assert flat.instances == ()
    prefixes = ("DEC_", "ST_", "RES_", "BIAS_")
    assert all(device.name.startswith(prefixes) for device in flat.devices)


def test_delay_path_flattened_count():
    cell = delay_path()
    total = sum(len(instance.cell.flattened().devices) for instance in cell.instances)
    assert len(cell.flattened().devices) == total


def test_delay_path_flattened_nets():
    cell = delay_path()
    flat = cell.flattened()
    assert "BIAS_vbn" in flat.nets and "vbn" not in flat.nets
    assert "ibias" in flat.nets and "BIAS_ibias" not in flat.nets
    for instance in cell.instances:
        outer = {pin.name: net for pin, net in zip(instance.cell.pins, instance.nets)}
        for device in instance.cell.flattened().devices:
            copy = flat.device("%s_%s" % (instance.name, device.name))
            for (terminal, net), (_, flat_net) in zip(device.terminals(), copy.terminals()):
                assert flat_net == outer.get(net, "%s_%s" % (instance.name, net)), (copy.name, terminal)


def test_leaf_flattens_to_itself():
    cell = decoder2()
    assert cell.flattened() is cell


def test_two_levels_flatten_with_both_prefixes():
    pins = [Pin("din", "in"), Pin("dout", "out"), Pin("vdd", "power"), Pin("vss", "ground")]
    top = Cell("top", pins, instances=[Instance("B", buffer(), ("din", "dout", "vdd", "vss"))])
    flat = top.flattened()
    assert sorted(device.name for device in flat.devices) == ["B_I0_MN0", "B_I0_MP0", "B_I1_MN0", "B_I1_MP0"]
    assert (flat.device("B_I0_MN0").g, flat.device("B_I0_MN0").d) == ("din", "B_mid")
    assert (flat.device("B_I1_MN0").g, flat.device("B_I1_MN0").d) == ("B_mid", "dout")
    assert flat.device("B_I1_MP0").s == "vdd"


# CURRENT MIRROR

def test_nmos_mirror_devices():
    cell = current_mirror("mirror", NMOS, "1u", "0.5u", 1, 4)
    reference, output = cell.device("MREF"), cell.device("MOUT")
    assert (reference.d, reference.g, reference.s) == ("g", "g", "s")
    assert (output.d, output.g, output.s) == ("d", "g", "s")
    dummies = [device for device in cell.devices if device.name not in ("MREF", "MOUT")]
    assert len(dummies) == 2
    assert all(net == "vss" for device in dummies for _, net in device.terminals())


def test_nmos_mirror_rows():
    cell = current_mirror("mirror", NMOS, "1u", "0.5u", 1, 4, dummies=2)
    row = cell.rows.nmos
    assert [unit.device for unit in row] == ["MDUML", "MOUT", "MOUT", "MREF", "MOUT", "MOUT", "MDUMR"]
    assert (row[0].fingers, row[-1].fingers) == (2, 2)
    assert all(unit.fingers == 1 for unit in row[1:-1])
    assert cell.rows.pmos == ()


def test_pmos_mirror_dummies_on_vdd():
    cell = current_mirror("mirror", PMOS, "1u", "0.5u", 1, 4)
    for name in ("MDUML", "MDUMR"):
        assert all(net == "vdd" for _, net in cell.device(name).terminals())
    assert [unit.device for unit in cell.rows.pmos] == ["MDUML", "MOUT", "MOUT", "MREF", "MOUT", "MOUT", "MDUMR"]
    assert cell.rows.nmos == ()


def test_mirror_without_dummies():
    error = refusal(lambda: current_mirror("mirror", NMOS, "1u", "0.5u", 1, 4, dummies=0))
    assert error.field == "dummies"


def test_mirror_unknown_model():
    error = refusal(lambda: current_mirror("mirror", "sg13_hv_nmos_typo", "1u", "0.5u", 1, 4))
    assert error.field == "model"


# DELAY CHAIN

def test_delay_chain_devices_and_pins():
    cell = delay_chain("chain", "1u", "2u", 3)
    assert len(cell.devices) == 12
    assert [pin.name for pin in cell.pins] == ["a", "t1", "t2", "t3", "vdd", "vss"]


def test_delay_chain_taps():
    cell = delay_chain("chain", "1u", "2u", 3)
    previous = "a"
    for index in range(1, 4):
        first = [cell.device("MN%da" % index), cell.device("MP%da" % index)]
        second = [cell.device("MN%db" % index), cell.device("MP%db" % index)]
        middle = first[0].d
        assert all(device.g == previous and device.d == middle for device in first)
        assert all(device.g == middle and device.d == "t%d" % index for device in second)
        previous = "t%d" % index


@pytest.mark.parametrize("units", [0, True])
def test_delay_chain_without_units(units):
    error = refusal(lambda: delay_chain("chain", "1u", "2u", units))
    assert error.field == "units"


def test_tapped_chain_taps_and_dummy():
    cell = tapped_chain("chain", "2u", "4u", 3)
    assert [pin.name for pin in cell.pins] == ["a", "t0", "t1", "t2", "t3", "vdd", "vss"]
    assert len(cell.devices) == 16
    assert all(device.g == "a" and device.d == "t0" for device in (cell.device("MN0"), cell.device("MP0")))
    for index in range(1, 4):
        assert cell.device("MN%da" % index).g == "t%d" % (index - 1)
        assert cell.device("MN%db" % index).d == "t%d" % index
    # the dummy loads t3 as unit 3's first inverter loads t2
    assert cell.device("MND").g == "t3" and cell.device("MPD").w == cell.device("MP3a").w


@pytest.mark.parametrize("units", [0, False])
def test_tapped_chain_without_units(units):
    error = refusal(lambda: tapped_chain("chain", "2u", "4u", units))
    assert error.field == "units"


# GATES

def test_nand2_stacks():
    devices = nand2("X", "a", "b", "y", "1u", "2u")
    assert len(devices) == 4
    assert stack([device for device in devices if device.polarity == "n"], "y", "vss") == "series"
    assert stack([device for device in devices if device.polarity == "p"], "y", "vdd") == "parallel"


def test_nor2_stacks():
    devices = nor2("X", "a", "b", "y", "1u", "2u")
    assert len(devices) == 4
    assert stack([device for device in devices if device.polarity == "n"], "y", "vss") == "parallel"
    assert stack([device for device in devices if device.polarity == "p"], "y", "vdd") == "series"


def test_stack_helper_sees_a_broken_chain():
    devices = nand2("X", "a", "b", "y", "1u", "2u")
    broken = [devices[0], Mos("MNXb", NMOS, "1u", "0.13u", 1, "other", "b", "vss", "vss")]
    assert stack(broken, "y", "vss") == "neither"


def test_transmission_gate_enables():
    devices = transmission_gate("T", "a", "y", "en", "enb", "1u", "2u")
    (nmos,) = [device for device in devices if device.polarity == "n"]
    (pmos,) = [device for device in devices if device.polarity == "p"]
    assert nmos.g == "en" and pmos.g == "enb"
    assert {nmos.d, nmos.s} == {pmos.d, pmos.s} == {"a", "y"}


# DECODER

def decode(cell, code):
    """Levels of a decoder at a code, each output driven by exactly one path."""
    known, reached = levels(cell, {"sel0": code & 1, "sel1": code >> 1})
    for pin in cell.pins:
        if pin.direction == "out":
            assert len(reached[pin.net]) == 1, (code, pin.net, reached[pin.net])
    return known


@pytest.mark.parametrize("code", range(4))
def test_decoder2_thermometer(code):
    known = decode(decoder2(), code)
    for level in (1, 2, 3):
        assert known["thb%d" % level] == int(code < level), (code, level)


@pytest.mark.parametrize("code", range(4))
def test_path_banks_follow_the_code(code):
    path = delay_path()
    instances = [instance for instance in path.instances if instance.name in ("DEC", "ST")]
    pins = [Pin("sel0", "in"), Pin("sel1", "in"), Pin("clkb", "in"), Pin("ibias", "inout"), Pin("dlb", "out"),
            Pin("vdd", "power"), Pin("vss", "ground")]
    cell = Cell("banks", pins, (), instances).flattened()
    known, _ = levels(cell, {"sel0": code & 1, "sel1": code >> 1, "clkb": 1, "ibias": 1})
    for level in (1, 2, 3):
        assert known["ST_b%d" % level] == int(code >= level), (code, level)


@pytest.mark.parametrize("code", range(4))
def test_decoder_onehot(code):
    known = decode(decoder_onehot(), code)
    for line in range(4):
        assert known["e%d" % line] == int(code == line), (code, line)
        assert known["eb%d" % line] == 1 - known["e%d" % line], (code, line)


# TAP SELECTOR

@pytest.mark.parametrize("code", range(4))
@pytest.mark.parametrize("level", (0, 1))
def test_tap_select_passes_only_its_tap(code, level):
    cell = tap_select()
    enables = {"e%d" % tap: int(tap == code) for tap in range(4)}
    enables.update({"eb%d" % tap: int(tap != code) for tap in range(4)})
    # every other tap at the opposite level, so a leaking branch would fight
    taps = {"t%d" % tap: level if tap == code else 1 - level for tap in range(4)}
    known, reached = levels(cell, {**enables, **taps})
    assert known["y"] == 1 - level
    assert len(reached["y"]) == 1
    devices = [Mos("MN", NMOS, "1u", "0.13u", 1, "y", "a", "vss", "vss"),
               Mos("MP", PMOS, "2u", "0.13u", 1, "y", "b", "vdd", "vdd")]
    pins = [Pin("a", "in"), Pin("b", "in"), Pin("y", "out"), Pin("vdd", "power"), Pin("vss", "ground")]
    with pytest.raises(AssertionError):
        levels(Cell("fight", pins, devices), {"a": 1, "b": 0})
