import os
from dataclasses import replace

import pytest

from prairie.benches import codes_deck, lone_nets, path_instance
from prairie.cells import clkgen, delay_path_taps
from prairie.description import Cell, Pin
from prairie.errors import DescriptionError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def lone_lines(deck):
    return {line.split()[0]: line.split() for line in deck.splitlines() if line.startswith("XLONE_")}


def with_path(block, cell):
    instances = tuple(replace(instance, cell=cell) if instance.name == path_instance(block).name else instance
                      for instance in block.instances)
    # the block's floorplan names the path's own subcells, so the copy is left unplaced
    return Cell(block.name, block.pins, (), instances)


# THE COMMITTED DECK
def test_committed_codes_deck_is_written_from_clkgen():
    with open(os.path.join(ROOT, "benches", "codes.sp")) as handle:
        assert handle.read() == codes_deck(clkgen())


def test_lone_copy_places_the_block_own_subcells():
    block = clkgen()
    lines = lone_lines(codes_deck(block))
    assert sorted(lines) == sorted("XLONE_" + instance.name for instance in block.instances)
    for instance in block.instances:
        assert lines["XLONE_" + instance.name][-1] == instance.cell.name
    # the path is copied whole even though the block opens it into its own rows
    assert lines["XLONE_" + path_instance(block).name][-1] == "delay_path"


def test_another_path_in_the_block_reaches_the_deck():
    deck = codes_deck(with_path(clkgen(), delay_path_taps()))
    assert lone_lines(deck)["XLONE_PATH"][-1] == "delay_path_taps"
    assert deck != codes_deck(clkgen())


def test_lone_nets_share_inputs_and_ground_only():
    rename = lone_nets(clkgen())
    assert [rename[name] for name in ("clk", "rst", "sel0", "sel1", "vss")] == ["clk", "rst", "sel0", "sel1", "vss"]
    assert rename["vdd"] == "vddl"
    assert rename["phi1"] == "lone_phi1" and rename["pd"] == "lone_pd" and rename["ckb"] == "lone_ckb"


# BLOCKS THE DECK CANNOT TAKE
def test_block_without_a_path_fails():
    block = Cell("buffered", [Pin("clk", "in"), Pin("y", "out"), Pin("vdd", "power"), Pin("vss", "ground")], (),
                 (replace(clkgen().instances[0], nets=("clk", "yb", "y", "vdd", "vss")),))
    with pytest.raises(DescriptionError, match="0 instances that drive pd"):
        codes_deck(block)


def test_output_without_a_bench_load_fails():
    block = clkgen()
    pins = tuple(replace(pin, name="clk3") if pin.name == "clk2_b" else pin for pin in block.pins)
    instances = tuple(replace(instance, nets=tuple("clk3" if net == "clk2_b" else net for net in instance.nets))
                      for instance in block.instances)
    with pytest.raises(DescriptionError, match="no bench load for output clk3"):
        codes_deck(Cell(block.name, pins, (), instances, floorplan=block.floorplan, rings=block.rings))
