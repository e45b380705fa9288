import importlib.util
import os

import pytest

import prairie.checks.__main__ as runner
from prairie.checks import Result, wide_metal
from prairie.checks.wide_metal import check

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "wide_metal")

NONE = {
    "Metal1": "Metal1 has no line wider than 0.3 um",
    "Metal2": "Metal2 has no line wider than 0.39 um",
    "Metal3": "Metal3 has no line wider than 0.39 um",
    "Metal4": "Metal4 has no line wider than 0.39 um",
    "Metal5": "Metal5 has no line wider than 0.39 um",
    "TopMetal2": "TopMetal2 has no line wider than 5 um",
}


def _generator():
    spec = importlib.util.spec_from_file_location("wide_metal_cases", os.path.join(CASES, "lines.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


lines = _generator()


def judged(tmp_path, case):
    """Results of a case on the layers that have wide lines, as detail: passed."""
    results = check(lines.write(tmp_path, case), lines.CELL)
    assert {(result.check, result.cell) for result in results} == {("wide_metal", lines.CELL)}
    return {result.detail: result.passed for result in results if result.detail not in NONE.values()}


def only(tmp_path, case):
    [(detail, passed)] = judged(tmp_path, case).items()
    return detail, passed


# LIMITS
@pytest.mark.parametrize("case, detail, passed", [
    ("m1_inside", "Metal1 wide space 0.220 um, margin +0.000 um (M1.e)", True),
    ("m1_past", "Metal1 wide space 0.215 um, margin -0.005 um (M1.e) from (0, 0.5) to (2, 0.715) um", False),
    ("m2_inside", "Metal2 wide space 0.240 um, margin +0.000 um (M2.e)", True),
    ("m2_past", "Metal2 wide space 0.235 um, margin -0.005 um (M2.e) from (0, 0.5) to (2, 0.735) um", False),
    ("m5_inside", "Metal5 wide space 0.240 um, margin +0.000 um (M5.e)", True),
    ("m5_past", "Metal5 wide space 0.235 um, margin -0.005 um (M5.e) from (0, 0.5) to (2, 0.735) um", False),
    ("tm2_inside", "TopMetal2 wide space 5.000 um, margin +0.000 um (TM2.bR)", True),
    ("tm2_past", "TopMetal2 wide space 4.995 um, margin -0.005 um (TM2.bR) from (0, 5.5) to (52, 10.495) um", False),
])
def test_limit(tmp_path, case, detail, passed):
    assert only(tmp_path, case) == (detail, passed)


@pytest.mark.parametrize("level, margin", [(1, 0.38), (3, 0.36)])
def test_limit_over_10um(tmp_path, level, margin):
    names = {"layer": "Metal%d" % level, "e": "M%d.e" % level, "f": "M%d.f" % level}
    assert judged(tmp_path, "m%d_10um_inside" % level) == {
        "%(layer)s wide space 0.600 um, margin +%(margin).3f um (%(e)s)" % dict(names, margin=margin): True,
        "%(layer)s wide space 0.600 um, margin +0.000 um (%(f)s)" % names: True,
    }
    assert judged(tmp_path, "m%d_10um_past" % level) == {
        "%(layer)s wide space 0.595 um, margin +%(margin).3f um (%(e)s)" % dict(names, margin=margin - 0.005): True,
        "%(layer)s wide space 0.595 um, margin -0.005 um (%(f)s) from (0, 10.5) to (12, 11.095) um" % names: False,
    }


def test_hand_calculation(tmp_path):
    # a 0.5 um Metal2 line, its neighbour 0.3 um above
    space = 0.800 - 0.500
    margin = space - 0.240
    detail = "Metal2 wide space %.3f um, margin %+.3f um (M2.e)" % (space, margin)
    assert detail == "Metal2 wide space 0.300 um, margin +0.060 um (M2.e)"
    results = check(lines.write(tmp_path, "hand"), lines.CELL)
    assert results == [Result("wide_metal", lines.CELL, True, NONE["Metal1"]),
                       Result("wide_metal", lines.CELL, True, detail),
                       Result("wide_metal", lines.CELL, True, NONE["Metal3"]),
                       Result("wide_metal", lines.CELL, True, NONE["Metal4"]),
                       Result("wide_metal", lines.CELL, True, NONE["Metal5"]),
                       Result("wide_metal", lines.CELL, True, NONE["TopMetal2"])]


# RULES THAT DO NOT APPLY
@pytest.mark.parametrize("case", ["m1_narrow", "m2_narrow"])
def test_narrow_line_at_small_space(tmp_path, case):
    results = check(lines.write(tmp_path, case), lines.CELL)
    assert [result.detail for result in results] == list(NONE.values())
    assert all(result.passed for result in results)


def test_line_of_10um_is_not_over_10um(tmp_path):
    assert judged(tmp_path, "m1_10um_narrow") == {"Metal1 wide space 0.400 um, margin +0.180 um (M1.e)": True}


@pytest.mark.parametrize("case, detail", [
    ("m1_short", "Metal1 wide space over 2.200 um (M1.e)"),
    ("m1_run_1um", "Metal1 wide space over 2.200 um (M1.e)"),
    ("tm2_short", "TopMetal2 wide space over 50.000 um (TM2.bR)"),
])
def test_run_too_short(tmp_path, case, detail):
    assert only(tmp_path, case) == (detail, True)


def test_run_just_over_1um(tmp_path):
    assert only(tmp_path, "m1_run_past") == (
        "Metal1 wide space 0.180 um, margin -0.040 um (M1.e) from (0, 0.5) to (1.005, 0.68) um", False)


def test_run_of_10um(tmp_path):
    assert judged(tmp_path, "m1_10um_short") == {"Metal1 wide space 0.400 um, margin +0.180 um (M1.e)": True,
                                                 "Metal1 wide space over 6.000 um (M1.f)": True}


def test_notch_of_one_polygon(tmp_path):
    assert only(tmp_path, "notch") == ("Metal1 wide space over 2.200 um (M1.e)", True)


# LEAST SPACE
@pytest.mark.parametrize("case, where", [("least_below", "from (0, -0.215) to (2, 0) um"),
                                         ("least_above", "from (0, 0.5) to (2, 0.715) um")])
def test_least_of_two_spaces(tmp_path, case, where):
    assert only(tmp_path, case) == ("Metal1 wide space 0.215 um, margin -0.005 um (M1.e) " + where, False)


# MERGING AND HIERARCHY
@pytest.mark.parametrize("case", ["halves", "hierarchy"])
def test_merged_and_flattened(tmp_path, case):
    assert only(tmp_path, case) == (
        "Metal1 wide space 0.215 um, margin -0.005 um (M1.e) from (0, 0.5) to (2, 0.715) um", False)


# INPUT THAT CANNOT BE CHECKED
def test_missing_file(tmp_path):
    path = str(tmp_path / "absent.gds")
    assert check(path, lines.CELL) == [
        Result("wide_metal", lines.CELL, False, "cannot be checked: %s: no such file" % path)]


def test_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("HEADER 600\n")
    assert check(str(path), lines.CELL) == [
        Result("wide_metal", lines.CELL, False, "cannot be checked: %s: not a GDS stream" % path)]


def test_truncated_gds(tmp_path):
    whole = lines.write(tmp_path, "m1_inside")
    path = tmp_path / "truncated.gds"
    path.write_bytes(open(whole, "rb").read()[:100])
    [result] = check(str(path), lines.CELL)
    assert not result.passed
    assert result.detail.startswith("cannot be checked: %s: cannot read:" % path)


def test_missing_top_cell(tmp_path):
    [result] = check(lines.write(tmp_path, "other_top"), lines.CELL)
    assert not result.passed
    assert result.detail.endswith("other_top.gds: no top cell lines")


# RUNNER
def test_runner_prints_figures(tmp_path, monkeypatch, capsys):
    (tmp_path / "gds").mkdir()
    lines.draw(str(tmp_path / "gds" / "inv_min.gds"), lines.beside(lines.METAL1, 500, 215)[:1] +
               lines.beside(lines.METAL2, 500, 300), top="inv_min")
    monkeypatch.setattr(runner, "CHECKS", (("wide_metal", runner.wide_metal_views),))
    assert runner.main([str(tmp_path), "inv_min"]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "PASS wide_metal inv_min: Metal1 wide space over 2.200 um (M1.e)",
        "PASS wide_metal inv_min: Metal2 wide space 0.300 um, margin +0.060 um (M2.e)",
        "PASS wide_metal inv_min: Metal3 has no line wider than 0.39 um",
        "PASS wide_metal inv_min: Metal4 has no line wider than 0.39 um",
        "PASS wide_metal inv_min: Metal5 has no line wider than 0.39 um",
        "PASS wide_metal inv_min: TopMetal2 has no line wider than 5 um",
        "6 passed, 0 failed",
    ]


def test_runner_fails_on_missing_gds(tmp_path, capsys):
    assert runner.main([str(tmp_path), "inv_min"]) == 1
    assert "FAIL wide_metal inv_min: cannot be checked: %s: no such file" % (
        tmp_path / "gds" / "inv_min.gds") in capsys.readouterr().out.splitlines()


def test_runner_fails_on_crash(tmp_path, monkeypatch, capsys):
    def broken(layer, polygons):
        raise RuntimeError("no region")

    (tmp_path / "gds").mkdir()
    lines.draw(str(tmp_path / "gds" / "inv_min.gds"), lines.beside(lines.METAL1, 500, 220), top="inv_min")
    monkeypatch.setattr(wide_metal, "judge", broken)
    monkeypatch.setattr(runner, "CHECKS", (("wide_metal", runner.wide_metal_views),))
    assert runner.main([str(tmp_path), "inv_min"]) == 1
    assert capsys.readouterr().out.splitlines() == ["FAIL wide_metal inv_min: RuntimeError: no region",
                                                    "0 passed, 1 failed"]
