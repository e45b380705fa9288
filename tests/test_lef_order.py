import dataclasses
import os
import shutil
import subprocess
import sys

import pytest

import prairie.checks.__main__ as runner
from prairie.checks import CheckError, Result
from prairie.checks.lef_order import check, first_difference, macro_pins, subckt_ports

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "lef_order")


def case(name):
    return os.path.join(CASES, name)


def failed(spice, lef, cell="inv_min"):
    result = check(case(spice), case(lef), cell)
    assert result.check == "lef_order"
    assert result.cell == cell
    assert not result.passed
    return result.detail


# MATCHING ORDER
def test_matching_cell_passes():
    result = check(case("inv.spice"), case("inv.lef"), "inv_min")
    assert result == Result("lef_order", "inv_min", True, "4 pins in subckt order")


def test_result_is_frozen():
    result = check(case("inv.spice"), case("inv.lef"), "inv_min")
    with pytest.raises(dataclasses.FrozenInstanceError):
        result.passed = False


def test_ports_continued_with_plus():
    assert subckt_ports(open(case("pair.spice")).read(), "pair_n") == ["ga", "gb", "da", "db", "s", "vss"]
    assert check(case("pair.spice"), case("pair.lef"), "pair_n").passed


def test_parameters_end_the_port_list():
    assert subckt_ports(open(case("pair_params.spice")).read(), "pair_n") == ["ga", "gb", "da", "db", "s", "vss"]
    assert check(case("pair_params.spice"), case("pair.lef"), "pair_n").passed


def test_other_subckt_and_macro_are_skipped():
    assert check(case("buf.spice"), case("buf.lef"), "buf").passed
    assert check(case("buf.spice"), case("buf.lef"), "buf_half").passed


def test_cells_are_not_mixed_up():
    assert subckt_ports(open(case("buf.spice")).read(), "buf") == ["a", "y", "vdd", "vss"]
    assert macro_pins(open(case("buf.lef")).read(), "buf_half") == ["y", "a", "vss", "vdd"]
    detail = failed("buf.spice", "inv.lef", "buf")
    assert "no MACRO buf" in detail


# ORDER AND NAME DIFFERENCES
def test_pins_swapped_in_lef():
    assert failed("inv.spice", "inv_swapped.lef") == "position 1 holds LEF pin y but subckt port a"


def test_ports_swapped_in_spice():
    assert failed("inv_swapped.spice", "inv.lef") == "position 1 holds LEF pin a but subckt port y"


def test_names_are_case_sensitive():
    assert failed("inv.spice", "inv_upper_a.lef") == "position 1 holds LEF pin A but subckt port a"


def test_pin_missing_inside_lef():
    assert failed("inv.spice", "inv_no_y.lef") == "LEF lacks pin y, subckt port 2"


def test_last_pin_missing_from_lef():
    assert failed("inv.spice", "inv_no_vss.lef") == "LEF lacks pin vss, subckt port 4"


def test_extra_pin_inside_lef():
    assert failed("inv.spice", "inv_extra_en.lef") == "LEF has extra pin en at position 3"


def test_extra_pin_after_last_port():
    assert failed("inv.spice", "inv_extra_last.lef") == "LEF has extra pin en at position 5"


def test_first_difference_of_equal_lists():
    assert first_difference(["a", "y"], ["a", "y"]) is None


# INPUT THAT CANNOT BE CHECKED
def test_pin_block_not_closed():
    detail = failed("inv.spice", "inv_open_pin.lef")
    assert detail.endswith("PIN y at line 19 is not closed by END y before line 26")
    assert detail.startswith(case("inv_open_pin.lef"))


def test_macro_not_closed():
    assert "MACRO inv_min at line 5 is not closed by END inv_min" in failed("inv.spice", "inv_open_macro.lef")


def test_pin_without_name():
    assert "line 19: PIN without a name" in failed("inv.spice", "inv_unnamed_pin.lef")


def test_pin_twice():
    assert "PIN vdd appears twice" in failed("inv.spice", "inv_vdd_twice.lef")


def test_no_macro_for_cell():
    assert "no MACRO inv_min" in failed("inv.spice", "inv_max.lef")


def test_no_subckt_for_cell():
    assert "no .subckt inv_min" in failed("buf.spice", "inv.lef")


def test_subckt_twice():
    assert ".subckt inv_min defined twice, at lines 3 and 8" in failed("inv_twice.spice", "inv.lef")


def test_missing_spice_file():
    detail = failed("absent.spice", "inv.lef")
    assert detail.startswith(case("absent.spice") + ": cannot read")


def test_missing_lef_file():
    detail = failed("inv.spice", "absent.lef")
    assert detail.startswith(case("absent.lef") + ": cannot read")


def test_empty_spice_file():
    assert "no .subckt inv_min" in failed("empty.spice", "inv.lef")


def test_empty_lef_file():
    assert "no MACRO inv_min" in failed("inv.spice", "empty.lef")


def test_unreadable_files(tmp_path):
    binary = tmp_path / "binary.lef"
    binary.write_bytes(b"MACRO inv_min\n\xff\xfe\n")
    assert not check(case("inv.spice"), str(binary), "inv_min").passed
    assert not check(str(tmp_path), case("inv.lef"), "inv_min").passed


def test_parsers_raise_check_error():
    with pytest.raises(CheckError):
        subckt_ports("+ a y\n", "inv_min")
    with pytest.raises(CheckError):
        macro_pins("", "inv_min")


# RUNNER
def build_dir(tmp_path, pairs):
    for folder in ("spice", "lef"):
        (tmp_path / folder).mkdir()
    for cell, spice, lef in pairs:
        shutil.copy(case(spice), tmp_path / "spice" / (cell + ".spice"))
        shutil.copy(case(lef), tmp_path / "lef" / (cell + ".lef"))
    return str(tmp_path)


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "prairie.checks", *arguments],
                          cwd=ROOT, capture_output=True, text=True)


def lef_lines(completed):
    return [line for line in completed.stdout.splitlines() if line.split()[1:2] == ["lef_order"]]


def test_runner_passes_matching_cells(tmp_path):
    build = build_dir(tmp_path, [("inv_min", "inv.spice", "inv.lef"), ("pair_n", "pair.spice", "pair.lef")])
    completed = run(build, "inv_min", "pair_n")
    assert lef_lines(completed) == ["PASS lef_order inv_min", "PASS lef_order pair_n"]


def test_runner_fails_on_one_bad_cell(tmp_path):
    build = build_dir(tmp_path, [("inv_min", "inv.spice", "inv_swapped.lef"), ("pair_n", "pair.spice", "pair.lef")])
    completed = run(build, "inv_min", "pair_n")
    assert completed.returncode == 1
    assert lef_lines(completed) == [
        "FAIL lef_order inv_min: position 1 holds LEF pin y but subckt port a",
        "PASS lef_order pair_n",
    ]


def test_runner_fails_on_cell_without_views(tmp_path):
    build = build_dir(tmp_path, [])
    completed = run(build, "inv_min")
    assert completed.returncode == 1
    assert lef_lines(completed)[0].startswith("FAIL lef_order inv_min:")
    assert completed.stdout.splitlines()[-1] == "0 passed, 3 failed"


def test_runner_usage_without_cells(tmp_path):
    completed = run(str(tmp_path))
    assert completed.returncode == 2
    assert completed.stdout == ""


def test_runner_usage_without_build_dir(tmp_path):
    completed = run(str(tmp_path / "absent"), "inv_min")
    assert completed.returncode == 2
    assert "no build folder" in completed.stderr


def test_runner_counts_raising_check_as_failed(tmp_path, monkeypatch, capsys):
    def broken(build, cell):
        raise RuntimeError("no layout")

    monkeypatch.setattr(runner, "CHECKS", (("lef_order", runner.lef_order_views), ("broken", broken)))
    build = build_dir(tmp_path, [("inv_min", "inv.spice", "inv.lef")])
    assert runner.main([build, "inv_min"]) == 1
    assert capsys.readouterr().out.splitlines() == [
        "PASS lef_order inv_min",
        "FAIL broken inv_min: RuntimeError: no layout",
        "1 passed, 1 failed",
    ]
