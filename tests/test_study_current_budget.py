import os
import re
import sys

import numpy
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "studies"))

import current_budget as study  # noqa: E402
from current_budget import BudgetError  # noqa: E402
from prairie.measure import MeasureError  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "current_budget", "clkgen.spice")
TREE = {
    "XIN": "buffer",
    "XSYNC": "retiming",
    "XPATH": {"XRES": "restore", "XBIAS": "bias"},
    "XFF": {"XMPO1": "outputs", "XMPO2": "outputs", "*": "core"},
}
PARTS = ["buffer", "retiming", "restore", "bias", "core", "outputs"]


def case():
    with open(CASE) as handle:
        return handle.read()


def bench():
    with open(study.BENCH) as handle:
        return handle.read()


def without(text, name):
    kept = [line for line in text.splitlines() if not line.startswith(name + " ")]
    assert len(kept) == len(text.splitlines()) - 1
    return "\n".join(kept)


# SPLIT
def test_each_instance_gets_its_own_supply():
    copies, supplies = study.split(study.subcircuits(case()), "clkgen", TREE)
    assert supplies == ["vdd_" + part for part in PARTS]

    top = study.subcircuits(copies["clkgen_budget"])["clkgen_budget"]
    assert top[0].split()[2:] == "clk rst sel0 sel1 phi1 phi2 clk2 clk2_b vdd vss".split() + supplies
    lines = {line.split()[0]: line.split() for line in top[1:-1]}
    assert lines["XIN"] == "XIN clk ckb ck vdd_buffer vss clkbuf".split()
    assert lines["XSYNC"] == "XSYNC rst ckb rs vdd_retiming vss rsync".split()
    assert lines["XPATH"][-3:] == ["vdd_restore", "vdd_bias", "delay_path_budget"]
    assert lines["XFF"][9:] == ["vdd_core", "vss", "vdd_outputs", "dcvs_ff_out_budget"]

    text = study.deck("ss", 3, bench(), "cells.spice", copies, supplies)
    assert ".param vdd=1.2\n" in text and ".param code=3\n" in text
    for net in supplies:
        assert re.search(r"^%s %s 0 \{vdd\}$" % (net.upper(), net), text, re.M)
        assert re.search(r"^wrdata phases\.txt .* i\(%s\)( |$)" % net, text, re.M)
    assert re.search(r"^XDUT .* vdd vss %s clkgen_budget$" % " ".join(supplies), text, re.M)


def test_device_lines_are_unchanged():
    library = study.subcircuits(case())
    copies, _ = study.split(library, "clkgen", TREE)
    assert set(copies) == {"clkgen_budget", "delay_path_budget", "dcvs_ff_out_budget"}

    # Device lines differ from the original only in their supply
    flip_flop = study.subcircuits(copies["dcvs_ff_out_budget"])["dcvs_ff_out_budget"]
    assert [re.sub(r"\bvdd_\w+", "vdd", line) for line in flip_flop[1:-1]] == library["dcvs_ff_out"][1:-1]
    moved = [line.split()[0] for line in flip_flop[1:-1] if "vdd_outputs" in line.split()[1:]]
    assert moved == ["XMPO1", "XMPO2"]

    # The deck includes the cells as they are and adds only the copies
    text = study.deck("tt", 0, bench(), "cells.spice", copies, ())
    assert ".include cells.spice" in text
    assert not re.search(r"^\.subckt (clkgen|delay_path|dcvs_ff_out|clkbuf|rsync) ", text, re.M)


def test_whole_deck_is_the_bench_at_1v2():
    text = study.deck("ff", 0, bench(), "cells.spice")
    assert study.DUT in text.splitlines()
    assert ".param vdd=1.2\n" in text and ".temp -40\n" in text and "mos_ff" in text
    assert "_budget" not in text


@pytest.mark.parametrize("name", ["XIN", "XSYNC", "XPATH", "XFF"])
def test_missing_instance_fails(name):
    library = study.subcircuits(without(case(), name))
    with pytest.raises(BudgetError, match="no instance %s in clkgen" % name):
        study.split(library, "clkgen", TREE)


def test_missing_instance_one_level_down_fails():
    library = study.subcircuits(without(case(), "XMPO2"))
    with pytest.raises(BudgetError, match="no instance XMPO2 in dcvs_ff_out"):
        study.split(library, "clkgen", TREE)


def test_missing_block_fails():
    text = case().replace(".subckt clkgen ", ".subckt clkgen_old ").replace(".ends clkgen\n", ".ends clkgen_old\n")
    with pytest.raises(BudgetError, match="no subcircuit clkgen"):
        study.split(study.subcircuits(text), "clkgen", TREE)


def test_missing_cell_below_fails():
    text = case().replace(".subckt dcvs_ff_out ", ".subckt dcvs_ff ").replace(".ends dcvs_ff_out", ".ends dcvs_ff")
    with pytest.raises(BudgetError, match="no subcircuit dcvs_ff_out in"):
        study.split(study.subcircuits(text), "clkgen", TREE)


def test_unnamed_line_on_vdd_fails():
    text = case().replace("XFF ck", "XEXTRA ck y vdd vss clkbuf\nXFF ck")
    with pytest.raises(BudgetError, match="XEXTRA in clkgen draws from vdd"):
        study.split(study.subcircuits(text), "clkgen", TREE)


def test_named_device_off_vdd_fails():
    tree = dict(TREE, XFF={"XMPO1": "outputs", "XMNP1": "outputs", "*": "core"})
    with pytest.raises(BudgetError, match="XMNP1 .* does not draw from vdd"):
        study.split(study.subcircuits(case()), "clkgen", tree)


def test_unterminated_subcircuit_fails():
    with pytest.raises(BudgetError, match="no .ends"):
        study.subcircuits(case().replace(".ends clkgen", ""))


def test_bench_without_its_supply_line_fails():
    copies, supplies = study.split(study.subcircuits(case()), "clkgen", TREE)
    with pytest.raises(BudgetError, match="VDD vdd 0"):
        study.deck("tt", 0, bench().replace("VDD vdd 0 {vdd}", "VDD vdd 0 1.2"), "cells.spice", copies, supplies)


def test_every_part_is_on_one_line_of_the_plan():
    members = [part for _, _, parts in study.LINES for part in parts]
    assert sorted(members) == sorted(study.parts())
    assert set(study.LOAD_PARTS.values()) <= set(members)


# SUM
def test_sum_just_past_one_percent_fails():
    with pytest.raises(BudgetError, match="over 1 %"):
        study.check_sum(808.1, 800.0)
    with pytest.raises(BudgetError, match="over 1 %"):
        study.check_sum(791.9, 800.0)


def test_sum_just_inside_one_percent_passes():
    assert study.check_sum(807.9, 800.0) == pytest.approx(0.009875)
    assert study.check_sum(792.1, 800.0) == pytest.approx(-0.009875)


def test_whole_block_without_current_fails():
    with pytest.raises(BudgetError):
        study.check_sum(0.0, 0.0)
    with pytest.raises(BudgetError):
        study.check_sum(10.0, float("nan"))


# WAVEFORMS
def write(folder, text):
    with open(os.path.join(folder, "phases.txt"), "w") as handle:
        handle.write(text)
    return str(folder)


def test_garbled_data_file_fails(tmp_path):
    folder = write(tmp_path, "time i(vdd_buffer)\n0 -1e-4\n1e-9 -1e-4 7\n2e-9 -1e-4\n")
    with pytest.raises(MeasureError, match="fields"):
        study.waveform(folder, 2e-9)
    folder = write(tmp_path, "time i(vdd_buffer)\n0 -1e-4\n1e-9 nan\n2e-9 -1e-4\n")
    with pytest.raises(MeasureError, match="finite"):
        study.waveform(folder, 2e-9)


def test_missing_data_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        study.waveform(str(tmp_path), 2e-9)


def test_run_cut_short_fails(tmp_path):
    folder = write(tmp_path, "time i(vdd_buffer)\n0 -1e-4\n1e-9 -1e-4\n")
    with pytest.raises(BudgetError, match="before the end"):
        study.waveform(folder, 67.5e-9)


def test_missing_trace_fails():
    time = numpy.linspace(0, 67.5e-9, 1001)
    with pytest.raises(MeasureError, match="no trace i\\(vdd_bias\\)"):
        study.supply_currents({"time": time, "i(vdd_buffer)": -1e-4 + 0 * time}, ["vdd_buffer", "vdd_bias"])


def test_currents_over_the_last_32_ns():
    time = numpy.linspace(0, 67.5e-9, 13501)
    # 100 uA before the window and 250 uA in it
    current = numpy.where(time < 67.5e-9 - 32e-9, -100e-6, -250e-6)
    found = study.supply_currents({"time": time, "i(vdd_buffer)": current}, ["vdd_buffer"])
    assert found["vdd_buffer"] == pytest.approx(250, abs=0.1)


def test_load_figure_is_c_v_f():
    time = numpy.linspace(0, 67.5e-9, 13501)
    phase = numpy.where(numpy.floor(time / 1e-9) % 2 == 1, 1.2, 0.0)    # 500 MHz
    data = {"time": time, "v(phi1)": phase}
    found = study.load_currents(data, {"phi1": 50e-15})
    assert found["phi1"] == pytest.approx(50e-15 * 1.2 * 500e6 * 1e6)


def test_study_fails_without_the_block(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(study, "TREE", TREE)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(without(case(), "XSYNC"))
    assert study.main(["--netlist", str(netlist), "--folder", str(tmp_path / "runs")]) == 1
    assert "FAIL no instance XSYNC in clkgen" in capsys.readouterr().out
