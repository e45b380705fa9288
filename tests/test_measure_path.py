import os
import subprocess
import sys

import numpy
import pytest

from prairie.measure import MeasureError, path_figures

VDD = 1.2
STEP = 1e-12
STOP = 6e-9


def square(rises, falls, vdd, ramp=10e-12):
    """A trace at 0 before its first rise, with linear edges of the given ramp centred on each time."""
    time = numpy.arange(0.0, STOP, STEP)
    values = numpy.zeros_like(time)
    for rise in rises:
        values = numpy.maximum(values, numpy.clip((time - rise) / ramp + 0.5, 0, 1) * vdd)
        fall = min([edge for edge in falls if edge > rise], default=None)
        if fall is not None:
            values = numpy.where(time > fall - ramp / 2, numpy.minimum(values, numpy.clip((fall - time) / ramp + 0.5, 0, 1) * vdd), values)
    return time, values


def write_run(path, vdd, delay, release=80e-12, gate=40e-12, port_to_ck=100e-12):
    clk_rises = [0.5e-9 + n * 1e-9 for n in range(6)]
    clk_falls = [rise + 0.5e-9 for rise in clk_rises]
    ck_rises = [rise + port_to_ck for rise in clk_rises]
    ck_falls = [fall + port_to_ck for fall in clk_falls]
    ab_rises = [fall - gate for fall in ck_falls]
    ab_falls = [rise - gate for rise in ck_rises]
    pd_rises = [rise + delay for rise in ck_rises]
    pd_falls = [fall + release for fall in ck_falls]
    time, clk = square(clk_rises, clk_falls, vdd)
    _, ck = square(ck_rises, ck_falls, vdd)
    _, pd = square(pd_rises, pd_falls, vdd)
    # ab is high until its first fall
    _, ab_low = square(ab_falls, ab_rises, vdd)
    ab = vdd - ab_low
    with open(path, "w") as handle:
        handle.write("time v(clk) v(ckb) v(ck) v(pd)\n")
        for row in zip(time, clk, ab, ck, pd):
            handle.write(" ".join("%.9e" % value for value in row) + "\n")


def write_bench(folder, delays, shifts_ps_per_mv, **keywords):
    for code, (delay, shift) in enumerate(zip(delays, shifts_ps_per_mv)):
        for delta in ("-0.025", "0", "0.025"):
            moved = delay + shift * 1e-12 * float(delta) * 1000
            write_run(folder / ("path_c%d_%s.txt" % (code, delta)), VDD + float(delta), moved, **keywords)


def figures(folder):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in path_figures(str(folder), VDD))}


def test_hand_figures(tmp_path):
    write_bench(tmp_path, [200e-12, 250e-12, 300e-12, 350e-12], [-0.4, -0.3, -0.2, -0.1])
    found = figures(tmp_path)
    assert found["d0_ps"] == pytest.approx(200, abs=0.5)
    assert found["d3_ps"] == pytest.approx(350, abs=0.5)
    # equation (1): 25 % + 250 ps / 2 ns
    assert found["duty1_pct"] == pytest.approx(37.5, abs=0.05)
    assert found["duty_step_pts"] == pytest.approx(2.5, abs=0.05)
    assert found["monotonic"] == 1
    assert found["shift0_ps_per_mv"] == pytest.approx(-0.4, abs=0.01)
    assert found["shift_ps_per_mv"] == pytest.approx(0.4, abs=0.01)
    assert found["release_gates"] == pytest.approx(2.0, abs=0.05)


@pytest.mark.parametrize("shifts, worst", [([-0.4, 0.1, 0.2, 0.3], 0.4), ([0.1, 0.2, 0.3, -0.45], 0.45)])
def test_worst_shift_in_both_orders(tmp_path, shifts, worst):
    write_bench(tmp_path, [200e-12, 250e-12, 300e-12, 350e-12], shifts)
    assert figures(tmp_path)["shift_ps_per_mv"] == pytest.approx(worst, abs=0.01)


@pytest.mark.parametrize("delays, step", [([200e-12, 240e-12, 300e-12, 360e-12], 2.0),
                                          ([200e-12, 260e-12, 320e-12, 350e-12], 1.5)])
def test_least_step_in_both_orders(tmp_path, delays, step):
    write_bench(tmp_path, delays, [0, 0, 0, 0])
    assert figures(tmp_path)["duty_step_pts"] == pytest.approx(step, abs=0.05)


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
        handle.write("6.1e-09 1.2 x 0 0\n")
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
    flat = [time_and_traces[0]] + [" ".join(line.split()[:4] + ["0"]) for line in time_and_traces[1:]]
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
