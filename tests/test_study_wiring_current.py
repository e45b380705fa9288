import os
import re
import sys

import numpy
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "studies"))

import current_budget  # noqa: E402
import wiring_current as report  # noqa: E402
from prairie.measure import MeasureError, read  # noqa: E402
from wiring import wiring  # noqa: E402
from wiring_current import ReportError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "current_budget")
NETLIST = os.path.join(CASES, "extracted.spice")
WAVEFORM = os.path.join(CASES, "nets.txt")
WINDOW = (0.0, 4e-9)
INPUTS = {"clk", "rst", "sel0", "sel1", "vdd", "vss"}


def text():
    with open(NETLIST) as handle:
        return handle.read()


def bench():
    with open(report.BENCH) as handle:
        return handle.read()


def case_figures(path=WAVEFORM):
    ports, nets = report.block_nets(text())
    nodes, inputs = report.bench_nodes(bench(), ports)
    return report.run_figures(read(path), report.probes(nets, nodes), WINDOW), inputs


def capacitance():
    return wiring(NETLIST, report.block_nets(text())[1])


def ramp(low, high):
    """One swing from low to high and back, 1 ns up and 1 ns down, in 1 ps steps."""
    time = numpy.arange(0, 3001) * 1e-12
    values = numpy.interp(time, [0, 0.5e-9, 1.5e-9, 2.5e-9, 3e-9], [low, low, high, low, low])
    return time, values


# NETLIST
def test_nets_of_the_case():
    ports, nets = report.block_nets(text())
    assert ports == "clk rst sel0 sel1 phi1 phi2 clk2 clk2_b vdd vss".split()
    assert set(nets) == set(ports) | {"ck", "ckb", "pd1", "pd2", "xff_m", "xpath_s", "xpath_vb", "net_1"}
    assert "0" not in nets


def test_wiring_of_the_case_by_hand():
    found = {net: value * 1e15 for net, value in capacitance().items()}
    assert found["ckb"] == pytest.approx(10.0)
    assert found["ck"] == pytest.approx(2.5)
    assert (found["pd1"], found["pd2"], found["xff_m"]) == pytest.approx((3.0, 6.0, 4.0))
    assert found["net_1"] == 0.0


@pytest.mark.parametrize("line", [
    "L1 ckb vss 1n",
    "Cw12 ckb vss",
    "Cw12 ckb vss 3q",
    "R1 ckb vss 1e15 tc=1",
    "X9 ckb vss sg13_lv_nmos w=1u junk l=0.13u",
    "X9 ckb sg13_lv_nmos",
    ".include other.spice",
    "garbled words here",
])
def test_unparsed_line_fails(line):
    number = text().splitlines().index("Cw0 ckb vss 6f") + 2
    with pytest.raises(ReportError, match="line %d: " % number):
        report.block_nets(text().replace("Cw0 ckb vss 6f\n", "Cw0 ckb vss 6f\n%s\n" % line))


def test_continuation_without_a_line_fails():
    with pytest.raises(ReportError, match="continuation"):
        report.block_nets("+ w=1u\n" + text())


def test_line_outside_the_subcircuit_fails():
    with pytest.raises(ReportError, match="outside the subcircuit"):
        report.block_nets(text() + "Cw99 ckb vss 1f\n")


def test_second_subcircuit_fails():
    with pytest.raises(ReportError, match="second subcircuit"):
        report.block_nets(text() + ".subckt clkgen a b\n.ends clkgen\n")


def test_other_block_fails():
    with pytest.raises(ReportError, match="expected clkgen"):
        report.block_nets(text().replace(".subckt clkgen ", ".subckt clkgen_old "))


def test_missing_ends_fails():
    with pytest.raises(ReportError, match="no .ends"):
        report.block_nets(text().replace(".ends clkgen", ""))


def test_empty_netlist_fails():
    with pytest.raises(ReportError, match="no subcircuit clkgen"):
        report.block_nets("* nothing here\n")


# TARGET NETS
def test_pull_down_pattern_takes_whole_names():
    nets = ["ckb", "pd2", "pd1", "xpath_xres_pd", "xff_pd1", "updown"]
    assert report.target_nets(nets) == ["pd1", "pd2"]
    assert report.target_nets(["ckb", "pd"]) == ["pd"]
    assert report.target_nets(nets, r"(xff_)?pd\d") == ["pd1", "pd2", "xff_pd1"]


def test_missing_clock_net_fails():
    with pytest.raises(ReportError, match="no net ckb"):
        report.target_nets(["ck", "pd"])


def test_missing_pull_down_nodes_fail():
    with pytest.raises(ReportError, match="pull-down pattern"):
        report.target_nets(["ckb", "xpath_xres_pd", "pulldown"])


# FULL SWINGS
@pytest.mark.parametrize("low, high, count", [
    (0.059, 1.141, 1),      # just past both levels
    (0.061, 1.2, 0),        # not below 0.06 V
    (0.0, 1.139, 0),        # not above 1.14 V
])
def test_full_swing_levels(low, high, count):
    time, values = ramp(low, high)
    assert len(report.full_rises(time, values, report.LOW * 1.2, report.HIGH * 1.2)) == count


def test_rise_time_is_interpolated_at_the_upper_level():
    time, values = ramp(0.0, 1.2)
    found = report.full_rises(time, values, 0.06, 1.14)
    assert found == pytest.approx([0.5e-9 + 0.95e-9], abs=1e-15)


def test_runts_and_dips_are_not_swings():
    time = numpy.arange(0, 9) * 1e-9
    dip = numpy.array([1.2, 1.2, 0.6, 1.2, 1.2, 0.0, 1.2, 0.5, 1.2])
    bump = numpy.array([0.0, 0.0, 1.0, 0.0, 0.0, 1.2, 0.0, 1.1, 0.0])
    assert report.full_rises(time, dip, 0.06, 1.14) == pytest.approx([5.95e-9])
    assert report.full_rises(time, bump, 0.06, 1.14) == pytest.approx([4.95e-9])


def test_toggle_rates_of_the_case():
    figures, inputs = case_figures()
    rates = {net: rate * 1e-9 for net, rate in figures["rates"].items()}
    assert inputs == INPUTS
    assert rates["ckb"] == pytest.approx(1.0) and rates["ck"] == pytest.approx(1.0)
    for net in ("pd1", "pd2", "phi1", "phi2", "clk2", "clk2_b", "xff_m"):
        assert rates[net] == pytest.approx(0.5), net
    for net in ("xpath_s", "xpath_vb", "vdd", "vss", "rst", "sel0", "net_1"):
        assert rates[net] == 0.0, net
    assert figures["ranges"]["xpath_s"] == pytest.approx((0.0, 1.08))
    assert figures["idd"] == pytest.approx(100.0)


def test_rises_at_the_window_edges():
    time = numpy.array([0, 1, 2, 3, 4, 5]) * 1e-9
    values = numpy.array([0, 1.2, 0, 1.2, 0, 1.2])
    data = {"time": time, "v(a)": values}
    # Rises cross 1.14 V at 0.95, 2.95 and 4.95 ns; the window holds the first two
    rates, _ = report.toggles(data, {"a": "v(a)"}, 1.2, (0.9e-9, 2.96e-9))
    assert rates["a"] * 2.06e-9 == pytest.approx(2)
    rates, _ = report.toggles(data, {"a": "v(a)"}, 1.2, (0.96e-9, 2.94e-9))
    assert rates["a"] == 0


# CURRENTS AND TARGETS
def test_share_by_hand():
    assert report.share_ua(10e-15, 1.2, 1e9) == pytest.approx(12.0, rel=1e-9)
    assert report.share_ua(50e-15, 1.2, 0.5e9) == pytest.approx(30.0, rel=1e-9)


def verdicts(capacitance_ff, currents):
    rows, _ = report.judge({net: value * 1e-15 for net, value in capacitance_ff.items()}, currents)
    return {name: (figure, met) for name, figure, _, _, met in rows}


@pytest.mark.parametrize("target, inside, past", [
    ("ckb", {"ckb": 14.99}, {"ckb": 15.01}),
    ("pull-down gate nodes", {"pd1": 4.0, "pd2": 5.99}, {"pd1": 4.0, "pd2": 6.01}),
    ("other switched nets", {"ck": 24.99}, {"ck": 25.01}),
    ("all switched nets", {"ck": 24.0, "ckb": 35.99}, {"ck": 24.0, "ckb": 36.01}),
])
def test_each_target_just_inside_and_just_past(target, inside, past):
    base_ff = {"ckb": 5.0, "pd1": 1.0, "pd2": 1.0, "ck": 1.0}
    base_ua = {"ckb": 10.0, "pd1": 1.0, "pd2": 1.0, "ck": 1.0}
    for changes, met in ((inside, True), (past, False)):
        if target in ("ckb", "pull-down gate nodes"):
            capacitance_ff, currents = dict(base_ff, **changes), base_ua
        else:
            capacitance_ff, currents = base_ff, dict(base_ua, pd1=0.0, pd2=0.0, **changes)
        assert verdicts(capacitance_ff, currents)[target][1] is met, (target, changes)


def test_limit_met_exactly():
    found = verdicts({"ckb": 15.0, "pd1": 3.0, "pd2": 7.0}, {"ckb": 18.0, "pd1": 1.8, "pd2": 4.2})
    assert found["ckb"] == (pytest.approx(15.0), True)
    assert found["pull-down gate nodes"] == (pytest.approx(10.0), True)


@pytest.mark.parametrize("first, second", [(3.0, 7.5), (7.5, 3.0)])
def test_pull_down_nodes_add_in_either_order(first, second):
    found = verdicts({"ckb": 1.0, "pd1": first, "pd2": second, "other": 2.0},
                     {"ckb": 1.0, "pd1": first, "pd2": second, "other": 2.0})
    assert found["pull-down gate nodes"] == (pytest.approx(10.5), False)
    assert found["other switched nets"][0] == pytest.approx(2.0)
    assert found["all switched nets"][0] == pytest.approx(3.0 + first + second)


@pytest.mark.parametrize("first, second", [(10.0, 16.0), (16.0, 10.0)])
def test_other_nets_add_in_either_order(first, second):
    found = verdicts({"ckb": 1.0, "pd": 1.0, "a": 1.0, "b": 1.0}, {"ckb": 20.0, "pd": 5.0, "a": first, "b": second})
    assert found["other switched nets"] == (pytest.approx(26.0), False)
    assert found["all switched nets"] == (pytest.approx(51.0), True)


def test_target_net_that_does_not_swing_fails():
    with pytest.raises(ReportError, match="pd2 does not swing"):
        verdicts({"ckb": 1.0, "pd1": 1.0, "pd2": 1.0}, {"ckb": 1.0, "pd1": 1.0})


# REPORT
def test_report_of_the_case_by_hand():
    figures, inputs = case_figures()
    lines = report.report({("tt", 0): figures}, capacitance(), inputs)
    assert "| ckb | 10.00 | 1.000 | 12.0 |" in lines
    assert "| pd2 | 6.00 | 0.500 | 3.6 |" in lines
    assert "| clk (input) | 1.00 | 1.000 | from the bench |" in lines
    assert "| ckb, fF | 15 | 10.00 | +5.00 |" in lines
    assert "| pull-down gate nodes, fF | 10 | 9.00 | +1.00 |" in lines
    # ck 3.0, xff_m 2.4, phi1 and phi2 1.2 each, clk2 and clk2_b 0.6 each
    assert "| other switched nets, uA | 25 | 9.00 | +16.00 |" in lines
    assert "| all switched nets, uA | 60 | 26.40 | +33.60 |" in lines
    assert any(line.startswith("tt code 0, moving") and "xpath_s 0.00 to 1.08 V (5.00 fF)" in line for line in lines)
    assert not any(re.match(r"\| (xpath_s|xpath_vb|vdd|vss|rst|sel0) ", line) for line in lines)


def test_report_marks_a_miss():
    figures, inputs = case_figures()
    wide = dict(capacitance(), ckb=15.5e-15)
    lines = report.report({("tt", 3): figures}, wide, inputs)
    assert "| ckb, fF | 15 | 15.50 | -0.50 over |" in lines


def test_net_order_takes_the_larger_run_either_way():
    figures, inputs = case_figures()
    slower = dict(figures, rates=dict(figures["rates"], ck=0.25e9))
    for runs in ({("tt", 0): figures, ("tt", 3): slower}, {("tt", 0): slower, ("tt", 3): figures}):
        rows = [line.split(" | ")[0] for line in report.net_table(runs, capacitance(), inputs)[2:]]
        # ck draws 3.0 uA in one run, ahead of xff_m at 2.4 uA
        assert rows.index("| ck") < rows.index("| xff_m")


def test_borderline_nets():
    assert report.borderline(0.0, 1.13, 1.2)
    assert report.borderline(0.07, 1.2, 1.2)
    assert not report.borderline(0.0, 1.08, 1.2)
    assert not report.borderline(1.0, 1.15, 1.2)


# WAVEFORMS
def test_garbled_waveform_fails(tmp_path):
    with open(WAVEFORM) as handle:
        lines = handle.read().splitlines()
    path = tmp_path / "nets.txt"
    path.write_text("\n".join(lines[:5] + [lines[5].replace("-0.0001", "nan")] + lines[6:]) + "\n")
    with pytest.raises(MeasureError, match="not a finite number"):
        case_figures(str(path))
    path.write_text("\n".join(lines[:5] + [lines[5] + " 7"] + lines[6:]) + "\n")
    with pytest.raises(MeasureError, match="fields"):
        case_figures(str(path))


def test_waveform_without_a_net_fails(tmp_path):
    with open(WAVEFORM) as handle:
        rows = [line.split() for line in handle.read().splitlines()]
    column = rows[0].index("v(xdut.pd2)")
    path = tmp_path / "nets.txt"
    path.write_text("\n".join(" ".join(row[:column] + row[column + 1:]) for row in rows) + "\n")
    with pytest.raises(MeasureError, match="no trace v\\(xdut.pd2\\)"):
        case_figures(str(path))


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        case_figures(str(tmp_path / "nets.txt"))


# DECK
def test_deck_writes_every_net():
    ports, nets = report.block_nets(text())
    nodes, _ = report.bench_nodes(bench(), ports)
    vectors = report.probes(nets, nodes)
    assert vectors["ckb"] == "v(xdut.ckb)" and vectors["phi1"] == "v(phi1)"
    deck = report.deck("tt", 3, bench(), "clkgen.spice", vectors.values())
    assert ".param vdd=1.2\n" in deck and ".param code=3\n" in deck and ".include clkgen.spice\n" in deck
    written = re.findall(r"^wrdata (\S+) (.*)$", deck, re.M)
    assert written == [("nets.txt", " ".join(vectors.values()) + " i(vdd)")]
    assert "phases.txt" not in deck and "v(xdut.pd)" not in deck


def test_bench_without_its_wrdata_line_fails():
    with pytest.raises(ReportError, match="wrdata phases.txt"):
        report.deck("tt", 0, bench().replace("wrdata phases.txt", "wrdata other.txt"), "clkgen.spice", ["v(a)"])


def test_ports_that_do_not_match_the_bench_fail():
    with pytest.raises(ReportError, match="does not match"):
        report.bench_nodes(bench(), ["clk", "rst", "vdd", "vss"])


# COMMAND LINE
def test_missing_netlist_fails(tmp_path, capsys):
    assert report.main([str(tmp_path / "absent.spice"), "--folder", str(tmp_path)]) == 1
    assert "FAIL" in capsys.readouterr().out


def test_garbled_netlist_fails(tmp_path, capsys):
    path = tmp_path / "clkgen.spice"
    path.write_text(text().replace("Cw4 vss pd2 6e-15", "Cw4 vss pd2 6e-15x"))
    assert report.main([str(path), "--folder", str(tmp_path / "runs")]) == 1
    assert re.search(r"FAIL line \d+: cannot read the value", capsys.readouterr().out)


def test_netlist_without_a_target_net_fails(tmp_path, capsys):
    path = tmp_path / "clkgen.spice"
    path.write_text(text().replace("pd1", "gate1").replace("pd2", "gate2"))
    assert current_budget.main(["wiring", str(path), "--folder", str(tmp_path / "runs")]) == 1
    assert "FAIL no net of the extraction matches the pull-down pattern" in capsys.readouterr().out
    path.write_text(text().replace("ckb", "clkb"))
    assert current_budget.main(["wiring", str(path), "--folder", str(tmp_path / "runs")]) == 1
    assert "FAIL no net ckb" in capsys.readouterr().out
