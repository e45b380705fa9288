import os
import sys

import numpy
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "studies"))

from missing_pd import RunError, lower_phase_peaks  # noqa: E402
from prairie.measure import MeasureError  # noqa: E402

NS = 1e-9
VDD = 1.2


def waveform(phi1, phi2):
    time = numpy.linspace(0, 40 * NS, 4001)
    return {"time": time, "v(phi1)": phi1(time), "v(phi2)": phi2(time)}


def step(level, start):
    return lambda time: numpy.where(time >= start, level, 0.0)


def test_lower_phase_is_picked_in_both_orders():
    # phi1 high from 32 ns, phi2 at 0.3 V from 33 ns: the lower phase peaks at 25 % after the hold
    one = waveform(step(VDD, 32 * NS), step(0.3, 33 * NS))
    two = waveform(step(0.3, 33 * NS), step(VDD, 32 * NS))
    assert lower_phase_peaks(one, VDD) == pytest.approx((0.0, 25.0))
    assert lower_phase_peaks(two, VDD) == pytest.approx((0.0, 25.0))


def test_overlap_before_the_hold_is_kept_apart():
    # both phases at 0.12 V from 20 ns: 10 % before the hold and after it
    data = waveform(step(0.12, 20 * NS), step(0.12, 20 * NS))
    assert lower_phase_peaks(data, VDD) == pytest.approx((10.0, 10.0))


def test_missing_phase_fails():
    data = waveform(step(VDD, 32 * NS), step(0.3, 33 * NS))
    del data["v(phi2)"]
    with pytest.raises(MeasureError):
        lower_phase_peaks(data, VDD)


def test_run_that_stops_before_the_hold_fails():
    data = waveform(step(VDD, 32 * NS), step(0.3, 33 * NS))
    short = {name: values[:2000] for name, values in data.items()}    # ends at 20 ns
    with pytest.raises(RunError, match="does not cover"):
        lower_phase_peaks(short, VDD)
