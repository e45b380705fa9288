import os
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT_KLAYOUT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")


def run_klayout(script, tmp_path, klayout_path, **values):
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH")
    environment = dict(os.environ, KLAYOUT_PATH=klayout_path, HOME=str(tmp_path), TMPDIR=str(tmp_path))
    command = ["klayout", "-zz", "-r", script]
    for key, value in values.items():
        command += ["-rd", "%s=%s" % (key, value)]
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)


def test_draw_fails_without_klayout_path(tmp_path):
    result = run_klayout("prairie/views.py", tmp_path, "", out=tmp_path / "build", cells="inv_min")
    assert result.returncode != 0
    assert "SG13_dev" in result.stdout + result.stderr
    assert not (tmp_path / "build" / "gds" / "inv_min.gds").exists()


def test_draw_fails_on_missing_pcell(tmp_path):
    result = run_klayout("tests/cases/draw_missing_pcell.py", tmp_path, KIT_KLAYOUT, root=ROOT)
    assert result.returncode == 3, result.stdout + result.stderr
    assert "nopcell" in result.stdout


def test_draw_one_cell(tmp_path):
    result = run_klayout("prairie/views.py", tmp_path, KIT_KLAYOUT, out=tmp_path / "build", cells="inv_min")
    assert result.returncode == 0, result.stdout + result.stderr
    gds = tmp_path / "build" / "gds" / "inv_min.gds"
    assert gds.stat().st_size > 1000
    lef = (tmp_path / "build" / "lef" / "inv_min.lef").read_text()
    assert [line.split()[1] for line in lef.splitlines() if line.strip().startswith("PIN ")] == ["a", "y", "vdd", "vss"]


def test_strap_reaches_only_the_rails_it_crosses(tmp_path):
    result = run_klayout("tests/cases/strap_case.py", tmp_path, KIT_KLAYOUT, root=ROOT)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    # two crossings of 1000 x 400 nm: two cuts across and one row each, on each level
    assert "reached 2 via1 4 via2 4 via3 0" in lines
    assert "refused Metal1 over Metal1: yes" in lines
    assert "refused Metal2 over Metal3: yes" in lines
    assert "refused TopMetal1 over Metal1: yes" in lines
    assert "refused narrow: yes" in lines


def test_pin_has_shape_and_label_on_its_metal(tmp_path):
    result = run_klayout("tests/cases/pin_case.py", tmp_path, KIT_KLAYOUT, root=ROOT)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "pin 30/2 (0,0;1000,200) label 30/25 a at 500,100" in result.stdout.splitlines()


def test_placed_block_of_two_rows(tmp_path):
    result = run_klayout("tests/cases/place_case.py", tmp_path, KIT_KLAYOUT, root=ROOT)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert "origin 0 0" in lines
    width, height = (int(word) for word in next(line for line in lines if line.startswith("size ")).split()[1:])
    assert height == 2 * 7000, height
    assert [line for line in lines if line.startswith("pin ")] == [
        "pin a Metal3 inside True", "pin y Metal3 inside True", "pin vdd Metal5 inside True", "pin vss Metal5 inside True"]
    # the upper row is mirrored onto the rail that it shares with the lower one
    rows = [line for line in lines if line.startswith("row ")]
    assert len(rows) == 6 and all(line.endswith("upside down %s" % (line.split()[1] == "1")) for line in rows), rows
    # the ring is tied to its spine, and the pin stays on the spine alone
    assert [line for line in lines if line.startswith("ringed pin")] == ["ringed pin vss Metal5"]
    assert "ring without floorplan: refused" in lines
    assert "narrow block: refused, True" in lines
