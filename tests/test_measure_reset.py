import os
import subprocess
import sys

import numpy
import pytest

from prairie.measure import (MeasureError, held_high, hold_windows, misaligned_release, release_windows,
                             reset_figures, window_pulses)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VDD = 1.2
PS = 1e-12
NS = 1e-9
STOP = 40 * NS
RELEASES = (2.4 * NS, 16.4 * NS, 30.4 * NS)
ASSERTIONS = (12.4 * NS, 26.4 * NS)


def train(time, rises, falls, ramp=20 * PS):
    """Trapezoidal pulses from 0 to VDD crossing VDD / 2 at the given times."""
    corners, levels = [time[0]], [0.0]
    for up, down in sorted(zip(rises, falls)):
        corners += [up - ramp / 2, up + ramp / 2, down - ramp / 2, down + ramp / 2]
        levels += [0.0, VDD, VDD, 0.0]
    return numpy.interp(time, corners, levels)


def bench(releases=RELEASES, assertions=ASSERTIONS, swapped=(), short=(), held=(), grace=()):
    """Waveforms of the reset bench. rst is high from the start; in each release window phi1 is high
    700 ps from 600 ps after the release and phi2 700 ps a nanosecond later, every 2 ns.

    swapped: release windows where phi2 leads; short: release windows whose first pulse is 300 ps;
    held: hold windows where phi1 is high 2 ns after rst rises; grace: hold windows where phi1 is
    high 0.5 ns after rst rises.
    """
    time = numpy.arange(0.0, STOP + PS, 5 * PS)
    corners, levels = [0.0], [VDD]
    edges = [(release, 0.0) for release in releases] + [(assertion, VDD) for assertion in assertions]
    for when, level in sorted(edges):
        corners += [when - 25 * PS, when + 25 * PS]
        levels += [levels[-1], level]
    data = {"time": time, "v(clk)": numpy.zeros_like(time), "v(rst)": numpy.interp(time, corners, levels)}

    # Running
    pulses = {"phi1": ([], []), "phi2": ([], []), "clk2": ([], [])}
    for window, (release, stop) in enumerate(zip(releases, list(assertions) + [STOP])):
        leading, trailing = ("phi2", "phi1") if window in swapped else ("phi1", "phi2")
        for k in range(int((stop - release - 2.6 * NS) // (2 * NS)) + 1):
            start = release + 0.6 * NS + 2 * k * NS
            width = 300 * PS if window in short and k == 0 else 700 * PS
            for name, rise, fall in ((leading, start, start + width), (trailing, start + NS, start + 1.7 * NS),
                                     ("clk2", start, start + NS)):
                pulses[name][0].append(rise)
                pulses[name][1].append(fall)

    # Held
    for window, assertion in enumerate(assertions):
        for faulty, offset in ((held, 2 * NS), (grace, 0.5 * NS)):
            if window in faulty:
                pulses["phi1"][0].append(assertion + offset)
                pulses["phi1"][1].append(assertion + offset + 300 * PS)

    for name, (rises, falls) in pulses.items():
        data["v(%s)" % name] = train(time, rises, falls)
    return data


def figures(data):
    return dict(line.split(" = ") for line in reset_figures(data, VDD))


# HELPERS
def test_release_windows_run_to_the_next_assertion_or_the_end():
    data = bench()
    windows = numpy.array(release_windows(data["time"], data["v(rst)"], VDD / 2))
    assert windows.ravel() == pytest.approx([2.4 * NS, 12.4 * NS, 16.4 * NS, 26.4 * NS, 30.4 * NS, STOP], abs=PS)


def test_window_pulses_keep_only_complete_pulses():
    time = numpy.arange(0.0, 10 * NS, 5 * PS)
    values = train(time, [1 * NS, 3 * NS, 5 * NS], [2 * NS, 3.5 * NS, 6 * NS])
    rises, widths = window_pulses(time, values, VDD / 2, 1.5 * NS, 5.5 * NS)
    assert rises == pytest.approx([3 * NS, 5 * NS], abs=0.01 * PS)
    assert widths == pytest.approx([0.5 * NS], abs=0.01 * PS)


@pytest.mark.parametrize("first, second, widths, misaligned", [
    ([1.0], [2.0], [0.7, 0.7], False),
    ([2.0], [1.0], [0.7, 0.7], True),
    ([], [1.0], [0.7], True),
    ([], [], [], True),
    ([1.0], [2.0], [0.6, 0.7], True),
    ([1.0], [2.0], [0.64, 0.7], False),
])
def test_misaligned_release(first, second, widths, misaligned):
    assert misaligned_release(numpy.array(first), numpy.array(second), numpy.array(widths), 0.7) is misaligned


def test_held_high_looks_only_inside_the_window():
    time = numpy.arange(0.0, 10 * NS, 5 * PS)
    high = train(time, [1 * NS], [2 * NS])
    assert held_high(time, (numpy.zeros_like(time), high), VDD / 2, 1.5 * NS, 3 * NS)
    assert not held_high(time, (numpy.zeros_like(time), high), VDD / 2, 2.5 * NS, 3 * NS)


# FIGURES
def test_clean_run():
    assert figures(bench()) == {"misaligned": "0", "releases": "3"}


def test_phi2_first_after_a_release():
    assert figures(bench(swapped=(1,)))["misaligned"] == "1"


def test_short_first_pulse():
    assert figures(bench(short=(1,)))["misaligned"] == "1"


def test_phase_high_while_rst_is_held():
    assert figures(bench(held=(0,)))["misaligned"] == "1"


def test_phase_high_inside_the_grace_does_not_count():
    assert figures(bench(grace=(0,)))["misaligned"] == "0"


def test_two_faulty_windows():
    assert figures(bench(swapped=(0,), held=(1,)))["misaligned"] == "2"


def test_two_faults_in_one_window_count_once():
    assert figures(bench(swapped=(1,), short=(1,)))["misaligned"] == "1"


def test_no_release_fails():
    data = bench()
    data["v(rst)"] = numpy.full_like(data["time"], VDD)
    with pytest.raises(MeasureError, match="rst never falls"):
        reset_figures(data, VDD)


def test_short_run_after_a_release_fails():
    with pytest.raises(MeasureError, match="runs only"):
        reset_figures(bench(releases=RELEASES[:2] + (38 * NS,)), VDD)


def test_pulse_shorter_than_the_grace_gives_no_hold_window():
    data = bench(assertions=(15.4 * NS, 26.4 * NS))
    windows = numpy.array(hold_windows(data["time"], data["v(rst)"], VDD / 2))
    assert windows.ravel() == pytest.approx([27.9 * NS, 30.4 * NS], abs=PS)


def test_release_after_a_short_pulse_is_still_judged():
    lines = reset_figures(bench(assertions=(15.4 * NS, 26.4 * NS), swapped=(1,)), VDD)
    assert "misaligned = 1" in lines


def test_last_assertion_cut_off_by_the_end_is_dropped():
    data = bench(assertions=ASSERTIONS + (39 * NS,))
    windows = numpy.array(hold_windows(data["time"], data["v(rst)"], VDD / 2))
    assert windows.ravel() == pytest.approx([13.9 * NS, 16.4 * NS, 27.9 * NS, 30.4 * NS], abs=PS)


def test_missing_trace_fails():
    data = bench()
    del data["v(clk2)"]
    with pytest.raises(MeasureError, match=r"no trace v\(clk2\)"):
        reset_figures(data, VDD)


# COMMAND LINE
def write(folder, data):
    names = ("time", "v(clk)", "v(rst)", "v(phi1)", "v(phi2)", "v(clk2)")
    with open(folder / "reset.txt", "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(data[name] for name in names)):
            handle.write(" ".join("%.9e" % value for value in row) + "\n")


def run(folder):
    return subprocess.run([sys.executable, "-m", "prairie.measure", "reset", str(folder), "--vdd", "1.2"],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_prints_the_count(tmp_path):
    write(tmp_path, bench(short=(2,)))
    done = run(tmp_path)
    assert (done.returncode, done.stdout, done.stderr) == (0, "misaligned = 1\nreleases = 3\n", "")


def test_command_fails_on_missing_file(tmp_path):
    done = run(tmp_path)
    assert (done.returncode, done.stdout) == (1, "")
    assert done.stderr.startswith("prairie.measure: cannot read ")
    assert "reset.txt" in done.stderr
