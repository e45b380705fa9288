import subprocess
import sys

import numpy
import pytest

from prairie.measure import MeasureError, gaps_mc_figures, read
from test_measure_codes import ROOT
from test_measure_phases import NS, PS, VDD, train

# GAPS_MC WAVEFORMS
# 24.5 ns run. ckb falls 0.7 ns after each whole ns and pd rises 300 ps later. phi1 rises 150 ps
# after the ckb rise of even cycles and phi2 of odd ones, each for 800 ps, so the gaps are 200 ps
# but for the ones moved by early.
COLUMNS = ("v(clk)", "v(xdut.ckb)", "v(xdut.pd)", "v(phi1)", "v(phi2)")
STOP = 24.5 * NS


def traces(early=None, skip_pd=None, width=800 * PS, stop=STOP):
    early = early or {}
    time = numpy.arange(0.0, stop, 5 * PS)
    cycles = numpy.arange(26) * NS
    ckb_falls, ckb_rises = cycles + 0.7 * NS, cycles + 1.2 * NS
    pd_rises = ckb_falls + 300 * PS
    if skip_pd is not None:
        pd_rises = numpy.delete(pd_rises, skip_pd)
    starts = ckb_rises + 150 * PS - numpy.array([early.get(index, 0.0) for index in range(len(cycles))])
    found = {"v(clk)": train(time, cycles + 0.5 * NS, cycles + NS, 333 * PS, 333 * PS),
             "v(xdut.ckb)": VDD - train(time, ckb_falls, ckb_rises),
             "v(xdut.pd)": train(time, pd_rises, pd_rises + 300 * PS)}
    for index, name in enumerate(("v(phi1)", "v(phi2)")):
        found[name] = train(time, starts[index::2], starts[index::2] + width)
    return time, found


def write(folder, time, found):
    path = folder / "gaps_mc.txt"
    with open(path, "w") as handle:
        handle.write(" ".join(("time",) + COLUMNS) + "\n")
        for row in zip(time, *(found[name] for name in COLUMNS)):
            handle.write(" ".join("%.9e" % value for value in row) + "\n")
    return path


def figures(path):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in gaps_mc_figures(read(path), VDD)}


def test_hand_gaps(tmp_path):
    found = figures(write(tmp_path, *traces()))
    assert found["gap12_ps"] == pytest.approx(200, abs=0.01)
    assert found["gap21_ps"] == pytest.approx(200, abs=0.01)


@pytest.mark.parametrize("cycle, name", [(18, "gap21_ps"), (19, "gap12_ps")])
def test_least_gap_in_either_phase(tmp_path, cycle, name):
    # a phi1 pulse (even cycle) or a phi2 pulse (odd cycle) 30 ps early shortens the gap before it
    found = figures(write(tmp_path, *traces(early={cycle: 30 * PS})))
    assert found[name] == pytest.approx(170, abs=0.01)
    other = "gap21_ps" if name == "gap12_ps" else "gap12_ps"
    assert found[other] == pytest.approx(200, abs=0.01)


def test_gaps_before_the_release_do_not_count(tmp_path):
    # the phi2 pulse of cycle 1 (2.35 ns) comes 60 ps early, after a phi1 fall at 2.15 ns, before 3 ns
    found = figures(write(tmp_path, *traces(early={1: 60 * PS})))
    assert found["gap12_ps"] == pytest.approx(200, abs=0.01)


def test_gaps_of_the_first_cycles_after_the_release_count(tmp_path):
    # the phi1 pulse of cycle 4 (5.35 ns) comes 60 ps early: the second phi1 pulse after the release
    found = figures(write(tmp_path, *traces(early={4: 60 * PS})))
    assert found["gap21_ps"] == pytest.approx(140, abs=0.01)


@pytest.mark.parametrize("stop, fails", [(21.2 * NS, True), (22.5 * NS, False)])
def test_ten_rises_of_each_phase_after_the_release(tmp_path, stop, fails):
    # phi1 rises at 3.35 ns and every 2 ns after, phi2 1 ns later: 9 rises each by 21.2 ns, 10 by 22.5 ns
    path = write(tmp_path, *traces(stop=stop))
    if fails:
        with pytest.raises(MeasureError, match="phi1 rises 9 times after 3e-09 s, need 10"):
            figures(path)
    else:
        assert figures(path)["gap12_ps"] == pytest.approx(200, abs=0.01)


def test_command_prints_the_overlap_first(tmp_path):
    write(tmp_path, *traces())
    done = subprocess.run([sys.executable, "-m", "prairie.measure", "gaps_mc", str(tmp_path), "--vdd", str(VDD)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0
    assert [line.split(" = ")[0] for line in done.stdout.splitlines()] == ["overlap_pct", "gap12_ps", "gap21_ps"]


def test_overlapping_phases_fail(tmp_path):
    with pytest.raises(MeasureError, match="both above"):
        figures(write(tmp_path, *traces(width=1100 * PS)))


def test_missing_pd_pulse_fails(tmp_path):
    with pytest.raises(MeasureError, match="pd rises 0 times"):
        figures(write(tmp_path, *traces(skip_pd=20)))


def test_missing_or_garbled_file_fails(tmp_path):
    done = subprocess.run([sys.executable, "-m", "prairie.measure", "gaps_mc", str(tmp_path), "--vdd", str(VDD)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1 and "gaps_mc.txt" in done.stderr
    path = write(tmp_path, *traces())
    with open(path, "a") as handle:
        handle.write("2.45e-08 0 1.2 0 x 0\n")
    with pytest.raises(MeasureError, match="not a finite number"):
        figures(path)
