import os
import subprocess
import sys

import numpy
import pytest

from prairie.measure import (MeasureError, crossings, delays, figure, greatest, least, read,
                             shift_per_mv, trace)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "measure")
PS = 1e-12


def case(name):
    return os.path.join(CASES, name)


def pulses(time, rises, width=40 * PS, ramp=2 * PS):
    """Unit pulses whose rising edges cross 0.5 at the given times."""
    corners, levels = [0.0], [0.0]
    for rise in rises:
        corners += [rise - ramp / 2, rise + ramp / 2, rise + width - ramp / 2, rise + width + ramp / 2]
        levels += [0.0, 1.0, 1.0, 0.0]
    return numpy.interp(time, corners, levels)


def rise_delays(source_rises, target_rises, start=0.0, end=300 * PS):
    time = numpy.arange(0.0, end, PS)
    return delays(time, pulses(time, source_rises), pulses(time, target_rises),
                  0.5, 0.5, "rise", "rise", start)


# CROSSINGS
def test_crossing_is_interpolated_between_samples():
    time = numpy.array([0.0, 1.0, 2.0, 3.0]) * PS
    found = crossings(time, [0.0, 0.25, 0.75, 1.0], 0.5, "rise")
    assert len(found) == 1
    assert found[0] == pytest.approx(1.5 * PS, rel=1e-12, abs=0)


def test_rise_and_fall_are_told_apart():
    time = numpy.array([0.0, 1.0, 2.0, 3.0]) * PS
    values = [0.0, 1.0, 1.0, 0.0]
    assert crossings(time, values, 0.25, "rise") == pytest.approx([0.25 * PS], rel=1e-12)
    assert crossings(time, values, 0.25, "fall") == pytest.approx([2.75 * PS], rel=1e-12)


def test_sample_on_the_level_counts_once():
    time = numpy.array([0.0, 1.0, 2.0, 3.0]) * PS
    assert list(crossings(time, [0.0, 0.5, 1.0, 1.0], 0.5, "rise")) == [time[1]]
    assert list(crossings(time, [0.0, 0.5, 0.5, 1.0], 0.5, "rise")) == [time[1]]
    assert list(crossings(time, [1.0, 0.5, 0.0, 0.0], 0.5, "fall")) == [time[1]]
    assert len(crossings(time, [0.0, 0.5, 0.0, 0.0], 0.5, "rise")) == 0


def test_unknown_edge_fails():
    with pytest.raises(MeasureError, match="edge 'up'"):
        crossings([0.0, PS], [0.0, 1.0], 0.5, "up")


# DELAYS
@pytest.mark.parametrize("first, second", [(10, 30), (30, 10)])
def test_delays_worst_in_both_orders(first, second):
    found = rise_delays([20 * PS, 100 * PS], [(20 + first) * PS, (100 + second) * PS])
    assert found == pytest.approx([first * PS, second * PS], rel=1e-9)
    assert greatest(found, "delay") == pytest.approx(30 * PS, rel=1e-9)
    assert least(found, "delay") == pytest.approx(10 * PS, rel=1e-9)


def test_missing_target_edge_in_the_middle_fails():
    with pytest.raises(MeasureError, match="target edge missing after source edge at 1e-10"):
        rise_delays([20 * PS, 100 * PS, 180 * PS], [30 * PS, 190 * PS])


def test_last_source_edge_without_target_is_skipped():
    assert rise_delays([20 * PS, 100 * PS], [30 * PS]) == pytest.approx([10 * PS], rel=1e-9)


def test_target_edge_at_the_same_instant_does_not_count():
    assert rise_delays([20 * PS, 100 * PS], [20 * PS, 100 * PS]) == pytest.approx([80 * PS], rel=1e-9)


def test_start_skips_early_edges():
    found = rise_delays([20 * PS, 100 * PS], [30 * PS, 130 * PS], start=60 * PS)
    assert found == pytest.approx([30 * PS], rel=1e-9)


# LEAST AND GREATEST
@pytest.mark.parametrize("pick", [least, greatest])
def test_empty_fails(pick):
    with pytest.raises(MeasureError, match="rise delay"):
        pick([], "rise delay")


@pytest.mark.parametrize("pick", [least, greatest])
def test_nan_member_fails(pick):
    with pytest.raises(MeasureError, match="rise delay"):
        pick([10 * PS, float("nan")], "rise delay")


@pytest.mark.parametrize("values", [[10 * PS, 30 * PS], [30 * PS, 10 * PS]])
def test_unequal_values_in_both_orders(values):
    assert least(values, "delay") == 10 * PS
    assert greatest(values, "delay") == 30 * PS


# SHIFT PER MILLIVOLT
def test_known_shift():
    low = numpy.array([100.0, 400.0]) * PS
    shift = shift_per_mv(low, low + 0.5 * PS, 1.175, 1.225)
    assert shift == pytest.approx([0.01 * PS, 0.01 * PS], rel=1e-6)


def test_unequal_edge_counts_fail():
    with pytest.raises(MeasureError, match="2 edges at the low supply, 1"):
        shift_per_mv([100 * PS, 400 * PS], [100 * PS], 1.175, 1.225)


@pytest.mark.parametrize("vdd_high", [1.2, 1.175])
def test_high_supply_not_above_low_fails(vdd_high):
    with pytest.raises(MeasureError, match="not above"):
        shift_per_mv([100 * PS], [100 * PS], 1.2, vdd_high)


# READING WAVEFORMS
def test_read_good_file():
    data = read(case("two_rises.txt"))
    assert list(data) == ["time", "v(a)", "v(b)"]
    assert data["time"][-1] == pytest.approx(100 * PS)
    assert list(trace(data, "v(b)")[:4]) == [0.0, 0.0, 0.0, 1.0]


def test_absent_trace_lists_the_names():
    with pytest.raises(MeasureError, match=r"no trace v\(c\), the file has time, v\(a\), v\(b\)"):
        trace(read(case("two_rises.txt")), "v(c)")


@pytest.mark.parametrize("name, reason", [
    ("absent.txt", "cannot read"),
    ("empty.txt", "no header"),
    ("header_only.txt", "0 rows"),
    ("one_row.txt", "1 rows"),
    ("garbled.txt", "line 3: '0.0000000Oe\\+00' is not a finite number"),
    ("nan_field.txt", "line 3: 'nan' is not a finite number"),
    ("missing_field.txt", "line 3: 2 fields, header has 3"),
    ("no_time.txt", "not time"),
    ("time_repeated.txt", "line 4: time 1e-11 s does not increase"),
    ("duplicate_name.txt", "v\\(a\\) appears twice"),
])
def test_bad_file_fails(name, reason):
    with pytest.raises(MeasureError, match=reason):
        read(case(name))


# FIGURES
def test_figure_prints_six_digits():
    assert figure("tpd_rise", 123.456789e-12, 1e12) == "tpd_rise = 123.457"


@pytest.mark.parametrize("name, value", [
    ("tpd", float("nan")),
    ("tpd", float("inf")),
    ("tpd rise", 1.0),
    ("1tpd", 1.0),
    ("", 1.0),
])
def test_bad_figure_fails(name, value):
    with pytest.raises(MeasureError):
        figure(name, value)


# AGAINST NGSPICE
def test_delays_agree_with_ngspice_meas(tmp_path, ngspice_meas):
    printed = ngspice_meas(case("rc_delay.cir"), tmp_path, ("delay_rise", "delay_fall"))

    data = read(tmp_path / "rc_delay.txt")
    measured = {}
    for edge in ("rise", "fall"):
        found = delays(data["time"], trace(data, "v(a)"), trace(data, "v(b)"), 0.5, 0.5, edge, edge, 2e-9)
        assert len(found) == 1
        measured["delay_" + edge] = found[0]
        assert abs(found[0] - printed["delay_" + edge]) < 0.5 * PS
    assert abs(measured["delay_rise"] - measured["delay_fall"]) > 5 * PS
    assert abs(printed["delay_rise"] - printed["delay_fall"]) > 5 * PS


# COMMAND LINE
def run_delay(*arguments):
    return subprocess.run([sys.executable, "-m", "prairie.measure", "delay", *arguments,
                           "--from", "v(a)", "--to", "v(b)", "--level-from", "0.5", "--level-to", "0.5",
                           "--edge-from", "rise", "--edge-to", "rise", "--name", "tpd"],
                          cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("worst, line", [([], "tpd = 30\n"), (["--worst", "least"], "tpd = 10\n")])
def test_command_prints_worst_delay(worst, line):
    run = run_delay(case("two_rises.txt"), *worst)
    assert (run.returncode, run.stdout, run.stderr) == (0, line, "")


def test_command_fails_on_missing_file():
    run = run_delay(case("absent.txt"))
    assert run.returncode == 1
    assert run.stdout == ""
    assert run.stderr.startswith("prairie.measure: cannot read ")
    assert "absent.txt" in run.stderr
