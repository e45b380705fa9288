import os
import subprocess
import sys

import numpy
import pytest

from prairie.measure import MeasureError, codes_figures, duty_pct, least_step, monotonic, read
from test_measure_phases import NS, PS, VDD, train

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


# MONOTONIC AND STEP
def test_rising_values_are_monotonic():
    assert monotonic([25.0, 26.5, 28.0, 29.5], "duty")


def test_a_fall_in_either_order_is_not_monotonic():
    assert not monotonic([25.0, 28.0, 26.5, 29.5], "duty")
    assert not monotonic([29.5, 28.0, 26.5, 25.0], "duty")


def test_a_flat_pair_is_not_monotonic():
    assert not monotonic([25.0, 26.5, 26.5, 28.0], "duty")
    assert least_step([25.0, 26.5, 26.5, 28.0], "duty") == 0.0


def test_least_step_in_both_orders():
    assert least_step([25.0, 27.0, 28.5, 31.0], "duty") == pytest.approx(1.5)
    assert least_step([25.0, 26.5, 29.0, 31.0], "duty") == pytest.approx(1.5)
    assert least_step([31.0, 29.0, 26.5, 25.0], "duty") == pytest.approx(-2.5)


@pytest.mark.parametrize("values", [[], [25.0], [25.0, float("nan")], [25.0, "x"]])
def test_too_few_or_garbled_values_fail(values):
    with pytest.raises(MeasureError):
        monotonic(values, "duty")
    with pytest.raises(MeasureError):
        least_step(values, "duty")


# CODES BENCH WAVEFORMS
# ckb falls 0.7 ns after each whole ns and rises 0.5 ns later. The lone path's pd rises D after each
# ckb fall and the block's D_block after it. phi1 rises t_r after the ckb rise of even cycles, phi2
# of odd ones, and each falls t_f after the block's next pd rise, so a phase's duty is
# 25 + (D_block + t_f - t_r) / 2 ns and equation (1) gives 25 + D / 2 ns.
COLUMNS = ("v(clk)", "v(xdut.ckb)", "v(xdut.pd)", "v(phi1)", "v(phi2)", "v(lone_ckb)", "v(lone_pd)")
STOP = 53 * NS


def code_traces(delay, block_delay=None, rise=150 * PS, fall=40 * PS, drift=0.0, skip_pd=None):
    block_delay = delay if block_delay is None else block_delay
    time = numpy.arange(0.0, STOP, 5 * PS)
    cycles = numpy.arange(54) * NS
    ckb_falls, ckb_rises = cycles + 0.7 * NS, cycles + 1.2 * NS
    lone_rises = ckb_falls + delay + drift * cycles / STOP
    if skip_pd is not None:
        lone_rises = numpy.delete(lone_rises, skip_pd)
    lone_falls = lone_rises + 300 * PS
    block_rises = ckb_falls + block_delay
    phase = {}
    rises = rise if isinstance(rise, tuple) else (rise, rise)
    for index, name in enumerate(("v(phi1)", "v(phi2)")):
        starts = ckb_rises[index::2][:-1] + rises[index]
        ends = block_rises[index + 1::2][:len(starts)] + fall
        phase[name] = train(time, starts, ends)
    traces = {"v(clk)": train(time, cycles + 0.5 * NS, cycles + NS, 333 * PS, 333 * PS),
              "v(xdut.ckb)": VDD - train(time, ckb_falls, ckb_rises),
              "v(xdut.pd)": train(time, block_rises, block_rises + 300 * PS),
              "v(lone_ckb)": VDD - train(time, ckb_falls, ckb_rises),
              "v(lone_pd)": train(time, lone_rises, lone_falls), **phase}
    return time, traces


def write_code(folder, code, time, traces):
    with open(folder / ("codes_c%d.txt" % code), "w") as handle:
        handle.write(" ".join(("time",) + COLUMNS) + "\n")
        for row in zip(time, *(traces[name] for name in COLUMNS)):
            handle.write(" ".join("%.9e" % value for value in row) + "\n")


def write_codes(folder, delays, **keywords):
    for code, delay in enumerate(delays):
        write_code(folder, code, *code_traces(delay, **keywords))


def codes(folder):
    found = {}
    for line in codes_figures(str(folder), VDD):
        name, value = line.split(" = ")
        found.setdefault(name, []).append(float(value))
    return {name: values[0] if len(values) == 1 else values for name, values in found.items()}


DELAYS = [250 * PS, 280 * PS, 310 * PS, 340 * PS]


def test_hand_calculation(tmp_path):
    # duty 25 + (250 + 40 - 150) ps / 2 ns = 32 %, equation (1) 25 + 250 ps / 2 ns = 37.5 %
    write_codes(tmp_path, DELAYS)
    found = codes(tmp_path)
    assert found["d0_ps"] == pytest.approx(250, abs=0.01)
    assert found["predicted0_pct"] == pytest.approx(37.5, abs=0.001)
    assert found["duty1_c0_pct"] == pytest.approx(32.0, abs=0.001)
    assert found["duty2_c3_pct"] == pytest.approx(36.5, abs=0.001)
    assert found["tr0_ps"] == pytest.approx(150, abs=0.01)
    assert found["tf0_ps"] == pytest.approx(40, abs=0.01)
    assert found["skew_ps"] == pytest.approx([110] * 4, abs=0.01)
    assert found["duty_error_pts"] == pytest.approx(5.5, abs=0.001)
    assert found["monotonic"] == 1
    assert found["duty_step_pts"] == pytest.approx(1.5, abs=0.001)
    assert found["duty_top_pct"] == pytest.approx(36.5, abs=0.001)


@pytest.mark.parametrize("skew_ps", [40.2, -40.2])
def test_error_just_past_two_points_in_both_signs(tmp_path, skew_ps):
    write_codes(tmp_path, DELAYS, rise=100 * PS, fall=100 * PS + skew_ps * PS)
    assert codes(tmp_path)["duty_error_pts"] == pytest.approx(2.01, abs=0.001)


@pytest.mark.parametrize("worst", [1, 2])
def test_error_greatest_at_either_code(tmp_path, worst):
    for code, delay in enumerate(DELAYS):
        block = delay + (30 * PS if code == worst else 10 * PS)
        write_code(tmp_path, code, *code_traces(delay, block_delay=block, rise=100 * PS, fall=100 * PS))
    found = codes(tmp_path)
    assert found["duty_error_pts"] == pytest.approx(1.5, abs=0.001)
    assert found["d_block%d_ps" % worst] == pytest.approx(DELAYS[worst] * 1e12 + 30, abs=0.01)


@pytest.mark.parametrize("rises, lower", [((150 * PS, 160 * PS), 2), ((160 * PS, 150 * PS), 1)])
def test_top_duty_is_the_lower_phase_in_both_orders(tmp_path, rises, lower):
    write_codes(tmp_path, DELAYS, rise=rises)
    found = codes(tmp_path)
    assert found["duty_top_pct"] == pytest.approx(36.0, abs=0.001)
    assert found["duty%d_c3_pct" % lower] == pytest.approx(36.0, abs=0.001)
    assert found["duty%d_c3_pct" % (3 - lower)] == pytest.approx(36.5, abs=0.001)


@pytest.mark.parametrize("step_ps, expected", [(19.8, 0.99), (20.2, 1.01)])
def test_step_just_under_and_over_one_point(tmp_path, step_ps, expected):
    write_codes(tmp_path, [250 * PS + k * step_ps * PS for k in range(4)])
    found = codes(tmp_path)
    assert found["duty_step_pts"] == pytest.approx(expected, abs=0.001)
    assert found["monotonic"] == 1


@pytest.mark.parametrize("delays", [[250, 280, 270, 340], [250, 240, 310, 340]])
def test_a_fall_in_either_place_is_not_monotonic(tmp_path, delays):
    write_codes(tmp_path, [delay * PS for delay in delays])
    found = codes(tmp_path)
    assert found["monotonic"] == 0
    assert found["duty_step_pts"] == pytest.approx(-0.5, abs=0.001)


def test_flat_pair_of_codes(tmp_path):
    write_codes(tmp_path, [250 * PS, 280 * PS, 280 * PS, 340 * PS])
    found = codes(tmp_path)
    assert found["monotonic"] == 0
    assert found["duty_step_pts"] == pytest.approx(0, abs=0.001)


def test_missing_code_fails(tmp_path):
    write_codes(tmp_path, DELAYS)
    (tmp_path / "codes_c2.txt").unlink()
    with pytest.raises(MeasureError, match="codes_c2"):
        codes(tmp_path)


def test_garbled_file_fails(tmp_path):
    write_codes(tmp_path, DELAYS)
    with open(tmp_path / "codes_c1.txt", "a") as handle:
        handle.write("5.3e-08 0.0 1.2 garbled 0 0 1.2 0\n")
    with pytest.raises(MeasureError, match="codes_c1"):
        codes(tmp_path)


def test_unsettled_delay_fails(tmp_path):
    write_codes(tmp_path, DELAYS, drift=6 * PS)
    with pytest.raises(MeasureError, match="not settled"):
        codes(tmp_path)


def test_missing_pd_pulse_fails(tmp_path):
    write_codes(tmp_path, DELAYS, skip_pd=30)
    with pytest.raises(MeasureError, match="lone pd rises 0 times"):
        codes(tmp_path)


def test_command_line(tmp_path):
    write_codes(tmp_path, DELAYS)
    done = subprocess.run([sys.executable, "-m", "prairie.measure", "codes", str(tmp_path), "--vdd", str(VDD)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "duty_error_pts = 5.5" in done.stdout
    (tmp_path / "codes_c3.txt").unlink()
    done = subprocess.run([sys.executable, "-m", "prairie.measure", "codes", str(tmp_path), "--vdd", str(VDD)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert "codes_c3" in done.stderr


# SECOND METHOD
def test_duty_agrees_with_ngspice_meas(tmp_path, ngspice_meas):
    names = ("width1", "width2", "width3")
    printed = ngspice_meas(os.path.join(ROOT, "tests", "cases", "measure", "codes", "duty.cir"), tmp_path, names)
    data = read(tmp_path / "duty.txt")
    expected = sum(printed[name] for name in names) / 3 / (2 * NS) * 100
    assert duty_pct(data["time"], data["v(a)"], 0.5, 0.0) == pytest.approx(expected, abs=0.001)
