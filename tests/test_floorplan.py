import pytest

from prairie.cells import clkgen, delay_path
from prairie.description import Cell, GuardRing, Instance, Pin
from prairie.errors import DescriptionError
from prairie.primitives import inverter


def leaf():
    return inverter("inv", nmos=[("1u", "0.13u", 1)], pmos=[("2u", "0.13u", 1)])


def block(floorplan, rings=(), devices=()):
    pins = [Pin("a", "in"), Pin("y", "out"), Pin("vdd", "power"), Pin("vss", "ground")]
    instances = [Instance("I0", leaf(), ("a", "mid", "vdd", "vss")), Instance("I1", leaf(), ("mid", "y", "vdd", "vss"))]
    return Cell("buffer", pins, devices, instances, floorplan=floorplan, rings=rings)


def refusal(build):
    with pytest.raises(DescriptionError) as error:
        build()
    return error.value


# FLOORPLAN

def test_floorplan_of_two_rows():
    cell = block([["I0"], ["I1"]])
    assert cell.floorplan == (("I0",), ("I1",))


def test_floorplan_leaves_an_instance_out():
    assert "does not place instance I1" in str(refusal(lambda: block([["I0"]])))


def test_floorplan_places_an_unknown_instance():
    assert "places I2" in str(refusal(lambda: block([["I0", "I1", "I2"]])))


def test_floorplan_places_an_instance_twice_in_a_row():
    assert refusal(lambda: block([["I0", "I1", "I1"]])).field == "placed instance"


def test_floorplan_places_a_cell_over_two_rows():
    cell = block([["I0", "I1"], ["I1"]])
    assert cell.floorplan == (("I0", "I1"), ("I1",))


def test_floorplan_places_a_cell_in_rows_apart():
    error = refusal(lambda: block([["I0", "I1"], ["I0"], ["I1"]]))
    assert error.field == "placed instance" and "do not follow each other" in str(error)


# OPENED INSTANCES

def opened(floorplan):
    inner = block([["I0"], ["I1"]])
    pins = [Pin("a", "in"), Pin("y", "out"), Pin("vdd", "power"), Pin("vss", "ground")]
    instances = [Instance("B", inner, ("a", "mid", "vdd", "vss")), Instance("I2", leaf(), ("mid", "y", "vdd", "vss"))]
    return Cell("outer", pins, (), instances, floorplan=floorplan)


def test_floorplan_opens_an_instance_into_its_rows():
    assert opened([["B/I0", "I2"], ["B/I1"]]).floorplan == (("B/I0", "I2"), ("B/I1",))


def test_floorplan_opens_an_instance_but_leaves_a_subcell_out():
    assert "does not place B/I1" in str(refusal(lambda: opened([["B/I0", "I2"]])))


def test_floorplan_opens_an_instance_at_an_unknown_subcell():
    assert "which B does not place" in str(refusal(lambda: opened([["B/I0", "I2"], ["B/I1", "B/I9"]])))


def test_floorplan_places_an_instance_whole_and_in_parts():
    assert "whole and in parts" in str(refusal(lambda: opened([["B/I0", "I2"], ["B/I1", "B"]])))


def test_floorplan_opens_an_instance_without_a_floorplan():
    pins = [Pin("a", "in"), Pin("y", "out"), Pin("vdd", "power"), Pin("vss", "ground")]
    instances = [Instance("I0", leaf(), ("a", "mid", "vdd", "vss")), Instance("I1", leaf(), ("mid", "y", "vdd", "vss"))]
    error = refusal(lambda: Cell("outer", pins, (), instances, floorplan=(("I0/MN", "I1"),)))
    assert "which I0 does not place" in str(error)


# QUIET NETS

def test_quiet_net_on_a_device():
    from prairie.gates import nmos
    pins = [Pin("a", "in"), Pin("y", "out"), Pin("vss", "ground")]
    cell = Cell("quiet", pins, [nmos("MN", "y", "a", "vss", "1u")], (), quiet=("y",))
    assert cell.quiet == ("y",)


def test_quiet_net_on_no_device():
    from prairie.gates import nmos
    pins = [Pin("a", "in"), Pin("y", "out"), Pin("vss", "ground")]
    error = refusal(lambda: Cell("quiet", pins, [nmos("MN", "y", "a", "vss", "1u")], (), quiet=("s",)))
    assert error.field == "quiet" and "quiet net s" in str(error)


def test_floorplan_with_an_empty_row():
    assert "empty row" in str(refusal(lambda: block([["I0", "I1"], []])))


def test_floorplan_beside_devices_of_its_own():
    from prairie.gates import nmos
    error = refusal(lambda: block([["I0", "I1"]], devices=[nmos("MX", "y", "a", "vss", "1u")]))
    assert "devices of its own" in str(error)


# GUARD RINGS

def test_ring_at_the_least_width():
    assert GuardRing("substrate", "vss", "0.3u").width.nm == 300


def test_ring_just_under_the_least_width():
    assert refusal(lambda: GuardRing("substrate", "vss", "0.295u")).field == "width"


def test_ring_of_an_unknown_kind():
    assert refusal(lambda: GuardRing("deep", "vss")).field == "kind"


def test_ring_of_an_unknown_kit():
    assert refusal(lambda: GuardRing("substrate", "vss", kit="nokit")).field == "kit"


def test_ring_on_a_net_that_is_no_pin():
    error = refusal(lambda: block([["I0", "I1"]], rings=[GuardRing("substrate", "mid")]))
    assert "not a pin" in str(error)


def test_substrate_ring_on_a_power_pin():
    error = refusal(lambda: block([["I0", "I1"]], rings=[GuardRing("substrate", "vdd")]))
    assert "ground pin" in str(error)


def test_well_ring_on_a_ground_pin():
    error = refusal(lambda: block([["I0", "I1"]], rings=[GuardRing("well", "vss")]))
    assert "power pin" in str(error)


def test_two_rings_of_one_kind():
    rings = [GuardRing("substrate", "vss"), GuardRing("substrate", "vss", "1u")]
    assert refusal(lambda: block([["I0", "I1"]], rings=rings)).field == "ring kind"


def test_both_kinds_of_ring():
    cell = block([["I0", "I1"]], rings=[GuardRing("substrate", "vss"), GuardRing("well", "vdd")])
    assert [ring.kind for ring in cell.rings] == ["substrate", "well"]


# THE BLOCK

def test_clkgen_ports_in_the_order_of_the_plan():
    names = [pin.name for pin in clkgen().pins]
    assert names == ["clk", "rst", "sel0", "sel1", "phi1", "phi2", "clk2", "clk2_b", "vdd", "vss"]


def test_clkgen_has_its_substrate_ring_on_vss():
    assert [(ring.kind, ring.net) for ring in clkgen().rings] == [("substrate", "vss")]


def test_clkgen_places_its_delay_path_as_the_library_draws_it():
    path = next(instance.cell for instance in clkgen().instances if instance.name == "PATH")
    assert path == delay_path()


def test_clkgen_builds_the_papers_slave_for_the_study():
    names = {instance.cell.name for instance in clkgen("dcvs_ff").instances}
    assert {"clkin", "dcvs_ff"} <= names
    with pytest.raises(KeyError):
        clkgen("nopath")
