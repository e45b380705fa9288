import pytest

import prairie.kit
from prairie.description import Cell, Instance, Mos, Pin, Rows, Unit
from prairie.errors import DescriptionError
from prairie.primitives import NMOS, PMOS, inverter, matched_pair
from prairie.units import Length


def nmos(name="MN", w="1u", l="0.13u", fingers=1, d="y", g="a", s="vss", b="vss", **options):
    return Mos(name, NMOS, w, l, fingers, d, g, s, b, **options)


def pmos(name="MP", w="2u", l="0.13u", fingers=1, d="y", g="a", s="vdd", b="vdd", **options):
    return Mos(name, PMOS, w, l, fingers, d, g, s, b, **options)


def inverter_pins():
    return [Pin("a", "in"), Pin("y", "out"), Pin("vdd", "power"), Pin("vss", "ground")]


def refusal(build):
    with pytest.raises(DescriptionError) as error:
        build()
    return error.value


# MOS LENGTH

def test_l_under_minimum():
    error = refusal(lambda: nmos(l="0.125u"))
    assert error.field == "l"
    assert "minimum" in error.rule


def test_l_at_minimum():
    assert nmos(l="0.13u").l == Length(130)


def test_l_off_grid():
    error = refusal(lambda: nmos(l="0.132u"))
    assert error.field == "l"
    assert "grid" in error.rule


# MOS WIDTH

def test_w_under_minimum():
    error = refusal(lambda: nmos(w="0.145u"))
    assert error.field == "w"
    assert "minimum" in error.rule


def test_w_at_minimum():
    assert nmos(w="0.15u").w == Length(150)


def test_w_narrow_finger_off_step():
    error = refusal(lambda: nmos(w="0.155u"))
    assert error.field == "w"
    assert "multiple of 10 nm" in error.rule


def test_w_narrow_finger_on_step():
    assert nmos(w="0.16u").w == Length(160)


def test_w_just_under_narrow_limit():
    error = refusal(lambda: nmos(w="0.295u"))
    assert error.field == "w"
    assert "multiple of 10 nm" in error.rule


def test_w_at_narrow_limit():
    assert nmos(w="0.3u").w == Length(300)


def test_w_above_narrow_limit_on_grid_only():
    assert nmos(w="0.305u").w == Length(305)


# MOS FIELDS

def test_unknown_model():
    error = refusal(lambda: Mos("MN", "sg13_hv_nmos_typo", "1u", "0.13u", 1, "y", "a", "vss", "vss"))
    assert error.field == "model"


def test_zero_fingers():
    error = refusal(lambda: nmos(fingers=0))
    assert error.field == "fingers"


def test_boolean_fingers():
    error = refusal(lambda: nmos(fingers=True))
    assert error.field == "fingers"


# KIT

def test_mos_unknown_kit():
    error = refusal(lambda: nmos(kit="nokit"))
    assert error.field == "kit"


def test_cell_unknown_kit():
    error = refusal(lambda: Cell("inv", inverter_pins(), [nmos(), pmos()], kit="nokit"))
    assert error.field == "kit"


def test_kit_lookup_unknown():
    error = refusal(lambda: prairie.kit.kit("nokit"))
    assert error.field == "kit"


# CELL PINS AND NETS

def test_inverter_description_is_legal():
    cell = Cell("inv", inverter_pins(), [nmos(), pmos()])
    assert [unit.device for unit in cell.rows.nmos] == ["MN"]
    assert [unit.device for unit in cell.rows.pmos] == ["MP"]


def test_pin_on_no_device():
    pins = inverter_pins() + [Pin("enable", "in")]
    error = refusal(lambda: Cell("inv", pins, [nmos(), pmos()]))
    assert error.field == "pins"
    assert "enable" in error.rule


def test_pin_named_twice():
    pins = inverter_pins() + [Pin("a", "in")]
    error = refusal(lambda: Cell("inv", pins, [nmos(), pmos()]))
    assert error.field == "pin"
    assert "twice" in error.rule


def test_internal_net_on_one_terminal():
    devices = [nmos(s="tail"), pmos()]
    error = refusal(lambda: Cell("inv", inverter_pins(), devices))
    assert error.field == "nets"
    assert "tail" in error.rule and "MN.s" in error.rule


def test_internal_net_on_gates_only():
    devices = [nmos("MN0", g="bias"), nmos("MN1", g="bias"), pmos()]
    error = refusal(lambda: Cell("inv", inverter_pins(), devices))
    assert error.field == "nets"
    assert "gates only" in error.rule


def test_device_named_twice():
    devices = [nmos("M0"), pmos("M0")]
    error = refusal(lambda: Cell("inv", inverter_pins(), devices))
    assert error.field == "device or instance"
    assert "M0" in error.rule


# INSTANCES

def test_instance_multiplier():
    leaf = inverter("inv_leaf", nmos=[("1u", "0.13u", 1)], pmos=[("2u", "0.13u", 1)])
    error = refusal(lambda: Instance("X0", leaf, ("a", "y", "vdd", "vss"), multiplier=2))
    assert error.field == "multiplier"


def test_instance_net_count():
    leaf = inverter("inv_leaf", nmos=[("1u", "0.13u", 1)], pmos=[("2u", "0.13u", 1)])
    error = refusal(lambda: Instance("X0", leaf, ("a", "y", "vdd")))
    assert error.field == "nets"


def test_instance_of_missing_subcell():
    error = refusal(lambda: Instance("X0", "inv_leaf", ("a", "y", "vdd", "vss")))
    assert error.field == "cell"


def test_subcell_output_may_end_on_its_own_pin():
    leaf = inverter("inv_leaf", nmos=[("1u", "0.13u", 1)], pmos=[("2u", "0.13u", 1)])
    pins = [Pin("a", "in"), Pin("vdd", "power"), Pin("vss", "ground")]
    cell = Cell("load", pins, instances=[Instance("X0", leaf, ("a", "unused", "vdd", "vss"))])
    assert "unused" in cell.nets


def test_subcell_input_on_its_own_pin_floats():
    leaf = inverter("inv_leaf", nmos=[("1u", "0.13u", 1)], pmos=[("2u", "0.13u", 1)])
    pins = [Pin("y", "out"), Pin("vdd", "power"), Pin("vss", "ground")]
    error = refusal(lambda: Cell("open", pins, instances=[Instance("X0", leaf, ("open_input", "y", "vdd", "vss"))]))
    assert error.field == "nets"
    assert "X0.a" in error.rule


# ROWS

def test_rows_draw_too_few_fingers():
    devices = [nmos(fingers=2), pmos(fingers=2)]
    rows = Rows((Unit("MN", 1),), (Unit("MP", 2),))
    error = refusal(lambda: Cell("inv", inverter_pins(), devices, rows=rows))
    assert error.field == "rows"
    assert "1 of the 2 fingers of MN" in error.rule


def test_rows_nmos_in_pmos_row():
    rows = Rows((), (Unit("MN", 1), Unit("MP", 1)))
    error = refusal(lambda: Cell("inv", inverter_pins(), [nmos(), pmos()], rows=rows))
    assert error.field == "rows"
    assert "wrong row" in error.rule


def test_tiers_draw_every_finger_once():
    devices = [nmos(fingers=2), pmos(fingers=2)]
    tiers = (Rows((Unit("MN", 1),), (Unit("MP", 2),)), Rows((Unit("MN", 1),), ()))
    assert Cell("inv", inverter_pins(), devices, tiers=tiers).tiers == tiers


def test_tiers_draw_too_many_fingers():
    devices = [nmos(fingers=2), pmos(fingers=2)]
    tiers = (Rows((Unit("MN", 2),), (Unit("MP", 2),)), Rows((Unit("MN", 1),), ()))
    error = refusal(lambda: Cell("inv", inverter_pins(), devices, tiers=tiers))
    assert error.field == "tiers"
    assert "3 of the 2 fingers of MN" in error.rule


def test_tiers_draw_an_unknown_device():
    tiers = (Rows((Unit("MN", 1), Unit("MX", 1)), (Unit("MP", 1),)),)
    error = refusal(lambda: Cell("inv", inverter_pins(), [nmos(), pmos()], tiers=tiers))
    assert error.field == "tiers"
    assert "MX" in error.rule


# PRIMITIVES

def test_inverter_two_high_stack():
    cell = inverter("inv_stack", nmos=[("1u", "0.13u", 1)] * 2, pmos=[("2u", "0.13u", 1)] * 2)
    chains = {name: [cell.device(name + str(index)) for index in range(2)] for name in ("MN", "MP")}
    assert len(cell.devices) == 4
    for prefix, rail in (("MN", "vss"), ("MP", "vdd")):
        top, bottom = chains[prefix]
        internal = prefix.lower() + "1"
        assert (top.d, top.s) == ("y", internal)
        assert (bottom.d, bottom.s) == (internal, rail)
        assert top.g == bottom.g == "a"
        assert internal not in [pin.name for pin in cell.pins]
        assert sorted(cell.net_uses()[internal]) == [prefix + "0.s", prefix + "1.d"]


def test_common_centroid_order():
    cell = matched_pair("pair", NMOS, "1u", "0.13u", 4, "common_centroid")
    assert "".join(unit.device[1] for unit in cell.rows.nmos) == "ABBAABBA"
    assert cell.rows.pmos == ()


def test_interdigitated_order():
    cell = matched_pair("pair", PMOS, "2u", "0.13u", 3, "interdigitated")
    assert "".join(unit.device[1] for unit in cell.rows.pmos) == "ABABAB"
    assert cell.rows.nmos == ()


def test_unknown_arrangement():
    error = refusal(lambda: matched_pair("pair", NMOS, "1u", "0.13u", 4, "spiral"))
    assert error.field == "arrangement"


def test_fingers_do_not_fill_common_centroid():
    error = refusal(lambda: matched_pair("pair", NMOS, "1u", "0.13u", 1, "common_centroid"))
    assert error.field == "fingers"
    assert "ABBA" in error.rule


def test_odd_fingers_do_not_fill_common_centroid():
    error = refusal(lambda: matched_pair("pair", NMOS, "1u", "0.13u", 3, "common_centroid"))
    assert error.field == "fingers"


def test_device_names_that_differ_only_in_case():
    from prairie.gates import nmos, pmos
    devices = [nmos("MNa", "y", "a", "vss", "1u"), nmos("MNA", "y", "a", "vss", "1u"),
               pmos("MPa", "y", "a", "vdd", "2u")]
    with pytest.raises(DescriptionError) as error:
        Cell("twice", [Pin("a", "in"), Pin("y", "out"), Pin("vdd", "power"), Pin("vss", "ground")], devices)
    assert "MNA is used twice" in str(error.value)
