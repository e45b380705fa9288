import importlib.util
import os
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

import prairie.cells
import prairie.checks.__main__ as runner
from prairie.checks import Result
from prairie.checks.guard_ring import check
from prairie.description import Cell, GuardRing, Pin
from prairie.gates import inv

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "guard_ring")
KIT_KLAYOUT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")

VSS = GuardRing("substrate", "vss")
VDD = GuardRing("well", "vdd")


def _generator():
    spec = importlib.util.spec_from_file_location("guard_ring_cases", os.path.join(CASES, "rings.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


rings = _generator()


def judged(tmp_path, case, ring=VSS, cell=rings.CELL):
    results = check(rings.write(tmp_path, case), cell, [ring])
    assert len(results) == 1
    assert results[0].check == "guard_ring"
    assert results[0].cell == cell
    return results[0]


def failed(tmp_path, case, ring=VSS, cell=rings.CELL):
    result = judged(tmp_path, case, ring, cell)
    assert not result.passed, result.detail
    return result.detail


# GOOD RINGS
def test_closed_substrate_ring_passes(tmp_path):
    result = judged(tmp_path, "closed")
    assert result == Result("guard_ring", "ringed", True,
                            "guard_ring: substrate ring on vss is closed, implanted, under Metal1, contacted and tied")


def test_closed_well_ring_passes(tmp_path):
    assert judged(tmp_path, "well", VDD).passed


def test_no_rings_no_results(tmp_path):
    assert check(str(tmp_path / "absent.gds"), "ringed", []) == []


# BROKEN RINGS
def test_ring_cut_by_one_pitch(tmp_path):
    detail = failed(tmp_path, "cut")
    assert detail.startswith("guard_ring: ring on vss is not closed: no closed ring of Activ")
    assert "gap of 0.34 um on the right side, from (3.6, 0.33) um to (3.6, 0.67) um" in detail


def test_ring_open_by_a_tenth(tmp_path):
    detail = failed(tmp_path, "open")
    assert detail.startswith("guard_ring: ring on vss is not closed: no closed ring of Activ")
    assert "gap of 0.1 um on the top side, from (0.9, 2.78) um to (1, 2.78) um" in detail


def test_ring_short_of_contacts(tmp_path):
    detail = failed(tmp_path, "sparse")
    assert detail.startswith("guard_ring: ring on vss lacks contacts: no Cont over 1.54 um of the left side")
    assert "(at most 0.68 um allowed)" in detail


def test_ring_not_tied(tmp_path):
    assert failed(tmp_path, "untied") == \
        "guard_ring: ring on vss is not tied to vss: label vss at (1, 0.5) um is not on the ring's Metal1"


def test_ring_label_of_another_net(tmp_path):
    ring = GuardRing("substrate", "gnd")
    assert failed(tmp_path, "closed", ring) == \
        "guard_ring: ring on gnd is not tied to gnd: no gnd label on Metal1 text (8/25) in the top cell"


def test_substrate_ring_without_psd(tmp_path):
    detail = failed(tmp_path, "no_psd")
    assert detail.startswith("guard_ring: ring on vss has the wrong implant for a substrate ring:")
    assert detail.endswith("lies outside pSD")


def test_well_ring_under_psd(tmp_path):
    assert failed(tmp_path, "well_in_psd", VDD) == ("guard_ring: ring on vdd has the wrong implant for a well ring: "
                                                    "Activ from (-1.6, 0.5) um to (-1, 1.5) um lies in pSD")


def test_substrate_ring_judged_as_well_ring(tmp_path):
    assert failed(tmp_path, "closed", VDD).endswith("lies outside NWell")


def test_each_ring_of_a_cell_is_judged(tmp_path):
    results = check(rings.write(tmp_path, "closed"), rings.CELL, [VSS, VDD])
    assert [result.passed for result in results] == [True, False]
    assert results[1].detail.startswith("guard_ring: ring on vdd is not closed")


# INPUT THAT CANNOT BE CHECKED
def test_missing_file(tmp_path):
    path = str(tmp_path / "absent.gds")
    [result] = check(path, rings.CELL, [VSS])
    assert not result.passed
    assert result.detail == "guard_ring: ring on vss cannot be checked: %s: no such file" % path


def test_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("HEADER 600\n")
    [result] = check(str(path), rings.CELL, [VSS])
    assert not result.passed
    assert result.detail.startswith("guard_ring: ring on vss cannot be checked: %s: cannot read:" % path)


def test_truncated_gds(tmp_path):
    whole = rings.write(tmp_path, "closed")
    path = tmp_path / "truncated.gds"
    path.write_bytes(open(whole, "rb").read()[:200])
    [result] = check(str(path), rings.CELL, [VSS])
    assert not result.passed
    assert "cannot read" in result.detail


def test_missing_top_cell(tmp_path):
    detail = failed(tmp_path, "other_top")
    assert detail.startswith("guard_ring: ring on vss cannot be checked:")
    assert detail.endswith("other_top.gds: no top cell ringed")


def test_missing_layer(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(rings.CELL)
    cell.shapes(layout.layer(1, 0)).insert(db.Box(0, 0, 1000, 1000))
    path = str(tmp_path / "bare.gds")
    layout.write(path)
    [result] = check(path, rings.CELL, [VSS])
    assert not result.passed
    assert result.detail.endswith("no Cont (6/0) under cell ringed")


# RINGS FROM prairie.ring
def test_drawn_rings_pass(tmp_path):
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH")
    path = tmp_path / "drawn.gds"
    environment = dict(os.environ, KLAYOUT_PATH=KIT_KLAYOUT, HOME=str(tmp_path), TMPDIR=str(tmp_path))
    completed = subprocess.run(["klayout", "-zz", "-r", os.path.join(CASES, "draw_rings.py"),
                                "-rd", "root=%s" % ROOT, "-rd", "out=%s" % path],
                               cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)
    assert completed.returncode == 0, completed.stdout + completed.stderr
    assert path.stat().st_size < 50000
    narrow_well = GuardRing("well", "vdd", "0.3u")
    for cell, declared in (("substrate", [VSS]), ("well", [narrow_well]), ("both", [VSS, narrow_well]),
                           ("odd", [GuardRing("substrate", "vss", "0.455u")])):
        for result in check(str(path), cell, declared):
            assert result.passed, result.detail


# RUNNER
def ringed_inverter(name):
    if name != "inv_ringed":
        raise KeyError("no cell named %r" % name)
    pins = [Pin("a", "in"), Pin("y", "out"), Pin("vdd", "power"), Pin("vss", "ground")]
    return Cell("inv_ringed", pins, inv("1", "a", "y", "1u", "2u"), rings=(VSS,))


def test_runner_fails_on_missing_ring_gds(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(prairie.cells, "by_name", ringed_inverter)
    assert runner.main([str(tmp_path), "inv_ringed"]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert "FAIL guard_ring inv_ringed: guard_ring: ring on vss cannot be checked: %s: no such file" % (
        tmp_path / "gds" / "inv_ringed.gds") in lines
    assert lines[-1] == "0 passed, 4 failed"


def test_runner_judges_ring_gds(tmp_path, monkeypatch, capsys):
    (tmp_path / "gds").mkdir()
    rings.draw(str(tmp_path / "gds" / "inv_ringed.gds"), top="inv_ringed")
    monkeypatch.setattr(prairie.cells, "by_name", ringed_inverter)
    runner.main([str(tmp_path), "inv_ringed"])
    assert "PASS guard_ring inv_ringed" in capsys.readouterr().out.splitlines()


def test_runner_prints_nothing_for_cells_without_rings(tmp_path, capsys):
    assert prairie.cells.by_name("inv_min").rings == ()
    runner.main([str(tmp_path), "inv_min"])
    assert not [line for line in capsys.readouterr().out.splitlines() if "guard_ring" in line]


def test_runner_fails_on_unknown_cell(tmp_path):
    completed = subprocess.run([sys.executable, "-m", "prairie.checks", str(tmp_path), "nocell"],
                               cwd=ROOT, capture_output=True, text=True)
    assert completed.returncode == 1
    assert "FAIL guard_ring nocell: guard_ring: no cell nocell in prairie.cells" in completed.stdout.splitlines()
