import os
import re
import sys

import numpy
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "studies"))

import ir_drop as study  # noqa: E402
from ir_drop import DropError  # noqa: E402
from prairie.measure import MeasureError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "ir_drop")
RAIL = os.path.join(CASES, "rail.spice")
PLACES = os.path.join(CASES, "rail.res.ext")

# HAND CALCULATION
# The case's vdd rail is 20 um of Metal1 0.3 um wide, and its vss rail 10 um 0.6 um wide, at the
# typical 0.110 ohm/sq of RSMET1. The load's peak is 2 mA from 20.05 ns to 20.15 ns.
VDD_OHMS = 0.110 * 20 / 0.3             # 7.333 ohm
VSS_OHMS = 0.110 * 10 / 0.6             # 1.833 ohm
PEAK = 2e-3
VDD_DROP_MV = PEAK * VDD_OHMS * 1e3     # 14.67 mV
VSS_DROP_MV = PEAK * VSS_OHMS * 1e3     # 3.67 mV


def rail_text():
    with open(RAIL) as handle:
        return handle.read()


def write(tmp_path, text, name="case.spice"):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def layout_before(tmp_path, netlist):
    """A stand-in layout older than the netlist."""
    path = tmp_path / "clkgen.gds"
    path.write_text("layout")
    stamp = os.path.getmtime(netlist) - 10
    os.utime(path, (stamp, stamp))
    return str(path)


def figures(output, pin):
    found = re.search(r"^%s: largest drop (\S+) mV \((\S+) %% of \S+ V\) at (\S+) ns on (\S+)(.*?), \d+ devices; "
                      r"peak current (\S+) mA at (\S+) ns" % pin, output, re.M)
    assert found, output
    drop, share, when, node, _, current, peak = found.groups()
    return float(drop), float(share), float(when), node, float(current), float(peak)


@pytest.fixture(scope="module")
def rail_run(tmp_path_factory):
    """The study's whole route on the hand case: deck, one ngspice run and the figures."""
    folder = tmp_path_factory.mktemp("rail")
    netlist = str(folder / "rail.spice")
    with open(netlist, "w") as handle:
        handle.write(rail_text())
    layout = layout_before(folder, netlist)
    return folder, netlist, layout


def run_study(capsys, *arguments):
    status = study.main(list(arguments))
    return status, capsys.readouterr().out


def test_hand_case_end_to_end(rail_run, capsys):
    folder, netlist, layout = rail_run
    status, output = run_study(capsys, "--netlist", netlist, "--layout", layout, "--folder", str(folder / "run"),
                               "--positions", PLACES)
    assert status == 0, output

    drop, share, when, node, current, peak = figures(output, "vdd")
    assert drop == pytest.approx(VDD_DROP_MV, rel=0.01)
    assert share == pytest.approx(VDD_DROP_MV / 1.2 / 10, rel=0.01)
    assert 20.05 <= when <= 20.15 and 20.05 <= peak <= 20.15
    assert node == "vdd__t4" and "at (20.00, 0.30) um" in output
    assert current == pytest.approx(2.0, rel=0.001)

    drop, _, when, node, current, _ = figures(output, "vss")
    assert drop == pytest.approx(VSS_DROP_MV, rel=0.01)
    assert 20.05 <= when <= 20.15
    assert node == "vss__g2"
    assert current == pytest.approx(2.0, rel=0.01)

    # The pieces in between take their share of the rail
    middle = re.search(r"^  vdd__p2\s+(\S+) mV", output, re.M)
    assert float(middle.group(1)) == pytest.approx(VDD_DROP_MV / 2, rel=0.01)


@pytest.mark.parametrize("limit, status", [(14.6, 1), (14.75, 0)])
def test_limit_just_past_and_just_inside(rail_run, capsys, limit, status):
    folder, netlist, layout = rail_run
    waves = folder / "run" / study.WAVES
    if not waves.exists():
        run_study(capsys, "--netlist", netlist, "--layout", layout, "--folder", str(folder / "run"))
    found, output = run_study(capsys, "--netlist", netlist, "--layout", layout, "--waves", str(waves),
                              "--limit", str(limit))
    assert found == status, output
    assert ("FAIL vdd drops" in output) == bool(status)
    assert "FAIL vss" not in output


# LIMIT
def test_judge_just_inside_and_just_past():
    assert study.judge({"vdd": 0.05999, "vss": -0.05999}, 60) == []
    assert study.judge({"vdd": 0.06001, "vss": 0.001}, 60) == ["vdd drops 60.01 mV, over the limit of 60 mV"]
    assert study.judge({"vdd": 0.001, "vss": -0.06001}, 60) == ["vss drops 60.01 mV, over the limit of 60 mV"]
    assert study.judge({"vdd": 1.0}, None) == []


# MEASURE
def waves(pin_values, nodes):
    data = {"time": numpy.array([0.0, 1e-9, 2e-9, 3e-9])}
    data.update({"v(%s)" % pin: numpy.full(4, value) for pin, value in pin_values.items()})
    data.update({"v(xdut.%s)" % name: numpy.array(values) for name, values in nodes.items()})
    return data


@pytest.mark.parametrize("order", [("vdd__a", "vdd__b"), ("vdd__b", "vdd__a")])
def test_largest_drop_in_both_orders(order):
    data = waves({"vdd": 1.2}, {"vdd__a": [1.2, 1.19, 1.17, 1.2], "vdd__b": [1.2, 1.15, 1.19, 1.2]})
    drop, when, node = study.worst_drop(data, "vdd", list(order))
    assert (node, when) == ("vdd__b", 1e-9)
    assert drop == pytest.approx(0.05)


@pytest.mark.parametrize("order", [("vss__a", "vss__b"), ("vss__b", "vss__a")])
def test_ground_rises_are_drops(order):
    data = waves({"vss": 0.0}, {"vss__a": [0.0, 0.02, 0.0, 0.0], "vss__b": [0.0, 0.0, 0.0, 0.04]})
    drop, when, node = study.worst_drop(data, "vss", list(order))
    assert (node, when) == ("vss__b", 3e-9)
    assert drop == pytest.approx(0.04)


def test_overshoot_larger_than_any_drop_keeps_its_sign():
    data = waves({"vdd": 1.2}, {"vdd__a": [1.2, 1.19, 1.2, 1.2], "vdd__b": [1.2, 1.2, 1.23, 1.2]})
    drop, when, node = study.worst_drop(data, "vdd", ["vdd__a", "vdd__b"])
    assert (node, when) == ("vdd__b", 2e-9)
    assert drop == pytest.approx(-0.03)


def test_peak_current_of_each_pin():
    data = {"time": numpy.array([0.0, 1e-9, 2e-9]), "i(vdd)": numpy.array([-1e-3, -3e-3, 0.5e-3]),
            "i(vss)": numpy.array([2e-3, 1e-3, -4e-3])}
    assert study.peak_current(data, "vdd") == pytest.approx((3e-3, 1e-9))
    assert study.peak_current(data, "vss") == pytest.approx((2e-3, 0.0))


def test_missing_node_in_the_waveform_fails():
    data = waves({"vdd": 1.2}, {"vdd__a": [1.2] * 4})
    with pytest.raises(MeasureError, match="no trace v\\(xdut.vdd__b\\)"):
        study.worst_drop(data, "vdd", ["vdd__a", "vdd__b"])


# NETLIST
def test_supply_nets_of_the_case():
    ports, body = study.read_block(RAIL)
    nodes, devices = study.supply_net(ports, body, "vdd")
    assert nodes == ["vdd__p1", "vdd__p2", "vdd__p3", "vdd__t4"]
    assert devices == {"vdd__t4": ["X0"]}
    nodes, devices = study.supply_net(ports, body, "vss")
    assert nodes == ["vss__g1", "vss__g2"]


def test_unsplit_supply_fails(tmp_path):
    text = "\n".join(line for line in rail_text().splitlines() if not line.startswith("Rw"))
    text = text.replace("X0 vdd__t4 vss__g2 load", "X0 vdd vss load")
    ports, body = study.read_block(write(tmp_path, text))
    with pytest.raises(DropError, match="does not split vdd"):
        study.supply_net(ports, body, "vdd")


def test_piece_off_the_wiring_fails(tmp_path):
    ports, body = study.read_block(write(tmp_path, rail_text().replace("Rw3 vdd__p3 vdd__t4", "Rw3 vdd__p3 vdd__x")))
    with pytest.raises(DropError, match="does not reach vdd__t4"):
        study.supply_net(ports, body, "vdd")


def test_wiring_into_another_net_fails(tmp_path):
    ports, body = study.read_block(write(tmp_path, rail_text().replace("Rw5 vss__g1 vss__g2", "Rw5 vss__g1 phi1")))
    with pytest.raises(DropError, match="reaches phi1"):
        study.supply_net(ports, body, "vss")


def test_garbled_resistance_fails(tmp_path):
    ports, body = study.read_block(write(tmp_path, rail_text().replace("1.833333\nRw3", "1.8x3\nRw3")))
    with pytest.raises(DropError, match="unreadable resistance '1.8x3'"):
        study.supply_net(ports, body, "vdd")


def test_missing_pin_fails(tmp_path):
    ports, body = study.read_block(write(tmp_path, rail_text().replace("clk2_b vdd vss", "clk2_b vdd vss_ring")))
    with pytest.raises(DropError, match="no port vss"):
        study.supply_net(ports, body, "vss")


def test_missing_or_unterminated_netlist_fails(tmp_path):
    with pytest.raises(DropError, match="cannot read"):
        study.read_block(str(tmp_path / "absent.spice"))
    with pytest.raises(DropError, match="no subcircuit clkgen"):
        study.read_block(write(tmp_path, rail_text().replace(".subckt clkgen ", ".subckt clkgen_old ")))
    with pytest.raises(DropError, match="no .ends"):
        study.read_block(write(tmp_path, rail_text().split(".ends clkgen")[0]))


# DECK
def bench():
    with open(study.BENCH) as handle:
        return handle.read()


def test_deck_writes_every_node_at_code_3_ff_1v2():
    text = study.deck(bench(), "cells.spice", ["vdd__p1", "vss__g1"])
    assert text.startswith("* clkgen IR drop, ff at 1.2 V, code 3")
    assert ".param vdd=1.2\n" in text and ".temp -40\n" in text and "mos_ff" in text
    assert ".param code=3\n" in text and ".include cells.spice\n" in text
    assert re.search(r"^wrdata ir\.txt v\(vdd\) v\(vss\) i\(vdd\) i\(vss\) v\(xdut\.vdd__p1\) v\(xdut\.vss__g1\)$",
                     text, re.M)
    assert "phases.txt" not in text and text.endswith(".end\n")
    assert ".tran 1p 67.5n 0 1p" in study.deck(bench(), "cells.spice", ["vdd__p1"], step="1p")


def test_bench_without_its_ground_source_fails():
    with pytest.raises(DropError, match="'VSS vss 0 0'"):
        study.deck(bench().replace("VSS vss 0 0", "VSS vss 0 0.0"), "cells.spice", ["vdd__p1"])


# PLACES
def test_places_in_micrometres():
    places = study.positions(PLACES)
    assert places["t4"] == pytest.approx((20.0, 0.3))
    assert places["g1"] == pytest.approx((5.0, -7.0))


def test_garbled_or_missing_places_fail(tmp_path):
    with pytest.raises(DropError, match="line 3"):
        study.positions(write(tmp_path, "scale 1000 1 0.5\nkillnode \"p#\"\nrnode \"p1\" 0 1.2 1x00 60 0\n", "a.res.ext"))
    with pytest.raises(DropError, match="before the scale"):
        study.positions(write(tmp_path, "rnode \"p1\" 0 1.2 1000 60 0\n", "b.res.ext"))
    with pytest.raises(DropError, match="no place for vdd__p9"):
        study.place("vdd__p9", study.positions(PLACES))


# COMMAND LINE
def test_netlist_older_than_the_layout_fails(tmp_path, capsys):
    netlist = write(tmp_path, rail_text())
    layout = tmp_path / "clkgen.gds"
    layout.write_text("layout")
    stamp = os.path.getmtime(netlist) + 10
    os.utime(layout, (stamp, stamp))
    status, output = run_study(capsys, "--netlist", netlist, "--layout", str(layout), "--folder", str(tmp_path))
    assert status == 1 and "extract again" in output


def test_missing_layout_or_netlist_fails(tmp_path, capsys):
    netlist = write(tmp_path, rail_text())
    status, output = run_study(capsys, "--netlist", netlist, "--layout", str(tmp_path / "none.gds"))
    assert status == 1 and "FAIL no layout" in output
    layout = layout_before(tmp_path, netlist)
    status, output = run_study(capsys, "--netlist", str(tmp_path / "none.spice"), "--layout", layout)
    assert status == 1 and "FAIL cannot read" in output


def test_garbled_waveform_fails(tmp_path, capsys):
    netlist = write(tmp_path, rail_text())
    layout = layout_before(tmp_path, netlist)
    waves = write(tmp_path, "time v(vdd) v(vss)\n0 1.2 0\n1e-9 1.2 zero\n", study.WAVES)
    status, output = run_study(capsys, "--netlist", netlist, "--layout", layout, "--waves", waves)
    assert status == 1 and "FAIL" in output and "not a finite number" in output


def test_waveform_cut_short_fails(tmp_path, capsys):
    netlist = write(tmp_path, rail_text())
    layout = layout_before(tmp_path, netlist)
    waves = write(tmp_path, "time v(vdd) v(vss)\n0 1.2 0\n1e-9 1.2 0\n", study.WAVES)
    status, output = run_study(capsys, "--netlist", netlist, "--layout", layout, "--waves", waves)
    assert status == 1 and "before the end of the run" in output
