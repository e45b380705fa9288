import numpy
import pytest

from prairie.measure import MeasureError, chain_figures

VDD = 1.2
STEP = 1e-12
STOP = 6e-9
FALLS = [0.8e-9 + n * 1e-9 for n in range(6)]


def edge(time, centre, rising, ramp=10e-12):
    ramp_values = numpy.clip((time - centre) / ramp + 0.5, 0, 1)
    return ramp_values if rising else 1 - ramp_values


def write_chain(path, tap_delays, extra_on_cycle=None, columns=None):
    """a falls at FALLS and rises 500 ps later; tap k rises tap_delays[k] after each fall of a and
    falls as a rises. extra_on_cycle (cycle, seconds) lengthens one cycle's delays."""
    time = numpy.arange(0.0, STOP, STEP)
    a = numpy.ones_like(time)
    for fall in FALLS:
        a = numpy.minimum(a, numpy.maximum(edge(time, fall, False), edge(time, fall + 0.5e-9, True)))
    traces = {"v(a)": a * VDD}
    for index, delay in enumerate(tap_delays):
        tap = numpy.zeros_like(time)
        for cycle, fall in enumerate(FALLS):
            moved = delay + (extra_on_cycle[1] if extra_on_cycle and extra_on_cycle[0] == cycle else 0.0)
            tap = numpy.maximum(tap, numpy.minimum(edge(time, fall + moved, True), edge(time, fall + 0.5e-9 + 20e-12, False)))
        traces["v(t%d)" % index] = tap * VDD
    columns = columns or list(traces)
    with open(path, "w") as handle:
        handle.write("time " + " ".join(columns) + "\n")
        for row in zip(time, *(traces[name] for name in columns)):
            handle.write(" ".join("%.9e" % value for value in row) + "\n")


def figures(path):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in chain_figures(str(path), VDD))}


def test_hand_figures(tmp_path):
    write_chain(tmp_path / "chain.txt", [60e-12, 110e-12, 160e-12, 220e-12])
    found = figures(tmp_path / "chain.txt")
    assert found["d0_ps"] == pytest.approx(60, abs=0.5)
    assert found["d3_ps"] == pytest.approx(220, abs=0.5)
    # equation (1): 25 % + 110 ps / 2 ns
    assert found["duty1_pct"] == pytest.approx(30.5, abs=0.05)
    assert found["duty_step_pts"] == pytest.approx(2.5, abs=0.05)
    assert found["monotonic"] == 1


@pytest.mark.parametrize("cycle", [3, 4])
def test_greatest_delay_over_cycles_in_both_orders(tmp_path, cycle):
    write_chain(tmp_path / "chain.txt", [60e-12, 110e-12, 160e-12, 220e-12], extra_on_cycle=(cycle, 15e-12))
    assert figures(tmp_path / "chain.txt")["d2_ps"] == pytest.approx(175, abs=0.5)


def test_equal_taps_are_not_monotonic(tmp_path):
    write_chain(tmp_path / "chain.txt", [60e-12, 110e-12, 110e-12, 220e-12])
    assert figures(tmp_path / "chain.txt")["monotonic"] == 0


def test_missing_tap_fails(tmp_path):
    write_chain(tmp_path / "chain.txt", [60e-12, 110e-12, 160e-12, 220e-12], columns=["v(a)", "v(t0)", "v(t2)", "v(t3)"])
    with pytest.raises(MeasureError, match="v\\(t0\\) to v\\(tN\\)"):
        chain_figures(str(tmp_path / "chain.txt"), VDD)


def test_tap_that_never_rises_fails(tmp_path):
    write_chain(tmp_path / "chain.txt", [60e-12, 110e-12, 160e-12, 2e-9])
    with pytest.raises(MeasureError):
        chain_figures(str(tmp_path / "chain.txt"), VDD)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        chain_figures(str(tmp_path / "chain.txt"), VDD)
    write_chain(tmp_path / "chain.txt", [60e-12, 110e-12, 160e-12, 220e-12])
    with open(tmp_path / "chain.txt", "a") as handle:
        handle.write("6.1e-09 1.2 x 0 0 0\n")
    with pytest.raises(MeasureError):
        chain_figures(str(tmp_path / "chain.txt"), VDD)
