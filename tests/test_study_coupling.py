import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "studies"))

import coupling as study  # noqa: E402
from coupling import CouplingError  # noqa: E402
from prairie import cells  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "coupling")
BLOCK = os.path.join(CASES, "clkgen.spice")
CELL = os.path.join(CASES, "ramp_stage.spice")


def text(path):
    with open(path) as handle:
        return handle.read()


def names():
    return study.flat_names(cells.by_name("clkgen"), study.PATH)


def figures(victim):
    """Rows and sums of the case in fF."""
    cell, to_block = names()
    _, nets, block_pairs, _ = study.read_extraction(BLOCK, "clkgen")
    _, _, cell_pairs, _ = study.read_extraction(CELL, "ramp_stage")
    name = to_block(victim)
    alone = study.mapped(study.coupling_of(cell_pairs, victim), to_block, nets)
    rows, sums = study.compare(study.coupling_of(block_pairs, name), alone, name)
    rows = {net: tuple(value * 1e15 for value in values) for net, *values in rows}
    sums = {key: tuple(value * 1e15 for value in values) for key, values in sums.items()}
    return rows, sums


def run_main(tmp_path, capsys, block=BLOCK, cell=CELL):
    status = study.main([str(block), "--cell", str(cell), "--folder", str(tmp_path / "runs")])
    return status, capsys.readouterr().out


def written(tmp_path, name, content):
    path = tmp_path / name
    path.write_text(content)
    return path


# NAMES
def test_ports_and_inner_nets_of_the_ramp_stage_in_the_block():
    cell, to_block = names()
    assert cell.name == "ramp_stage"
    found = {net: to_block(net) for net in ("clkb", "thb1", "thb2", "thb3", "ibias", "dlb", "vdd", "vss", "s", "b1", "b3")}
    assert found == {"clkb": "ckb", "thb1": "xpath_thb1", "thb2": "xpath_thb2", "thb3": "xpath_thb3",
                     "ibias": "xpath_ibias", "dlb": "xpath_dlb", "vdd": "vdd", "vss": "vss",
                     "s": "xpath_xst_s", "b1": "xpath_xst_b1", "b3": "xpath_xst_b3"}


def test_missing_instance_fails():
    with pytest.raises(CouplingError, match="delay_path has no instance XST"):
        study.flat_names(cells.by_name("clkgen"), ("PATH", "XST"))


def test_cell_net_absent_from_the_block_fails():
    _, to_block = names()
    with pytest.raises(CouplingError, match="net b2 of the cell is xpath_xst_b2"):
        study.mapped({"b2": 1e-16}, to_block, {"xpath_xst_s", "xpath_xst_b1"})


# COUPLING
def test_ramp_node_by_hand():
    rows, sums = figures("s")
    assert rows["ckb"] == pytest.approx((0.5, 0.2, 0.3))          # two lines of one pair, either order
    assert rows["xpath_xst_b1"] == pytest.approx((0.3, 0.25, 0.05))
    assert rows["xpath_thb1"] == pytest.approx((0.15, 0.1, 0.05))
    assert rows["phi1"] == pytest.approx((0.2, 0.0, 0.2))
    assert set(rows) == {"ckb", "xpath_dlb", "pd", "xpath_ibias", "xpath_xst_b1", "xpath_thb1", "phi1"}
    assert sums["clock"] == pytest.approx((1.0, 0.8, 0.2))
    assert sums["aggressors"] == pytest.approx((3.65, 3.15, 0.5))
    assert sums["every net"] == pytest.approx((9.65, 8.85, 0.8))


def test_detector_output_by_hand():
    rows, sums = figures("dlb")
    assert set(rows) == {"ckb", "xpath_xst_s", "pd", "xpath_xres_pm"}
    assert sums["clock"] == pytest.approx((1.6, 1.5, 0.1))
    assert sums["aggressors"] == pytest.approx((2.0, 2.1, -0.1))
    assert sums["every net"] == pytest.approx((3.0, 2.6, 0.4))


def test_sign_of_the_added_coupling():
    rows, _ = figures("s")
    assert rows["ckb"][2] == pytest.approx(0.3)                   # the block adds to the cell's own
    assert rows["xpath_dlb"][2] == pytest.approx(-0.2)            # the block has less than the cell alone
    rows, _ = figures("dlb")
    assert rows["ckb"][2] == pytest.approx(-0.5)
    assert rows["pd"][2] == pytest.approx(0.4)


def test_victim_is_no_clock_net_of_its_own():
    _, sums = study.compare({"xpath_dlb": 1e-15, "ckb": 2e-15}, {"xpath_dlb": 0.5e-15}, "xpath_dlb")
    assert sums["clock"] == pytest.approx((2e-15, 0.0, 2e-15))


@pytest.mark.parametrize("block, cell", [({"a": 2e-15, "b": 1e-15}, {"a": 0.0, "b": 0.5e-15}),
                                         ({"b": 1e-15, "a": 2e-15}, {"b": 0.5e-15, "a": 0.0})])
def test_rows_go_by_block_coupling_in_either_order(block, cell):
    rows, _ = study.compare(block, cell, "s")
    assert [row[0] for row in rows] == ["a", "b"]


def test_step_by_hand():
    assert study.step(0.2e-15, 40e-15) == pytest.approx(6e-3)
    assert study.step(-0.2e-15, 40e-15) == pytest.approx(-6e-3)


@pytest.mark.parametrize("first, last", [(40e-15, 50e-15), (50e-15, 40e-15)])
def test_worst_case_takes_the_least_capacitance_in_either_order(first, last):
    capacitance = {(code, level): [60e-15, 55e-15] for code in study.CODES for level in study.LEVELS}
    capacitance[(0, 0.0)] = [first, 70e-15]
    capacitance[(3, 0.4)] = [70e-15, last]
    sums = {"clock": (1e-15, 0.8e-15, 0.2e-15)}
    lines = study.step_lines(capacitance, sums)
    code = 0 if first < last else 3
    assert lines[-1] == "worst case: code %d, dV = 1.2 V x 0.200 fF / 40.00 fF = +6.00 mV" % code


# NETLISTS
def test_garbled_value_fails(tmp_path, capsys):
    block = written(tmp_path, "clkgen.spice", text(BLOCK).replace("Cw3 pd xpath_xst_s 1e-16", "Cw3 pd xpath_xst_s 1e-16x"))
    status, out = run_main(tmp_path, capsys, block=block)
    assert status == 1
    number = text(BLOCK).splitlines().index("Cw3 pd xpath_xst_s 1e-16") + 1
    assert out.startswith("FAIL %s: line %d: cannot read the value" % (block, number))


@pytest.mark.parametrize("line", ["Cw99 ckb xpath_xst_s", "Cw99 ckb xpath_xst_s 1f 2f"])
def test_garbled_capacitor_line_fails(tmp_path, capsys, line):
    cell = written(tmp_path, "ramp_stage.spice", text(CELL).replace("Cw8 dlb vss 0.5f\n", "Cw8 dlb vss 0.5f\n%s\n" % line))
    status, out = run_main(tmp_path, capsys, cell=cell)
    assert status == 1 and "a capacitor or resistor needs two nodes and a value" in out


def test_capacitor_below_zero_fails(tmp_path, capsys):
    block = written(tmp_path, "clkgen.spice", text(BLOCK).replace("Cw6 xpath_thb1 xpath_xst_s 0.15f", "Cw6 xpath_thb1 xpath_xst_s -0.15f"))
    status, out = run_main(tmp_path, capsys, block=block)
    assert status == 1 and "below zero" in out


@pytest.mark.parametrize("which", ["block", "cell"])
def test_missing_file_fails(tmp_path, capsys, which):
    absent = tmp_path / "absent.spice"
    status, out = run_main(tmp_path, capsys, **{which: absent})
    assert status == 1 and out.startswith("FAIL cannot read %s" % absent)


def test_netlist_without_the_subcircuit_fails(tmp_path, capsys):
    status, out = run_main(tmp_path, capsys, block=written(tmp_path, "clkgen.spice", "* nothing here\n"))
    assert status == 1 and "FAIL" in out and "no subcircuit clkgen" in out
    status, out = run_main(tmp_path, capsys, cell=BLOCK)
    assert status == 1 and "expected ramp_stage" in out


def test_netlist_without_wiring_fails(tmp_path, capsys):
    bare = "\n".join(line for line in text(CELL).splitlines() if not line.startswith("Cw")) + "\n"
    status, out = run_main(tmp_path, capsys, cell=written(tmp_path, "ramp_stage.spice", bare))
    assert status == 1 and "holds no wiring capacitor" in out


def test_cell_ports_that_differ_from_the_description_fail(tmp_path, capsys):
    cell = written(tmp_path, "ramp_stage.spice", text(CELL).replace("clkb thb1 thb2 thb3 ibias dlb", "thb1 clkb thb2 thb3 ibias dlb"))
    status, out = run_main(tmp_path, capsys, cell=cell)
    assert status == 1 and "the description of ramp_stage clkb thb1" in out


@pytest.mark.parametrize("which, old, new, message", [
    ("block", "xpath_xst_s", "xpath_xst_ramp", "has no net xpath_xst_s"),
    ("cell", " s ", " ramp ", "has no net s"),
    ("block", "xpath_dlb", "xpath_det", "has no net xpath_dlb"),
])
def test_absent_victim_fails(tmp_path, capsys, which, old, new, message):
    path = written(tmp_path, "%s.spice" % which, text(BLOCK if which == "block" else CELL).replace(old, new))
    status, out = run_main(tmp_path, capsys, **{which: path})
    assert status == 1 and out.startswith("FAIL") and message in out


def test_absent_clock_net_fails(tmp_path, capsys):
    block = written(tmp_path, "clkgen.spice", text(BLOCK).replace("xsync_ckf", "xsync_clock"))
    status, out = run_main(tmp_path, capsys, block=block)
    assert status == 1 and "has no clock net xsync_ckf" in out


# CAPACITANCE OF THE RAMP NODE
def test_probe_adds_the_victim_after_continued_ports():
    netlist = "* a\n.subckt clkgen clk rst\n+ vdd vss\nC1 clk vss 1f\n.ends clkgen\n"
    assert study.probe_netlist(netlist, "clkgen", "xpath_xst_s") == (
        "* a\n.subckt clkgen clk rst\n+ vdd vss\n+ xpath_xst_s\nC1 clk vss 1f\n.ends clkgen\n")


def test_deck_needs_the_driven_ports():
    with pytest.raises(CouplingError, match="no port sel1"):
        study.capacitance_deck("clkgen.spice", ["clk", "rst", "sel0", "vdd", "vss"])


def test_deck_sets_every_code_and_level():
    deck = study.capacitance_deck("clkgen.spice", ["clk", "rst", "sel0", "sel1", "vdd", "vss"])
    assert "XDUT clk rst sel0 sel1 vdd vss s clkgen\n" in deck and "VCLK clk 0 {vdd}\n" in deck
    assert deck.count("ac dec 1 1e+09 1e+10\n") == 8
    assert "alter vsel0 dc=1.2\nalter vsel1 dc=1.2\nalter vs dc=0.4\n" in deck


@pytest.mark.parametrize("rows, message", [
    ("1e9 0 -2.5e-4\n", "1x3 values"),
    ("1e9 0 -2.5e-4\n1e10 0 -2.5e-3 7\n", "cannot read"),
    ("1e9 0 -2.5e-4\n2e10 0 -2.5e-3\n", "expected"),
    ("1e9 0 -2.5e-4\n1e10 0 2.5e-3\n", "not above zero"),
    ("1e9 0 -2.5e-4\n1e10 0 nan\n", "not above zero"),
])
def test_garbled_result_fails(tmp_path, rows, message):
    with pytest.raises(CouplingError, match=message):
        study.read_capacitance(str(written(tmp_path, "node.txt", rows)))


def test_missing_result_fails(tmp_path):
    with pytest.raises(CouplingError, match="cannot read"):
        study.read_capacitance(str(tmp_path / "node.txt"))


def test_result_by_hand(tmp_path):
    farads = study.read_capacitance(str(written(tmp_path, "node.txt", "1e9 1e-6 -2.5e-4\n1e10 0 -2.5e-3\n")))
    assert farads == pytest.approx([2.5e-4 / (2 * 3.141592653589793e9)] * 2)


# COMMAND LINE
def test_case_end_to_end(tmp_path, capsys):
    status, out = run_main(tmp_path, capsys)
    assert status == 0, out
    lines = out.splitlines()
    assert "| ckb (clock) | 0.500 | 0.200 | +0.300 |" in lines
    assert "| xpath_dlb (clock) | 0.400 | 0.600 | -0.200 |" in lines
    assert "| clock nets together | 1.600 | 1.500 | +0.100 |" in lines
    assert "| every aggressor together | 2.000 | 2.100 | -0.100 |" in lines
    assert "| every net, vdd and vss included | 9.650 | 8.850 | +0.800 |" in lines
    # ngspice sees the bank capacitor, which is no wiring: 9.65 + 30 fF
    assert "| 0 | 39.65 | 0 V, 1 GHz | +6.05 | +30.26 |" in lines
    assert lines[-1] == "worst case: code 0, dV = 1.2 V x 0.200 fF / 39.65 fF = +6.05 mV"
