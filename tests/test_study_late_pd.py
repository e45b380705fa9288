import os
import sys

import numpy
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "studies"))

from late_pd import RunError, block, figures, least_gap  # noqa: E402
from prairie.measure import MeasureError  # noqa: E402

NS = 1e-9
PS = 1e-12
VDD = 1.2


def pulses(time, rises, width, ramp=20 * PS, high=VDD):
    corners, levels = [time[0]], [0.0]
    for rise in rises:
        corners += [rise - ramp / 2, rise + ramp / 2, rise + width - ramp / 2, rise + width + ramp / 2]
        levels += [0.0, high, high, 0.0]
    return numpy.interp(time, corners, levels)


def waveform(delta=(0, 0), stop=12 * NS, pd=True):
    # ckb falls at n + 0.5 ns and rises at n + 1 ns, and pd rises 300 ps after each ckb fall. phi1
    # rises at 3.1 ns + 2k ns and phi2 at 4.1 ns + 2k ns + delta[k % 2] ps, each for 700 ps, so
    # gap12 is 300 + delta and gap21 300 - delta
    time = numpy.arange(0.0, stop, PS)
    cycles = numpy.arange(int(stop / NS) + 1) * NS
    phi1 = [3.1 * NS + 2 * k * NS for k in range(int((stop - 4 * NS) / (2 * NS)))]
    phi2 = [rise + 1 * NS + delta[k % 2] * PS for k, rise in enumerate(phi1)]
    return {"time": time, "v(phi1)": pulses(time, phi1, 700 * PS), "v(phi2)": pulses(time, phi2, 700 * PS),
            "v(xdut.ckb)": VDD - pulses(time, cycles + 0.5 * NS, 500 * PS),
            "v(xdut.pd)": pulses(time, cycles + 0.8 * NS, 200 * PS) if pd else numpy.zeros_like(time)}


@pytest.mark.parametrize("delta", [(20, 50), (50, 20)])
def test_least_gap_in_both_orders(delta):
    # gap12 320 and 350 ps, gap21 280 and 250 ps, in either order: the least is 250 ps
    data = waveform(delta)
    assert least_gap(data["time"], data["v(phi1)"], data["v(phi2)"], VDD / 2) * 1e12 == pytest.approx(250, abs=0.5)


def test_a_phase_that_rises_again_first_gives_no_gap():
    time = numpy.arange(0.0, 10 * NS, PS)
    phi1 = pulses(time, [4 * NS, 6 * NS], 700 * PS)
    assert least_gap(time, phi1, numpy.zeros_like(time), VDD / 2) is None


def test_figures_of_a_hand_waveform():
    data = waveform()
    found = figures(data, VDD)
    assert found["overlap_pct"] == pytest.approx(0.0, abs=1e-9)
    assert found["gap_ps"] == pytest.approx(300, abs=0.5)
    assert found["rises"] == (4, 4)
    assert found["d_ps"] == pytest.approx(300, abs=0.5)
    assert found["duty_pct"] == pytest.approx(35.0, abs=0.05)
    assert found["tr_ps"] == pytest.approx(100, abs=0.5)


def test_no_pd_gives_no_d():
    assert figures(waveform(pd=False), VDD)["d_ps"] is None


def test_missing_trace_fails():
    data = waveform()
    del data["v(xdut.pd)"]
    with pytest.raises(MeasureError):
        figures(data, VDD)


def test_block_sets_and_removes_the_clamps():
    assert block(4, 0).count("w=4u l=0.13u ng=2\n") >= 4
    assert "XMNC1a" not in block(0, 0)
    assert "XMNC2b phi2" not in block(2, 0) and "XMNC2a phi2 ckb c2 vss sg13_lv_nmos w=2u l=0.13u ng=1" in block(2, 0)
    assert "CEXTRA s vss 10f\n.ends ramp_stage" in block(4, 10)


def test_a_netlist_without_the_clamps_fails(monkeypatch):
    import late_pd
    monkeypatch.setattr(late_pd, "spice", lambda cell: ".subckt clkgen\n.ends clkgen\n")
    with pytest.raises(RunError, match="0 clamp devices"):
        late_pd.block(4, 0)
