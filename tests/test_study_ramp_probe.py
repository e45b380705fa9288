import os
import sys

import numpy
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "studies"))
import ramp_probe  # noqa: E402

PATH = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "studies", "paths", "ramp4.sp")
VDD = 1.2
STEP = 2e-12


def write_runs(folder, switch_level=0.6, tail=0.0, leave_out=()):
    """clkb falls at 0.5 ns and every ns after; s ramps at 2 V/ns from 0 until the detector falls as
    s passes switch_level, and both reset as clkb rises 500 ps later. The source's gate sits at 0.5 V.
    While clkb is high, s falls linearly by tail every 100 ps and reaches 0 as clkb falls."""
    corner = folder / "tt"
    corner.mkdir()
    time = numpy.arange(0.0, 26e-9, STEP)
    phase = numpy.mod(time - 0.5e-9, 1e-9)
    for code in range(4):
        for delta in (-0.025, 0.0, 0.025):
            supply = VDD + delta
            clkb = numpy.where(phase < 0.5e-9, 0.0, supply)
            s = numpy.where(phase < 0.5e-9, numpy.minimum(2e9 * phase, 0.9), tail * (1e-9 - phase) / 100e-12)
            dlb = numpy.where((phase < 0.5e-9) & (s >= switch_level), 0.0, supply)
            columns = {"v(ckb)": clkb, "v(xdut.s)": s, "v(xdut.dlb)": dlb, "v(xdut.ibias)": numpy.full_like(time, 0.5)}
            columns = {name: values for name, values in columns.items() if name not in leave_out}
            with open(corner / ("path_c%d_%g.txt" % (code, delta)), "w") as handle:
                handle.write("time " + " ".join(columns) + "\n")
                for row in zip(time, *columns.values()):
                    handle.write(" ".join("%.9e" % value for value in row) + "\n")
    return corner


@pytest.mark.parametrize("vdss, status", [(0.60 - 0.025 - 0.051, 0), (0.60 - 0.025 - 0.049, 1)])
def test_margin_just_inside_and_just_past(tmp_path, monkeypatch, capsys, vdss, status):
    # least |Vds| is 1.2 V - 25 mV - 0.6 V = 0.575 V at the low supply, where the detector switches at
    # s = 0.6 V; the margin is 0.051 V or 0.049 V against the 0.05 V needed
    write_runs(tmp_path)
    monkeypatch.setattr(ramp_probe, "saturation", lambda corner, passive, source, points, folder: [vdss] * len(points))
    assert ramp_probe.main([PATH, str(tmp_path), "--corners", "tt"]) == status
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 4
    assert all(("FAIL" if status else "PASS") in line for line in lines)


def test_missing_run_fails(tmp_path, monkeypatch, capsys):
    corner = write_runs(tmp_path)
    (corner / "path_c2_0.025.txt").unlink()
    monkeypatch.setattr(ramp_probe, "saturation", lambda corner, passive, source, points, folder: [0.1] * len(points))
    assert ramp_probe.main([PATH, str(tmp_path), "--corners", "tt"]) == 1
    assert "FAIL" in capsys.readouterr().out


def test_garbled_run_fails(tmp_path, monkeypatch, capsys):
    corner = write_runs(tmp_path)
    with open(corner / "path_c1_0.txt", "a") as handle:
        handle.write("6.1e-09 1.2 x 0 0\n")
    monkeypatch.setattr(ramp_probe, "saturation", lambda corner, passive, source, points, folder: [0.1] * len(points))
    assert ramp_probe.main([PATH, str(tmp_path), "--corners", "tt"]) == 1
    assert "FAIL" in capsys.readouterr().out


def test_detector_that_never_switches_fails(tmp_path, monkeypatch, capsys):
    write_runs(tmp_path, switch_level=2.0)
    monkeypatch.setattr(ramp_probe, "saturation", lambda corner, passive, source, points, folder: [0.1] * len(points))
    assert ramp_probe.main([PATH, str(tmp_path), "--corners", "tt"]) == 1
    assert "FAIL" in capsys.readouterr().out


def test_built_path_source_from_its_description():
    source = ramp_probe.device("delay_path", "XST_MPSRC")
    assert source["terminals"] == ("xst.s", "ibias", "vdd", "vdd")
    assert source["model"] == "sg13_lv_pmos"
    assert source["geometry"] == "w=40u l=0.5u ng=10"


def test_unknown_device_fails(tmp_path, capsys):
    assert ramp_probe.main([PATH, str(tmp_path), "--device", "XMNONE"]) == 1
    assert "no MOS device XMNONE" in capsys.readouterr().out


@pytest.mark.parametrize("tail, status", [(0.0049, 0), (0.0051, 1)])
def test_settling_just_inside_and_just_past(tmp_path, capsys, tail, status):
    # s moves by exactly tail over the 100 ps before the clamp lets go, against the 5 mV allowed
    write_runs(tmp_path, tail=tail)
    assert ramp_probe.main([PATH, str(tmp_path), "--corners", "tt", "--check", "settling"]) == status
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 4
    assert all(("settling FAIL" if status else "settling PASS") in line for line in lines)


def test_settling_without_ramp_trace_fails(tmp_path, capsys):
    write_runs(tmp_path, leave_out=("v(xdut.s)",))
    assert ramp_probe.main([PATH, str(tmp_path), "--corners", "tt", "--check", "settling"]) == 1
    assert "no trace v(xdut.s)" in capsys.readouterr().out


def test_both_checks_report_each(tmp_path, monkeypatch, capsys):
    write_runs(tmp_path, tail=0.0051)
    monkeypatch.setattr(ramp_probe, "saturation", lambda corner, passive, source, points, folder: [0.1] * len(points))
    assert ramp_probe.main([PATH, str(tmp_path), "--corners", "tt", "--check", "both"]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert sum("settling FAIL" in line for line in lines) == 4
    assert sum(" PASS " in line and "settling" not in line for line in lines) == 4
