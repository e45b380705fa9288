import numpy
import pytest

from prairie.measure import MeasureError, overlap_pct, read, step_shift, trace

LOW, HIGH = 1.175, 1.225
STEP_AT = 40.2e-9
DT = 2e-12
RAMP = 40e-12


def ramp(time, centre, rising):
    values = numpy.clip((time - centre) / RAMP + 0.5, 0, 1)
    return values if rising else 1 - values


def waves(before=300e-12, after=305e-12, settling=400e-12, stop=82e-9, last_fall=None):
    """clk at 1 GHz swinging to LOW before STEP_AT and to HIGH after; the phase falls once every
    2 ns, `before` after a clock rise, then `settling` for 8 ns, then `after`."""
    time = numpy.arange(0.0, stop, DT)
    supply = numpy.where(time < STEP_AT, LOW, HIGH)
    clock = numpy.zeros_like(time)
    phase = numpy.ones_like(time)
    for cycle in range(int(stop / 1e-9)):
        rise = 0.5e-9 + cycle * 1e-9
        clock = numpy.maximum(clock, numpy.minimum(ramp(time, rise, True), ramp(time, rise + 0.5e-9, False)))
        if cycle % 2:
            continue
        delay = before if rise < STEP_AT else (settling if rise < STEP_AT + 8e-9 else after)
        fall = rise + delay
        if last_fall is not None and fall > last_fall:
            continue
        phase = numpy.minimum(phase, numpy.maximum(ramp(time, fall, False), ramp(time, fall + 1.2e-9, True)))
    return time, clock * supply, phase * supply


@pytest.mark.parametrize("before, after, shift", [(300e-12, 305e-12, 0.1), (305e-12, 300e-12, -0.1)])
def test_step_shift_in_both_senses(before, after, shift):
    time, clock, phase = waves(before, after)
    assert step_shift(time, clock, phase, LOW, HIGH, STEP_AT) * 1e12 == pytest.approx(shift, abs=1e-3)


def test_settling_edges_are_left_out():
    # 400 ps for the 8 ns after the step would read as +2 ps/mV if it were counted
    time, clock, phase = waves(300e-12, 300e-12, settling=400e-12)
    assert step_shift(time, clock, phase, LOW, HIGH, STEP_AT) * 1e12 == pytest.approx(0.0, abs=1e-3)


def test_step_of_zero_fails():
    time, clock, phase = waves()
    with pytest.raises(MeasureError, match="not upwards"):
        step_shift(time, clock, phase, LOW, LOW, STEP_AT)


def test_edge_missing_after_the_step_fails():
    time, clock, phase = waves(last_fall=70e-9)
    with pytest.raises(MeasureError, match="after settling"):
        step_shift(time, clock, phase, LOW, HIGH, STEP_AT)


def overlap_waves(bump):
    time = numpy.arange(0.0, 4e-9, DT)
    first = numpy.where(time < 2e-9, 1.2, 0.0)
    second = numpy.where(time < 2e-9, bump * 1.2 * ramp(time, 1e-9, True) * ramp(time, 1.2e-9, False), 1.2)
    return time, first, second


@pytest.mark.parametrize("bump", [0.099, 0.101])
def test_overlap_just_under_and_over_ten_percent(bump):
    time, first, second = overlap_waves(bump)
    assert overlap_pct(time, first, second, 1.2) == pytest.approx(bump * 100, abs=0.01)


def test_overlap_takes_the_lower_phase_in_both_orders():
    time, first, second = overlap_waves(0.05)
    assert overlap_pct(time, first, second, 1.2) == pytest.approx(5.0, abs=0.01)
    assert overlap_pct(time, second, first, 1.2) == pytest.approx(5.0, abs=0.01)


def test_missing_trace_fails(tmp_path):
    path = tmp_path / "glitch.txt"
    path.write_text("time v(phi1)\n0 0\n1e-9 1.2\n")
    data = read(str(path))
    with pytest.raises(MeasureError):
        trace(data, "v(phi2)")


# SUPPLY BENCH FIGURES
def supply_file(path, vdd, phi1_shift, phi2_shift, held=False, clock_ramp=333e-12):
    """The bench's file for a step from vdd - 25 mV to vdd + 25 mV at 40.2 ns: each phase falls
    every 2 ns, 300 ps after a clock rise, moved by its shift times 50 mV after the step."""
    low, high, step = vdd - 0.025, vdd + 0.025, 40.2e-9
    time = numpy.arange(0.0, 65e-9, DT)
    supply = numpy.where(time < step, low, high)
    clock = numpy.zeros_like(time)
    phases = [numpy.ones_like(time), numpy.ones_like(time)]
    for cycle in range(65):
        rise = 0.5e-9 + cycle * 1e-9
        up = numpy.clip((time - rise) / clock_ramp + 0.5, 0, 1)
        down = numpy.clip((rise + 0.5e-9 - time) / clock_ramp + 0.5, 0, 1)
        clock = numpy.maximum(clock, numpy.minimum(up, down))
        index = cycle % 2
        moved = 300e-12 + ((phi1_shift, phi2_shift)[index] * 50e-12 if rise > step else 0.0)
        fall = rise + moved
        phases[index] = numpy.minimum(phases[index], numpy.maximum(ramp(time, fall, False), ramp(time, fall + 1.2e-9, True)))
    clock = clock * (vdd if held else supply)
    with open(path, "w") as handle:
        handle.write("time v(clk) v(phi1) v(phi2)\n")
        for row in zip(time, clock, phases[0] * supply, phases[1] * supply):
            handle.write(" ".join("%.9e" % value for value in row) + "\n")


def supply_figures_of(folder, vdd=1.2):
    from prairie.measure import supply_figures
    return {name: float(value) for name, value in (line.split(" = ") for line in supply_figures(str(folder), vdd))}


@pytest.mark.parametrize("shifts, worst", [((0.2, -0.1), 0.2), ((0.1, -0.25), 0.25)])
def test_supply_worst_phase_in_both_orders(tmp_path, shifts, worst):
    supply_file(tmp_path / "supply_0.txt", 1.2, *shifts)
    supply_file(tmp_path / "supply_1.txt", 1.2, 0.0, 0.0, held=True)
    found = supply_figures_of(tmp_path)
    assert found["phi1_fall_shift"] == pytest.approx(shifts[0], abs=0.005)
    assert found["phi2_fall_shift"] == pytest.approx(shifts[1], abs=0.005)
    assert found["fall_shift_ps_per_mv"] == pytest.approx(worst, abs=0.005)


def test_held_clock_is_read_at_half_the_corner_supply(tmp_path):
    # read at the stepped half level, the 333 ps clock edge would cross 3.5 ps later after the
    # step and the held shift would read -0.07 ps/mV
    supply_file(tmp_path / "supply_0.txt", 1.2, 0.0, 0.0)
    supply_file(tmp_path / "supply_1.txt", 1.2, 0.0, 0.0, held=True)
    found = supply_figures_of(tmp_path)
    assert found["held_shift_ps_per_mv"] == pytest.approx(0.0, abs=0.005)
    assert found["fall_shift_ps_per_mv"] == pytest.approx(0.0, abs=0.005)


def test_missing_held_run_fails(tmp_path):
    supply_file(tmp_path / "supply_0.txt", 1.2, 0.0, 0.0)
    with pytest.raises(MeasureError):
        supply_figures_of(tmp_path)


def test_glitch_command_on_a_file(tmp_path):
    import subprocess
    import sys
    time, first, second = overlap_waves(0.101)
    with open(tmp_path / "glitch.txt", "w") as handle:
        handle.write("time v(phi1) v(phi2)\n")
        for row in zip(time, first, second):
            handle.write(" ".join("%.9e" % value for value in row) + "\n")
    root = __file__.rsplit("/tests/", 1)[0]
    done = subprocess.run([sys.executable, "-m", "prairie.measure", "glitch", str(tmp_path), "--vdd", "1.2"],
                          cwd=root, capture_output=True, text=True)
    assert (done.returncode, done.stdout) == (0, "overlap_pct = 10.1\n")
    (tmp_path / "glitch.txt").write_text("time v(phi1)\n0 0\n1e-9 1.2\n")
    done = subprocess.run([sys.executable, "-m", "prairie.measure", "glitch", str(tmp_path), "--vdd", "1.2"],
                          cwd=root, capture_output=True, text=True)
    assert done.returncode == 1 and "phi2" in done.stderr
