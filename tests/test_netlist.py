import os
import re

import pytest

from prairie.cells import by_name, library
from prairie.description import Cell, Instance, Mos, Pin, Res
from prairie.errors import DescriptionError
from prairie.netlist import merged, spice
from prairie.primitives import NMOS, inverter
from prairie.units import Length

MULTIPLIER = re.compile(r"\bm\s*=")


def buffer():
    """Two inverters in series, one Instance each."""
    leaf = inverter("inv_leaf", nmos=[("1u", "0.13u", 1)], pmos=[("2u", "0.13u", 1)])
    pins = [Pin("a", "in"), Pin("y", "out"), Pin("vdd", "power"), Pin("vss", "ground")]
    instances = [Instance("I0", leaf, ("a", "mid", "vdd", "vss")),
                 Instance("I1", leaf, ("mid", "y", "vdd", "vss"))]
    return Cell("buffer", pins, instances=instances)


def subckt_lines(text, name):
    lines = text.splitlines()
    start = lines.index(next(line for line in lines if line.split()[:2] == [".subckt", name]))
    end = lines.index(".ends %s" % name, start)
    return lines[start:end + 1]


def written_netlists():
    cells = library() + [buffer()]
    return [spice(cell) for cell in cells] + [merged(cells)]


# PINS

@pytest.mark.parametrize("cell", library(), ids=lambda cell: cell.name)
def test_subckt_pin_order(cell):
    header = subckt_lines(spice(cell), cell.name)[0]
    assert header.split()[2:] == [pin.name for pin in cell.pins]


def test_library_is_not_empty():
    assert len(library()) >= 5


# NO MULTIPLIER

def test_no_multiplier_in_any_netlist():
    for text in written_netlists():
        for line in text.splitlines():
            assert not MULTIPLIER.search(line), line


def test_multiplier_pattern_catches_spacing():
    assert MULTIPLIER.search("XI0 a y vdd vss inv m=2")
    assert MULTIPLIER.search("XI0 a y vdd vss inv m = 2")
    assert not MULTIPLIER.search("XMN0 y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1")


# HIERARCHY

def test_hierarchy_repeats_instances():
    text = spice(buffer())
    body = subckt_lines(text, "buffer")
    calls = [line for line in body if line.startswith("X")]
    assert calls == ["XI0 a mid vdd vss inv_leaf", "XI1 mid y vdd vss inv_leaf"]
    assert not any(MULTIPLIER.search(line) for line in text.splitlines())


def test_hierarchy_writes_subcell_first():
    lines = spice(buffer()).splitlines()
    assert lines.count(".subckt inv_leaf a y vdd vss") == 1
    assert lines.index(".subckt inv_leaf a y vdd vss") < lines.index(".subckt buffer a y vdd vss")


def test_merged_writes_shared_subcell_once():
    text = merged([buffer(), buffer()])
    assert text.count(".subckt inv_leaf ") == 1
    assert text.count(".subckt buffer ") == 1
    assert text.index(".subckt inv_leaf ") < text.index(".subckt buffer ")


# WIDTHS

def test_inv_out_total_width():
    lines = subckt_lines(spice(by_name("inv_out")), "inv_out")
    device = next(line for line in lines if line.startswith("XMN0 "))
    assert "w=14u" in device.split()
    assert "ng=8" in device.split()


def test_every_device_total_width():
    for cell in library():
        lines = subckt_lines(spice(cell), cell.name)
        for device in cell.devices:
            line = next(line for line in lines if line.startswith("X%s " % device.name))
            width = next(word for word in line.split() if word.startswith("w="))
            if isinstance(device, Res):
                assert Length.parse(width[2:]) == device.w
                assert "b=%d" % device.bends in line.split()
                continue
            assert Length.parse(width[2:]) == device.w * device.fingers
            assert "ng=%d" % device.fingers in line.split()


def test_wide_device_keeps_every_nanometre():
    device = Mos("MN", NMOS, "333.335u", "0.13u", 3, "y", "a", "vss", "vss")
    cell = Cell("wide", [Pin("a", "in"), Pin("y", "out"), Pin("vss", "ground")], [device])
    line = next(line for line in spice(cell).splitlines() if line.startswith("XMN "))
    assert "w=1000.005u" in line.split()


def test_two_different_cells_of_one_name_fail():
    small = inverter("same", nmos=[("1u", "0.13u", 1)], pmos=[("2u", "0.13u", 1)])
    large = inverter("same", nmos=[("2u", "0.13u", 1)], pmos=[("4u", "0.13u", 1)])
    with pytest.raises(DescriptionError) as error:
        merged([small, large])
    assert error.value.field == "cell name"


# THE TAP PATH AGAINST ITS STUDY

STUDY = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "studies", "paths", "taps_plain.sp")
RENAMED = {"tap_chain_plain": "chain", "taps_plain": "delay_path_taps"}
CHAIN_NETS = {"m4": "md"}      # the dummy's output


def subckts(text):
    """Each subcircuit as its ports and its element lines without their names."""
    found, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            current = RENAMED.get(words[1], words[1])
            found[current] = (words[2:], [])
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(tuple(RENAMED.get(word, word) for word in words[1:]))
    return found


def test_tap_path_is_its_study():
    with open(STUDY) as handle:
        study = subckts(handle.read())
    drawn = subckts(spice(by_name("delay_path_taps")))
    # the starved stage, restore, mirror and bias are the library's own in the study too
    assert set(drawn) - set(study) == {"starved_stage", "restore", "source_mirror", "bias"}
    for name, (ports, elements) in study.items():
        if name == "chain":
            elements = [tuple(CHAIN_NETS.get(word, word) for word in element) for element in elements]
        assert drawn[name][0] == ports, name
        assert sorted(drawn[name][1]) == sorted(elements), name
