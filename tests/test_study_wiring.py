import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "studies"))

from wiring import WiringError, wiring  # noqa: E402

SMALL = os.path.join(ROOT, "tests", "cases", "wiring", "small.spice")


def test_hand_case():
    totals = wiring(SMALL, ["ckb", "pd"])
    assert totals["ckb"] == pytest.approx(3.75e-15)
    assert totals["pd"] == pytest.approx(1.25e-15)


def test_a_net_on_either_terminal_counts(tmp_path):
    for first, second in (("ckb", "vss"), ("vss", "ckb")):
        path = tmp_path / "case.spice"
        path.write_text("Cw0 %s %s 3f\nCw1 vss pd 1f\n" % (first, second))
        assert wiring(str(path), ["ckb"])["ckb"] == pytest.approx(3e-15)


def test_missing_net_fails():
    with pytest.raises(WiringError, match="no net nothere"):
        wiring(SMALL, ["ckb", "nothere"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(WiringError, match="cannot read"):
        wiring(str(tmp_path / "absent.spice"), ["ckb"])


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "case.spice"
    path.write_text("Cw0 ckb vss 3q\n")
    with pytest.raises(WiringError, match="unreadable"):
        wiring(str(path), ["ckb"])


def test_netlist_without_wiring_fails(tmp_path):
    path = tmp_path / "case.spice"
    path.write_text("X0 pd ckb vss vss sg13_lv_nmos w=1u l=0.13u\n")
    with pytest.raises(WiringError, match="no wiring capacitor"):
        wiring(str(path), ["ckb"])


def test_command_line_prints_femtofarads():
    result = subprocess.run([sys.executable, os.path.join(ROOT, "studies", "wiring.py"), SMALL, "ckb", "pd"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["ckb", "3.75", "fF", "pd", "1.25", "fF"]
