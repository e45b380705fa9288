import os
import re
import subprocess
import sys

import numpy
import pytest

from prairie.measure import (MeasureError, check_phases, crossings, fall_times, figure, gaps, greatest, least,
                             mean_current, phases_overlap, pulse_widths, read, trace)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "measure", "phases")
VDD = 1.2
PS = 1e-12
NS = 1e-9
COLUMNS = ("v(clk)", "v(xdut.ck)", "v(xdut.pd)", "v(phi1)", "v(phi2)", "v(clk2)", "v(clk2_b)", "i(vdd)")


def train(time, rises, falls, rise=20 * PS, fall=20 * PS, high=VDD, fall_ramps=None):
    """Trapezoidal pulses crossing high / 2 at the given times; rise and fall are the whole 0 to 100 % ramps,
    and fall_ramps gives each pulse a fall of its own."""
    corners, levels = [time[0]], [0.0]
    for up, down, ramp in zip(rises, falls, fall_ramps or [fall] * len(falls)):
        corners += [up - rise / 2, up + rise / 2, down - ramp / 2, down + ramp / 2]
        levels += [0.0, high, high, 0.0]
    return numpy.interp(time, corners, levels)


def grid(stop=10 * NS, step=PS):
    return numpy.arange(0.0, stop, step)


# BENCH WAVEFORM
# phi1 is high 700 ps from 100 ps after a clk fall, phi2 760 ps from 120 ps after the next one, and
# pd rises 80 ps before each phi1 fall and 160 ps before each phi2 fall. The phi2 pulse of cycle 10
# comes 20 ps early and the phi1 pulse of cycle 20 30 ps early, so the least gaps are 300 ps and
# 190 ps. The supply draws 50 uA more before 30 ns, outside the current window.
def bench(step=5 * PS, stop=67.5 * NS):
    time = numpy.arange(0.0, stop + step / 2, step)
    cycles = numpy.arange(68) * NS
    phi1_rises = [3.1 * NS + 2 * k * NS - (30 * PS if k == 20 else 0) for k in range(32)]
    phi2_rises = [3.1 * NS + 2 * k * NS + 1.02 * NS - (20 * PS if k == 10 else 0) for k in range(32)]

    # Reset blips before PHASES_START, out of turn and overlapping
    phi1_falls = [0.7 * NS, 1.6 * NS] + [rise + 700 * PS for rise in phi1_rises]
    phi1_rises = [0.5 * NS, 1.0 * NS] + phi1_rises
    phi2_falls = [1.4 * NS] + [rise + 760 * PS for rise in phi2_rises]
    phi2_rises = [1.2 * NS] + phi2_rises

    early = numpy.where(time < 30 * NS, 50e-6, 0.0)
    traces = {
        "v(clk)": train(time, cycles + 0.5 * NS, cycles + 1.0 * NS, 333 * PS, 333 * PS),
        "v(xdut.ck)": train(time, cycles + 0.56 * NS, cycles + 1.06 * NS),   # lags clk; t_r is not taken from it
        "v(xdut.pd)": train(time, cycles + 0.72 * NS, cycles + 0.95 * NS),
        "v(phi1)": train(time, phi1_rises, phi1_falls, fall=50 * PS),
        "v(phi2)": train(time, phi2_rises, phi2_falls, fall=60 * PS),
        "v(clk2)": train(time, cycles[::2] + 0.5 * NS, cycles[::2] + 1.5 * NS),
        "v(clk2_b)": VDD - train(time, cycles[::2] + 0.5 * NS, cycles[::2] + 1.5 * NS),
        "i(vdd)": -train(time, cycles + 0.2 * NS, cycles + 0.6 * NS, 2 * PS, 2 * PS, 100e-6) - early,
    }
    return time, traces


def write(folder, time, traces, columns=COLUMNS):
    with open(folder / "phases.txt", "w") as handle:
        handle.write(" ".join(("time",) + columns) + "\n")
        for row in zip(time, *(traces[name] for name in columns)):
            handle.write(" ".join("%.9e" % value for value in row) + "\n")


def run(*arguments, environment=None):
    return subprocess.run([sys.executable, "-m", "prairie.measure", "phases", *arguments],
                          cwd=ROOT, capture_output=True, text=True, env=environment)


def without_supply():
    return {name: value for name, value in os.environ.items() if name != "SIGNOFF_VDD"}


# GAPS
@pytest.mark.parametrize("first, second", [(100, 150), (150, 100)])
def test_gaps_least_in_both_orders(first, second):
    time = grid()
    phi1 = train(time, [4 * NS, 6 * NS], [4.7 * NS, 6.7 * NS])
    phi2 = train(time, [4.7 * NS + first * PS, 6.7 * NS + second * PS], [5.5 * NS, 7.5 * NS])
    found = gaps(time, phi1, phi2, VDD / 2)
    assert found == pytest.approx([first * PS, second * PS], rel=1e-6)
    assert least(found, "gap12") == pytest.approx(100 * PS, rel=1e-6)


def test_last_fall_without_rise_is_dropped():
    time = grid()
    phi1 = train(time, [4 * NS, 6 * NS], [4.7 * NS, 6.7 * NS])
    phi2 = train(time, [4.9 * NS], [5.5 * NS])
    assert gaps(time, phi1, phi2, VDD / 2) == pytest.approx([200 * PS], rel=1e-6)


# FALL TIMES
@pytest.mark.parametrize("first, second", [(30, 36), (36, 30)])
def test_fall_time_greatest_in_both_orders(first, second):
    time = grid()
    # a linear 0 to 100 % ramp spends 0.6 of its length between 80 % and 20 %
    phi1 = (train(time, [4 * NS], [4.7 * NS], fall=first * PS / 0.6)
            + train(time, [6 * NS], [6.7 * NS], fall=second * PS / 0.6))
    found = fall_times(time, phi1, VDD)
    assert found == pytest.approx([first * PS, second * PS], rel=1e-6)
    assert greatest(found, "fall") == pytest.approx(36 * PS, rel=1e-6)


@pytest.mark.parametrize("fall", [39.9, 40.1])
def test_fall_time_resolved_to_a_tenth_of_a_picosecond(fall):
    time = grid()
    phi1 = train(time, [4 * NS], [4.7 * NS], fall=fall * PS / 0.6)
    assert greatest(fall_times(time, phi1, VDD), "fall") * 1e12 == pytest.approx(fall, abs=0.05)


def test_fall_that_stops_at_030_vdd_fails():
    time = grid()
    phi1 = train(time, [4 * NS, 6 * NS], [4.7 * NS, 6.7 * NS])
    stalled = numpy.where((time > 4.7 * NS) & (time < 6 * NS), numpy.maximum(phi1, 0.3 * VDD), phi1)
    with pytest.raises(MeasureError, match="does not reach 0.24 V before the next fall"):
        fall_times(time, stalled, VDD)


def test_fall_that_stops_at_030_vdd_at_the_end_counts_the_rest_of_the_run():
    time = grid()
    phi1 = numpy.maximum(train(time, [4 * NS], [4.7 * NS]), numpy.where(time > 4.5 * NS, 0.3 * VDD, 0))
    found = fall_times(time, phi1, VDD)
    top = crossings(time, phi1, 0.8 * VDD, "fall")[-1]
    assert found == pytest.approx([time[-1] - top], rel=1e-6)
    assert greatest(found, "fall") > 40 * PS


@pytest.mark.parametrize("cut, kept", [(99, False), (101, True)])
def test_slow_fall_cut_by_the_end_counts_past_the_tail(cut, kept):
    # the second fall passes 80 % at 6 ns and needs 300 ps to reach 20 %; the run ends cut ps later
    ramp = 500 * PS
    time = grid(stop=6 * NS + cut * PS + PS / 2)
    phi1 = train(time, [4 * NS, 5 * NS], [4.7 * NS, 6 * NS + 0.3 * ramp], fall_ramps=(20 * PS, ramp))
    found = fall_times(time, phi1, VDD)
    assert found[0] == pytest.approx(12 * PS, rel=1e-3)
    assert len(found) == (2 if kept else 1)
    if kept:
        assert found[1] == pytest.approx(cut * PS, abs=PS)


def test_fall_cut_short_by_the_end_is_dropped():
    time = grid(stop=6.75 * NS)
    phi1 = train(time, [4 * NS, 6 * NS], [4.7 * NS, 6.75 * NS], fall=100 * PS)
    assert fall_times(time, phi1, VDD) == pytest.approx([60 * PS], rel=1e-6)


# SUPPLY CURRENT
def test_mean_current_of_a_square_wave():
    time = grid(stop=13 * NS)
    cycles = numpy.arange(13) * NS
    current = -train(time, cycles + 0.2 * NS, cycles + 0.6 * NS, 2 * PS, 2 * PS, 100e-6)
    assert mean_current(time, current, 2 * NS, 12 * NS) == pytest.approx(40e-6, rel=1e-9)


def test_mean_current_interpolates_at_both_ends():
    time = numpy.array([0.0, 1.0, 2.0, 3.0]) * NS
    assert mean_current(time, -time / NS, 0.25 * NS, 2.75 * NS) == pytest.approx(1.5, rel=1e-12)


@pytest.mark.parametrize("start, stop, reason", [
    (-1 * NS, 2 * NS, "outside the data"),
    (1 * NS, 4 * NS, "outside the data"),
    (2 * NS, 2 * NS, "is empty"),
    (2 * NS, 1 * NS, "is empty"),
])
def test_mean_current_bad_window_fails(start, stop, reason):
    time = numpy.array([0.0, 1.0, 2.0, 3.0]) * NS
    with pytest.raises(MeasureError, match=reason):
        mean_current(time, -numpy.ones(4), start, stop)


# PULSE WIDTHS
def test_pulse_widths_of_a_known_pulse():
    time = grid()
    phi1 = train(time, [4 * NS, 6 * NS, 8 * NS], [4.7 * NS, 6.7 * NS, 10 * NS])
    assert pulse_widths(time, phi1, VDD / 2) == pytest.approx([700 * PS, 700 * PS], rel=1e-6)


# SANITY
def phases(time, count=32, skip=None):
    phi1_rises = [3.1 * NS + 2 * k * NS for k in range(count)]
    phi2_rises = [rise + 1 * NS for k, rise in enumerate(phi1_rises) if k != skip]
    return (train(time, phi1_rises, [rise + 700 * PS for rise in phi1_rises]),
            train(time, phi2_rises, [rise + 700 * PS for rise in phi2_rises]))


def test_clean_phases_pass():
    time = grid(stop=67.5 * NS, step=5 * PS)
    check_phases(time, *phases(time), VDD / 2)


def test_phases_out_of_alternation_fail():
    time = grid(stop=67.5 * NS, step=5 * PS)
    with pytest.raises(MeasureError, match="phi1 rises again at 1.31e-08 s with no phi2 rise"):
        check_phases(time, *phases(time, skip=4), VDD / 2)


def test_overlap_fails():
    time = grid(stop=67.5 * NS, step=5 * PS)
    phi1, phi2 = phases(time)
    phi1 = numpy.maximum(phi1, train(time, [19.5 * NS], [20.2 * NS]))
    with pytest.raises(MeasureError, match=r"both above 0.6 V at 2\.01"):
        check_phases(time, phi1, phi2, VDD / 2)


def test_too_few_edges_fail():
    time = grid(stop=67.5 * NS, step=5 * PS)
    phi1, phi2 = phases(time, count=29)
    early = train(time, [1 * NS], [1.2 * NS])
    with pytest.raises(MeasureError, match="phi1 rises 29 times after 3e-09 s, need 30"):
        check_phases(time, phi1 + early, phi2, VDD / 2)


# OVERLAP AFTER THE RELEASE
def lifted(time, values, at, level):
    """values with a plateau at level from at for 300 ps, as a phase left between the rails."""
    return numpy.maximum(values, numpy.where((time >= at) & (time < at + 300 * PS), level, 0.0))


@pytest.mark.parametrize("level, lifted_phase", [(0.119, "v(phi1)"), (0.121, "v(phi1)"), (0.121, "v(phi2)")])
def test_overlap_is_the_lower_phase_while_the_other_is_high(level, lifted_phase):
    # a phase left at level while the other is high reads level / vdd, just under and just over 10 %,
    # whichever phase is the lower one
    time, traces = bench()
    other = "v(phi2)" if lifted_phase == "v(phi1)" else "v(phi1)"
    high = crossings(time, traces[other], VDD / 2, "rise")[12] + 100 * PS
    traces[lifted_phase] = lifted(time, traces[lifted_phase], high, level)
    data = dict(traces, time=time)
    assert phases_overlap(data, VDD) == figure("overlap_pct", level / VDD * 100)


def test_overlap_before_the_release_does_not_count():
    # the bench's own reset blips overlap by the whole vdd before 3 ns
    time, traces = bench()
    assert numpy.max(numpy.minimum(traces["v(phi1)"], traces["v(phi2)"])[time < 3 * NS]) == pytest.approx(VDD)
    assert phases_overlap(dict(traces, time=time), VDD) == figure("overlap_pct", 0)


def test_overlap_shows_before_a_failure_of_alternation(tmp_path):
    time, traces = bench()
    second = crossings(time, traces["v(phi2)"], VDD / 2, "rise")[12]
    traces["v(phi2)"] = numpy.where((time > second - 0.5 * NS) & (time < second + 1.5 * NS), 0.0, traces["v(phi2)"])
    write(tmp_path, time, traces)
    done = run(str(tmp_path), "--vdd", "1.2")
    assert done.returncode == 1 and "rises again" in done.stderr
    assert done.stdout == figure("overlap_pct", 0) + "\n"


# AGAINST NGSPICE
def test_gap_and_fall_agree_with_ngspice_meas(tmp_path, ngspice_meas):
    printed = ngspice_meas(os.path.join(CASES, "gap_fall.cir"), tmp_path, ("gap12", "fall1"))

    data = read(tmp_path / "gap_fall.txt")
    gap = gaps(data["time"], trace(data, "v(phi1)"), trace(data, "v(phi2)"), 0.6)
    fall = fall_times(data["time"], trace(data, "v(phi1)"), 1.2)
    assert len(gap) == 1 and len(fall) == 1
    assert abs(gap[0] - printed["gap12"]) < 0.1 * PS
    assert abs(fall[0] - printed["fall1"]) < 0.1 * PS
    # edges of the deck: phi1 falls over 60 ps from 3.9 ns, phi2 rises over 20 ps from 4.1 ns
    assert gap[0] == pytest.approx(180 * PS, abs=0.1 * PS)
    assert fall[0] == pytest.approx(36 * PS, abs=0.1 * PS)


# COMMAND LINE
def test_command_prints_the_bench_figures(tmp_path):
    write(tmp_path, *bench())
    done = run(str(tmp_path), "--vdd", "1.2")
    assert (done.returncode, done.stderr) == (0, "")
    names = [line.split(" = ")[0] for line in done.stdout.splitlines()]
    assert names == ["overlap_pct", "gap12_ps", "gap21_ps", "fall_ps", "idd_ua", "duty1_pct", "duty2_pct", "tr_ps", "tf_ps",
                     "skew_ps"]
    found = {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}
    expected = {"overlap_pct": 0, "gap12_ps": 300, "gap21_ps": 190, "fall_ps": 36, "idd_ua": 40, "duty1_pct": 35,
                "duty2_pct": 38, "tr_ps": 120, "tf_ps": 160, "skew_ps": -40}
    assert found == pytest.approx(expected, abs=0.05)


def test_command_takes_folder_and_supply_from_the_environment(tmp_path):
    write(tmp_path, *bench())
    environment = dict(without_supply(), SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2")
    done = run(environment=environment)
    assert (done.returncode, done.stderr) == (0, "")
    assert done.stdout.splitlines()[:2] == [figure("overlap_pct", 0), figure("gap12_ps", 300e-12, 1e12)]


def test_command_fails_on_a_garbled_supply(tmp_path):
    write(tmp_path, *bench())
    done = run(str(tmp_path), environment=dict(without_supply(), SIGNOFF_VDD="1,2"))
    assert (done.returncode, done.stdout) == (1, "")
    assert done.stderr == "prairie.measure: SIGNOFF_VDD '1,2' is not a number\n"


def garble(folder):
    lines = (folder / "phases.txt").read_text().splitlines()
    fields = lines[5000].split()
    fields[4] = fields[4].replace("e", "O", 1)
    lines[5000] = " ".join(fields)
    (folder / "phases.txt").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("damage, arguments, reason", [
    (lambda folder: None, [], "no positive supply voltage"),
    (lambda folder: None, ["--vdd", "0"], "no positive supply voltage"),
    (lambda folder: (folder / "phases.txt").unlink(), ["--vdd", "1.2"], "cannot read .*phases.txt"),
    (lambda folder: (folder / "phases.txt").write_text(""), ["--vdd", "1.2"], "no header line"),
    (garble, ["--vdd", "1.2"], "line 5001: .* is not a finite number"),
    (lambda folder: write(folder, *bench(), COLUMNS[:4] + COLUMNS[5:]), ["--vdd", "1.2"], r"no trace v\(phi2\)"),
])
def test_command_fails(tmp_path, damage, arguments, reason):
    write(tmp_path, *bench())
    damage(tmp_path)
    done = run(str(tmp_path), *arguments, environment=without_supply())
    assert (done.returncode, done.stdout) == (1, "")
    assert done.stderr.startswith("prairie.measure: ")
    assert re.search(reason, done.stderr), done.stderr
