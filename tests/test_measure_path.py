import os
import subprocess
import sys

import numpy
import pytest

from prairie.measure import MeasureError, path_figures

VDD = 1.2
STEP = 4e-12
STOP = 26e-9
CYCLES = 26


def square(rises, falls, vdd, ramp=40e-12):
    """A trace at 0 before its first rise, with linear edges of the given ramp centred on each time."""
    time = numpy.arange(0.0, STOP, STEP)
    values = numpy.zeros_like(time)
    for rise in rises:
        values = numpy.maximum(values, numpy.clip((time - rise) / ramp + 0.5, 0, 1) * vdd)
        fall = min([edge for edge in falls if edge > rise], default=None)
        if fall is not None:
            values = numpy.where(time > fall - ramp / 2, numpy.minimum(values, numpy.clip((fall - time) / ramp + 0.5, 0, 1) * vdd), values)
    return time, values


def write_run(path, vdd, delay, release=80e-12, gate=40e-12, port_to_ck=100e-12, fall=30e-12, clock_vdd=None,
              current=100e-6, columns=("v(clk)", "v(ckb)", "v(ck)", "v(pd)", "v(ph)", "i(vddp)"), late_last=0.0):
    clk_rises = [0.5e-9 + n * 1e-9 for n in range(CYCLES)]
    clk_falls = [rise + 0.5e-9 for rise in clk_rises]
    ck_rises = [rise + port_to_ck for rise in clk_rises]
    ck_falls = [fall_time + port_to_ck for fall_time in clk_falls]
    ab_rises = [fall_time - gate for fall_time in ck_falls]
    ab_falls = [rise - gate for rise in ck_rises]
    pd_rises = [rise + delay for rise in ck_rises]
    # the last complete cycle before the run ends
    pd_rises[CYCLES - 2] += late_last
    pd_falls = [fall_time + release for fall_time in ck_falls]
    time, clk = square(clk_rises, clk_falls, clock_vdd or vdd)
    _, ck = square(ck_rises, ck_falls, vdd)
    _, pd = square(pd_rises, pd_falls, vdd)
    # ab and the phase are high until their first fall
    _, ab_low = square(ab_falls, ab_rises, vdd)
    _, ph_low = square([rise + fall for rise in pd_rises], [fall_time + 200e-12 for fall_time in pd_falls], vdd)
    traces = {"v(clk)": clk, "v(ckb)": vdd - ab_low, "v(ck)": ck, "v(pd)": pd, "v(ph)": vdd - ph_low,
              "i(vddp)": numpy.full_like(time, -current)}
    with open(path, "w") as handle:
        handle.write("time " + " ".join(columns) + "\n")
        for row in zip(time, *(traces[name] for name in columns)):
            handle.write(" ".join("%.9e" % value for value in row) + "\n")


def write_bench(folder, delays, shifts_ps_per_mv, held=None, currents=None, **keywords):
    held = held or [0.0] * 4
    currents = currents or [100e-6] * 4
    for code, (delay, shift) in enumerate(zip(delays, shifts_ps_per_mv)):
        for delta in ("-0.025", "0", "0.025"):
            moved = delay + shift * 1e-12 * float(delta) * 1000
            write_run(folder / ("path_c%d_%s.txt" % (code, delta)), VDD + float(delta), moved, **keywords)
        for delta in ("-0.025", "0.025"):
            moved = delay + held[code] * 1e-12 * float(delta) * 1000
            write_run(folder / ("path_c%d_held_%s.txt" % (code, delta)), VDD + float(delta), moved, clock_vdd=VDD,
                      columns=("v(clk)", "v(ph)"), **keywords)
        write_run(folder / ("path_c%d_1.2.txt" % code), 1.2, delay, current=currents[code], columns=("v(clk)", "i(vddp)"))


def figures(folder):
    found = {}
    for line in path_figures(str(folder), VDD):
        name, value = line.split("=")
        found.setdefault(name.strip(), []).append(float(value))
    return {name: values[0] if len(values) == 1 else values for name, values in found.items()}


def test_hand_figures(tmp_path):
    write_bench(tmp_path, [200e-12, 250e-12, 300e-12, 350e-12], [-0.4, -0.3, -0.2, -0.1])
    found = figures(tmp_path)
    assert found["d0_ps"] == pytest.approx(200, abs=0.5)
    assert found["d3_ps"] == pytest.approx(350, abs=0.5)
    # equation (1): 25 % + 250 ps / 2 ns
    assert found["duty1_pct"] == pytest.approx(37.5, abs=0.05)
    assert found["duty_step_pts"] == pytest.approx(2.5, abs=0.05)
    assert found["monotonic"] == 1
    assert found["edge_shift_ps_per_mv"] == pytest.approx([-0.4, -0.3, -0.2, -0.1], abs=0.01)
    assert found["shift_ps_per_mv"] == pytest.approx(0.4, abs=0.01)
    assert found["pd_shift_ps_per_mv"] == pytest.approx(0.4, abs=0.01)
    assert found["held_shift_ps_per_mv"] == pytest.approx(0.0, abs=0.01)
    assert found["release_gates"] == pytest.approx(2.0, abs=0.05)
    assert found["current_ua"] == pytest.approx(100, abs=0.01)


@pytest.mark.parametrize("shifts, worst", [([-0.4, 0.1, 0.2, 0.3], 0.4), ([0.1, 0.2, 0.3, -0.45], 0.45)])
def test_worst_shift_in_both_orders(tmp_path, shifts, worst):
    write_bench(tmp_path, [200e-12, 250e-12, 300e-12, 350e-12], shifts)
    assert figures(tmp_path)["shift_ps_per_mv"] == pytest.approx(worst, abs=0.01)


@pytest.mark.parametrize("delays, step", [([200e-12, 240e-12, 300e-12, 360e-12], 2.0),
                                          ([200e-12, 260e-12, 320e-12, 350e-12], 1.5)])
def test_least_step_in_both_orders(tmp_path, delays, step):
    write_bench(tmp_path, delays, [0, 0, 0, 0])
    assert figures(tmp_path)["duty_step_pts"] == pytest.approx(step, abs=0.05)


@pytest.mark.parametrize("held, worst", [([0.3, -0.1, 0.0, 0.05], 0.3), ([0.0, 0.1, 0.05, -0.35], 0.35)])
def test_worst_held_shift_in_both_orders(tmp_path, held, worst):
    write_bench(tmp_path, [200e-12, 250e-12, 300e-12, 350e-12], [0, 0, 0, 0], held=held)
    found = figures(tmp_path)
    assert found["held_shift_ps_per_mv"] == pytest.approx(worst, abs=0.01)
    assert found["held_shift0_ps_per_mv"] == pytest.approx(held[0], abs=0.01)
    assert found["shift_ps_per_mv"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("currents, worst", [([150e-6, 100e-6, 90e-6, 80e-6], 150), ([80e-6, 90e-6, 100e-6, 160e-6], 160)])
def test_greatest_current_in_both_orders(tmp_path, currents, worst):
    write_bench(tmp_path, [200e-12, 250e-12, 300e-12, 350e-12], [0, 0, 0, 0], currents=currents)
    assert figures(tmp_path)["current_ua"] == pytest.approx(worst, abs=0.01)


def test_shift_is_read_at_the_phase_not_at_pd(tmp_path):
    # the phase falls 30 ps after pd at -25 mV and 20 ps after it at +25 mV: pd does not move
    # but the phase edge moves by -0.2 ps/mV
    write_bench(tmp_path, [200e-12, 250e-12, 300e-12, 350e-12], [0, 0, 0, 0])
    for code in range(4):
        write_run(tmp_path / ("path_c%d_0.025.txt" % code), VDD + 0.025, [200e-12, 250e-12, 300e-12, 350e-12][code],
                  fall=20e-12)
    found = figures(tmp_path)
    assert found["edge_shift_ps_per_mv"] == pytest.approx([-0.2] * 4, abs=0.01)
    assert found["pd_shift_ps_per_mv"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("name", ["path_c1_held_0.025.txt", "path_c2_1.2.txt"])
def test_missing_held_or_current_run_fails(tmp_path, name):
    write_bench(tmp_path, [200e-12, 250e-12, 300e-12, 350e-12], [0, 0, 0, 0])
    (tmp_path / name).unlink()
    with pytest.raises(MeasureError):
        path_figures(str(tmp_path), VDD)


def test_second_pd_pulse_in_a_cycle_fails(tmp_path):
    # a 40 ps glitch on pd as ck rises, before the delayed pulse, would read as D = 40 ps
    write_bench(tmp_path, [200e-12, 250e-12, 300e-12, 350e-12], [0, 0, 0, 0])
    path = tmp_path / "path_c1_0.txt"
    lines = path.read_text().splitlines()
    out = [lines[0]]
    for line in lines[1:]:
        fields = line.split()
        time = float(fields[0])
        in_glitch = any(start + 120e-12 < time < start + 180e-12 for start in [0.5e-9 + n * 1e-9 for n in range(CYCLES)])
        if in_glitch:
            fields[4] = "%.9e" % VDD
        out.append(" ".join(fields))
    path.write_text("\n".join(out) + "\n")
    with pytest.raises(MeasureError, match="2 times in the cycle"):
        path_figures(str(tmp_path), VDD)


def test_shift_not_settled_fails(tmp_path):
    # the last cycle's phase edge at +25 mV lands 1 ps later than the others: 0.02 ps/mV apart
    write_bench(tmp_path, [200e-12, 250e-12, 300e-12, 350e-12], [0, 0, 0, 0])
    path = tmp_path / "path_c2_0.025.txt"
    write_run(path, VDD + 0.025, 300e-12, late_last=1e-12)
    with pytest.raises(MeasureError, match="not settled"):
        path_figures(str(tmp_path), VDD)


def test_shift_settled_within_the_limit_passes(tmp_path):
    # 0.4 ps later on the last cycle: 0.008 ps/mV apart, inside the 0.01 allowed
    write_bench(tmp_path, [200e-12, 250e-12, 300e-12, 350e-12], [0, 0, 0, 0])
    write_run(tmp_path / "path_c2_0.025.txt", VDD + 0.025, 300e-12, late_last=0.4e-12)
    assert figures(tmp_path)["edge_shift_ps_per_mv"][2] == pytest.approx(0.008, abs=0.001)


def test_phase_that_never_falls_fails(tmp_path):
    write_bench(tmp_path, [200e-12, 250e-12, 300e-12, 350e-12], [0, 0, 0, 0])
    write_run(tmp_path / "path_c0_-0.025.txt", VDD - 0.025, 200e-12, fall=30e-9)
    with pytest.raises(MeasureError):
        path_figures(str(tmp_path), VDD)


def test_equal_delays_are_not_monotonic(tmp_path):
    write_bench(tmp_path, [200e-12, 250e-12, 250e-12, 300e-12], [0, 0, 0, 0])
    assert figures(tmp_path)["monotonic"] == 0


def test_missing_run_fails(tmp_path):
    write_bench(tmp_path, [200e-12, 250e-12, 300e-12, 350e-12], [0, 0, 0, 0])
    (tmp_path / "path_c2_0.025.txt").unlink()
    with pytest.raises(MeasureError):
        path_figures(str(tmp_path), VDD)


def test_garbled_run_fails(tmp_path):
    write_bench(tmp_path, [200e-12, 250e-12, 300e-12, 350e-12], [0, 0, 0, 0])
    with open(tmp_path / "path_c1_0.txt", "a") as handle:
        handle.write("6.1e-09 1.2 x 0 0 0 0\n")
    with pytest.raises(MeasureError):
        path_figures(str(tmp_path), VDD)


def test_pd_rising_after_ck_falls_fails(tmp_path):
    write_bench(tmp_path, [200e-12, 250e-12, 300e-12, 650e-12], [0, 0, 0, 0])
    with pytest.raises(MeasureError, match="after ck has fallen"):
        path_figures(str(tmp_path), VDD)


def test_pd_that_never_rises_fails(tmp_path):
    write_bench(tmp_path, [200e-12, 250e-12, 300e-12, 350e-12], [0, 0, 0, 0])
    write_run(tmp_path / "path_c3_0.txt", VDD, 350e-12, release=80e-12)
    time_and_traces = (tmp_path / "path_c3_0.txt").read_text().splitlines()
    flat = [time_and_traces[0]] + [" ".join(line.split()[:4] + ["0"] + line.split()[5:]) for line in time_and_traces[1:]]
    (tmp_path / "path_c3_0.txt").write_text("\n".join(flat) + "\n")
    with pytest.raises(MeasureError):
        path_figures(str(tmp_path), VDD)


@pytest.mark.parametrize("release, gates", [(80e-12, 2.0), (-20e-12, -0.5)])
def test_release_of_either_sign(tmp_path, release, gates):
    write_bench(tmp_path, [200e-12, 250e-12, 300e-12, 350e-12], [0, 0, 0, 0], release=release)
    assert figures(tmp_path)["release_gates"] == pytest.approx(gates, abs=0.05)


# COMMAND LINE
def command(*arguments, environment):
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    clean = {name: value for name, value in os.environ.items() if name not in ("SIGNOFF_DIR", "SIGNOFF_VDD")}
    return subprocess.run([sys.executable, "-m", "prairie.measure", "path", *arguments], cwd=root,
                          capture_output=True, text=True, env=dict(clean, **environment))


def test_command_takes_folder_and_supply_from_the_environment(tmp_path):
    write_bench(tmp_path, [200e-12, 250e-12, 300e-12, 350e-12], [0, 0, 0, 0])
    done = command(environment={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2"})
    assert (done.returncode, done.stderr) == (0, "")
    assert done.stdout.splitlines()[0].startswith("d0_ps = 200")


def test_command_fails_on_a_garbled_supply(tmp_path):
    write_bench(tmp_path, [200e-12, 250e-12, 300e-12, 350e-12], [0, 0, 0, 0])
    done = command(str(tmp_path), environment={"SIGNOFF_VDD": "1,2"})
    assert (done.returncode, done.stdout) == (1, "")
    assert done.stderr == "prairie.measure: SIGNOFF_VDD '1,2' is not a number\n"


def test_command_fails_without_a_folder():
    done = command("--vdd", "1.2", environment={})
    assert (done.returncode, done.stdout) == (1, "")
    assert done.stderr == "prairie.measure: no folder: give one or set SIGNOFF_DIR\n"
