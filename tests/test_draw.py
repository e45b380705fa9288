import os
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT_KLAYOUT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")


def run_klayout(script, tmp_path, klayout_path, **values):
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH")
    environment = dict(os.environ, KLAYOUT_PATH=klayout_path, HOME=str(tmp_path))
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
