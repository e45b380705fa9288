import importlib.util
import math
import os
import re

import pytest

import prairie.checks.__main__ as runner
from prairie.checks import Result, lu_b
from prairie.checks.lu_b import check

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "lu_b")

NO_TIE = "N+ Activ outside NWell but no substrate tie (pSD Activ outside NWell with Cont under Metal1)"


def _generator():
    spec = importlib.util.spec_from_file_location("lu_b_cases", os.path.join(CASES, "ties.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


ties = _generator()


def judged(tmp_path, case):
    result = check(ties.write(tmp_path, case), ties.CELL)
    assert (result.check, result.cell) == ("lu_b", ties.CELL)
    return result.detail, result.passed


def figure(detail):
    return float(re.match(r"largest N\+ to tie (-?[\d.]+) um, ", detail).group(1))


# LIMITS
@pytest.mark.parametrize("case, detail, passed", [
    ("inside", "largest N+ to tie 19.900 um, margin 0.100 um against 20 um", True),
    ("limit", "largest N+ to tie 20.000 um, margin 0.000 um against 20 um", True),
    ("past", "largest N+ to tie 20.100 um, margin -0.100 um against 20 um, "
             "N+ from (21, 0) to (21.1, 1) um lies past it", False),
])
def test_limit(tmp_path, case, detail, passed):
    assert judged(tmp_path, case) == (detail, passed)


# WORST OF TWO
@pytest.mark.parametrize("case", ["far_second", "far_first"])
def test_worst_of_two_areas(tmp_path, case):
    assert judged(tmp_path, case) == ("largest N+ to tie 17.000 um, margin 3.000 um against 20 um", True)


def test_nearest_of_two_ties(tmp_path):
    # 28 um of N+ between ties at 1 um and 31 um, so no point is over 15 um from the nearer one
    assert judged(tmp_path, "two_ties") == ("largest N+ to tie 15.000 um, margin 5.000 um against 20 um", True)


def test_hand_calculation(tmp_path):
    # the N+ lies up and right of the tie's corner at the origin, so its far corner at (9, 12) um is
    # sqrt(9^2 + 12^2) = 15 um away (Manhattan would read 21 um and the larger axis 12 um)
    expected = math.hypot(9.0, 12.0)
    detail, passed = judged(tmp_path, "hand")
    assert passed
    assert expected <= figure(detail) <= expected + 0.004


# WHAT COUNTS AS N+ AND AS A TIE
def test_channel_is_part_of_the_diffusion(tmp_path):
    # a 130 nm gate over the far end: without its channel the N+ would end at 19.97 um
    detail, passed = judged(tmp_path, "gate_far")
    assert not passed
    assert detail.startswith("largest N+ to tie 20.100 um, margin -0.100 um against 20 um")


def test_nplus_in_the_well_left_out(tmp_path):
    assert judged(tmp_path, "well") == ("largest N+ to tie 19.900 um, margin 0.100 um against 20 um", True)


def test_no_nplus_passes(tmp_path):
    assert judged(tmp_path, "no_nplus") == ("no N+ Activ outside NWell", True)


@pytest.mark.parametrize("case", ["no_tie", "floating_tie", "bare_tie", "well_tie"])
def test_no_tie_fails(tmp_path, case):
    assert judged(tmp_path, case) == (NO_TIE, False)


def test_hierarchy_flattened(tmp_path):
    assert judged(tmp_path, "hierarchy") == ("largest N+ to tie 19.900 um, margin 0.100 um against 20 um", True)


# INPUT THAT CANNOT BE CHECKED
def test_missing_file(tmp_path):
    path = str(tmp_path / "absent.gds")
    assert check(path, ties.CELL) == Result("lu_b", ties.CELL, False, "cannot be checked: %s: no such file" % path)


def test_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("HEADER 600\n")
    assert check(str(path), ties.CELL) == Result("lu_b", ties.CELL, False,
                                                 "cannot be checked: %s: not a GDS stream" % path)


def test_truncated_gds(tmp_path):
    whole = ties.write(tmp_path, "inside")
    path = tmp_path / "truncated.gds"
    path.write_bytes(open(whole, "rb").read()[:100])
    result = check(str(path), ties.CELL)
    assert not result.passed
    assert result.detail.startswith("cannot be checked: %s: cannot read:" % path)


def test_missing_top_cell(tmp_path):
    detail, passed = judged(tmp_path, "other_top")
    assert not passed
    assert detail.endswith("other_top.gds: no top cell tied")


def test_unmodelled_layer(tmp_path):
    assert judged(tmp_path, "block") == (
        "cannot be checked: tied draws PWell:block (46/21), which this check does not derive", False)


# RUNNER
def test_runner_prints_figure(tmp_path, monkeypatch, capsys):
    (tmp_path / "gds").mkdir()
    ties.draw(str(tmp_path / "gds" / "inv_min.gds"), **dict(ties.CASES["inside"], top="inv_min"))
    monkeypatch.setattr(runner, "CHECKS", (("lu_b", runner.lu_b_views),))
    assert runner.main([str(tmp_path), "inv_min"]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "PASS lu_b inv_min: largest N+ to tie 19.900 um, margin 0.100 um against 20 um",
        "1 passed, 0 failed",
    ]


def test_runner_fails_on_missing_gds(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(runner, "CHECKS", (("lu_b", runner.lu_b_views),))
    assert runner.main([str(tmp_path), "inv_min"]) == 1
    assert capsys.readouterr().out.splitlines() == [
        "FAIL lu_b inv_min: cannot be checked: %s: no such file" % (tmp_path / "gds" / "inv_min.gds"),
        "0 passed, 1 failed",
    ]


def test_runner_fails_on_crash(tmp_path, monkeypatch, capsys):
    def broken(nplus, ties):
        raise RuntimeError("no region")

    (tmp_path / "gds").mkdir()
    ties.draw(str(tmp_path / "gds" / "inv_min.gds"), **dict(ties.CASES["inside"], top="inv_min"))
    monkeypatch.setattr(lu_b, "judge", broken)
    monkeypatch.setattr(runner, "CHECKS", (("lu_b", runner.lu_b_views),))
    assert runner.main([str(tmp_path), "inv_min"]) == 1
    assert capsys.readouterr().out.splitlines() == ["FAIL lu_b inv_min: RuntimeError: no region",
                                                    "0 passed, 1 failed"]
