import argparse
import math
import os
import re
import sys

import numpy

EDGES = ("rise", "fall")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class MeasureError(ValueError):
    """A waveform or a measurement request that cannot give a trustworthy number."""


# READING WAVEFORMS
def _lines(path):
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError("cannot read %s: %s" % (path, error.strerror or error)) from None
    except (UnicodeError, ValueError) as error:
        raise MeasureError("cannot read %s: %s" % (path, error)) from None
    return [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]


def read(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, keyed by name."""
    lines = _lines(path)
    if not lines:
        raise MeasureError("%s: no header line" % path)

    header_number, names = lines[0]
    if names[0] != "time":
        raise MeasureError("%s: line %d: header starts with %r, not time" % (path, header_number, names[0]))
    for index, name in enumerate(names):
        if name in names[:index]:
            raise MeasureError("%s: line %d: name %s appears twice" % (path, header_number, name))

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasureError("%s: line %d: %d fields, header has %d"
                               % (path, number, len(fields), len(names)))
        row = []
        for field in fields:
            value = float(field) if NUMBER.fullmatch(field) else math.nan
            if not math.isfinite(value):
                raise MeasureError("%s: line %d: %r is not a finite number" % (path, number, field))
            row.append(value)
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError("%s: %d rows of data, need at least 2" % (path, len(rows)))

    table = numpy.array(rows, dtype=float)
    steps = numpy.diff(table[:, 0])
    if numpy.any(steps <= 0):
        index = int(numpy.argmax(steps <= 0)) + 1
        raise MeasureError("%s: line %d: time %g s does not increase"
                           % (path, lines[1 + index][0], table[index, 0]))
    return {name: table[:, column].copy() for column, name in enumerate(names)}


def trace(data, name):
    if name not in data:
        raise MeasureError("no trace %s, the file has %s" % (name, ", ".join(data)))
    return data[name]


# EDGES AND DELAYS
def _waveform(time, values, level):
    time = numpy.asarray(time, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise MeasureError("time and values differ in shape, %s and %s" % (time.shape, values.shape))
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(values)) and math.isfinite(level)):
        raise MeasureError("time, values and level must be finite")
    if numpy.any(numpy.diff(time) <= 0):
        raise MeasureError("time does not increase strictly")
    return time, values


def crossings(time, values, level, edge):
    """Times where values cross level on the given edge, interpolated linearly between samples."""
    if edge not in EDGES:
        raise MeasureError("edge %r is not rise or fall" % (edge,))
    time, values = _waveform(time, values, level)

    # Samples on the level are dropped from the side test, so a run of them between the two sides
    # counts once, at its first sample, and a touch that goes back does not count.
    side = numpy.sign(values - level)
    off = numpy.flatnonzero(side)
    before, after = off[:-1], off[1:]
    wanted = -1 if edge == "rise" else 1
    found = (side[before] == wanted) & (side[after] == -wanted)
    before = before[found]
    following = before + 1

    span = values[following] - values[before]
    fraction = (level - values[before]) / span
    interpolated = time[before] + fraction * (time[following] - time[before])
    return numpy.where(values[following] == level, time[following], interpolated)


def delays(time, source, target, source_level, target_level, source_edge, target_edge, start=0.0):
    """For each source edge at or after start, the time to the first target edge strictly after it."""
    starts = crossings(time, source, source_level, source_edge)
    starts = starts[starts >= start]
    ends = crossings(time, target, target_level, target_edge)

    # A target edge shared by two source edges means one is missing, or the delay is longer
    # than the source period. Either way the pairing cannot be trusted.
    index = numpy.searchsorted(ends, starts, side="right")
    for position in range(len(starts) - 1):
        if index[position] == index[position + 1]:
            raise MeasureError("target edge missing after source edge at %g s, before the next at %g s"
                               % (starts[position], starts[position + 1]))
    if len(starts) and index[-1] == len(ends):
        starts, index = starts[:-1], index[:-1]
    return ends[index] - starts


def once_a_cycle(bounds, edges, what, cycle="the cycle"):
    """Exactly one edge after each bound and up to the next."""
    counts = numpy.diff(numpy.searchsorted(edges, bounds, side="right"))
    wrong = numpy.flatnonzero(counts != 1)
    if wrong.size:
        raise MeasureError("%s %d times in %s from %.4g s" % (what, counts[wrong[0]], cycle, bounds[wrong[0]]))


# WORST CASES
def _finite(values, what):
    try:
        values = numpy.asarray(values, dtype=float).ravel()
    except (TypeError, ValueError):
        raise MeasureError("%s: members must be numbers" % what) from None
    if not len(values):
        raise MeasureError("%s: nothing to compare" % what)
    if not numpy.all(numpy.isfinite(values)):
        raise MeasureError("%s: a member is not finite" % what)
    return values


def least(values, what):
    return float(numpy.min(_finite(values, what)))


def greatest(values, what):
    return float(numpy.max(_finite(values, what)))


def monotonic(values, what):
    """True when the values rise strictly from each to the next, in the order given."""
    values = _finite(values, what)
    if len(values) < 2:
        raise MeasureError("%s: %d value, need at least 2 to tell a rise" % (what, len(values)))
    return bool(numpy.all(numpy.diff(values) > 0))


def least_step(values, what):
    """Least rise from each value to the next, negative where one falls."""
    values = _finite(values, what)
    if len(values) < 2:
        raise MeasureError("%s: %d value, need at least 2 to take a step" % (what, len(values)))
    return float(numpy.min(numpy.diff(values)))


def shift_per_mv(times_low, times_high, vdd_low, vdd_high):
    """Edge-by-edge shift from the low to the high supply, in seconds per millivolt."""
    times_low = numpy.asarray(times_low, dtype=float)
    times_high = numpy.asarray(times_high, dtype=float)
    if times_low.shape != times_high.shape:
        raise MeasureError("%d edges at the low supply, %d at the high supply"
                           % (times_low.size, times_high.size))
    if not vdd_high > vdd_low:
        raise MeasureError("high supply %g V is not above low supply %g V" % (vdd_high, vdd_low))
    return (times_high - times_low) / ((vdd_high - vdd_low) * 1000)


# REPORTING
def figure(name, value, scale=1.0):
    if not isinstance(name, str) or not IDENTIFIER.fullmatch(name):
        raise MeasureError("figure name %r is not a plain identifier" % (name,))
    try:
        scaled = float(value) * scale
    except (TypeError, ValueError):
        raise MeasureError("%s: value %r is not a number" % (name, value)) from None
    if not math.isfinite(scaled):
        raise MeasureError("%s: value %r is not finite" % (name, value))
    return "%s = %.6g" % (name, scaled)


# COMMAND LINE
def _delay(options):
    data = read(options.file)
    values = delays(data["time"], trace(data, options.source), trace(data, options.target),
                    options.level_from, options.level_to, options.edge_from, options.edge_to,
                    options.start)
    pick = least if options.worst == "least" else greatest
    worst = pick(values, "delays from %s to %s" % (options.source, options.target))
    print(figure(options.name, worst, 1e12))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m prairie.measure",
                                     description="Measure figures on ngspice wrdata waveforms.")
    commands = parser.add_subparsers(dest="command", required=True)

    delay = commands.add_parser("delay", help="worst delay between two traces, in ps")
    delay.add_argument("file")
    delay.add_argument("--from", dest="source", required=True, metavar="NAME")
    delay.add_argument("--to", dest="target", required=True, metavar="NAME")
    delay.add_argument("--level-from", type=float, required=True, metavar="V")
    delay.add_argument("--level-to", type=float, required=True, metavar="V")
    delay.add_argument("--edge-from", choices=EDGES, required=True)
    delay.add_argument("--edge-to", choices=EDGES, required=True)
    delay.add_argument("--start", type=float, default=0.0, metavar="T")
    delay.add_argument("--name", required=True, metavar="FIGURE")
    delay.add_argument("--worst", choices=("least", "greatest"), default="greatest")
    delay.set_defaults(run=_delay)

    for name, run, about in (("path", _path, "figures of the path bench"),
                             ("chain", _chain, "figures of the chain bench"),
                             ("supply", _supply_bench, "phase edge shift of the supply step bench"),
                             ("glitch", _glitch, "overlap of the phases in the glitch scan"),
                             ("phases", _phases, "figures of the phases bench"),
                             ("codes", _codes, "duty against equation (1) at every code"),
                             ("gaps_mc", _gaps_mc, "least gaps at the end of a short run"),
                             ("reset", _reset, "misaligned releases of the reset bench")):
        bench = commands.add_parser(name, help=about)
        bench.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
        bench.add_argument("--vdd", type=float)
        bench.set_defaults(run=run)

    options = parser.parse_args(argv)
    try:
        options.run(options)
    except MeasureError as error:
        print("prairie.measure: %s" % error, file=sys.stderr)
        return 1
    return 0



# PATH BENCH

PATH_START = 20e-9     # the ramp's bias drifts for about 20 ns after the clock starts (review P2)
PATH_SETTLED = 0.01e-12  # s/mV: the shift of the last two cycles must agree this closely
CHAIN_START = 2e-9
PATH_STEP = 0.025      # the supply is stepped this far below and above the corner's vdd
PATH_IDD_WINDOW = (20e-9, 25e-9)    # five whole input cycles


def _nearest(data, source, target, source_edge, target_edge, level, window):
    """For each source edge, the signed time to the target edge nearest to it within the window."""
    time = data["time"]
    starts = crossings(time, trace(data, source), level, source_edge)
    ends = crossings(time, trace(data, target), level, target_edge)
    found = []
    for start in starts[starts >= PATH_START]:
        near = ends[numpy.abs(ends - start) <= window]
        if near.size == 0:
            raise MeasureError("no %s %s edge within %g s of %s at %.4g s" % (target, target_edge, window, source, start))
        found.append(near[numpy.argmin(numpy.abs(near - start))] - start)
    if not found:
        raise MeasureError("no %s %s edge after %g s" % (source, source_edge, PATH_START))
    return numpy.array(found)


def _edge_delays(data, source, target, source_edge, target_edge, level, target_level=None):
    return delays(data["time"], trace(data, source), trace(data, target), level,
                  level if target_level is None else target_level, source_edge, target_edge, PATH_START)


def _once_a_cycle(data, source, target, target_edge, source_level, target_level):
    """target must cross once in each period of source (rise to rise) after PATH_START: a second
    pd pulse or phase fall in one cycle would pair the wrong edges."""
    time = data["time"]
    starts = crossings(time, trace(data, source), source_level, "rise")
    once_a_cycle(starts[starts >= PATH_START], crossings(time, trace(data, target), target_level, target_edge),
                 "%s %ss" % (target, target_edge), "the cycle of %s" % source)


def _step_runs(folder, prefix):
    return [read(os.path.join(folder, "%s_%g.txt" % (prefix, delta))) for delta in (-PATH_STEP, PATH_STEP)]


def _shift(runs, prefix, vdd, source_level):
    """Signed shift of the phase's falling edge from clk rising, edge by edge over the supply step
    runs (low, high); the worst magnitude, in s/mV. source_level gives clk's half level at a supply."""
    for run, delta in zip(runs, (-PATH_STEP, PATH_STEP)):
        _once_a_cycle(run, "v(clk)", "v(ph)", "fall", source_level(vdd + delta), (vdd + delta) / 2)
    times = [_edge_delays(run, "v(clk)", "v(ph)", "rise", "fall", source_level(vdd + delta), (vdd + delta) / 2)
             for run, delta in zip(runs, (-PATH_STEP, PATH_STEP))]
    count = min(len(times[0]), len(times[1]))
    if count < 2:
        raise MeasureError("%s: %d phase edges to compare, not at least 2" % (prefix, count))
    shift = shift_per_mv(times[0][:count], times[1][:count], vdd - PATH_STEP, vdd + PATH_STEP)
    if abs(shift[-1] - shift[-2]) > PATH_SETTLED:
        raise MeasureError("%s: the shift of the last two cycles differs by %.3g ps/mV, not settled"
                           % (prefix, abs(shift[-1] - shift[-2]) * 1e12))
    return shift[numpy.argmax(numpy.abs(shift))]


def path_figures(folder, vdd):
    """Figures of the path bench from its waveform files.

    D runs from the sharpened clock ck rising to pd rising, and the release from ck falling to
    the nearest pd fall, negative where pd falls first. The gate delay is the buffer's second stage
    (ckb rising to ck falling), the yardstick for the release. The supply shift is taken at the
    phase's falling edge from clk at half its own amplitude, signed, with clk swinging to the
    stepped supply and, as a study figure, with clk held at the corner's supply. The path's current
    is its own supply's mean at 1.2 V over whole input cycles.
    """
    from .duty import predicted

    lines = []
    path_delays, edge_shifts, held_shifts, pd_shifts, ratios, currents = [], [], [], [], [], []
    for code in range(4):
        nominal = read(os.path.join(folder, "path_c%d_0.txt" % code))
        half = vdd / 2
        _once_a_cycle(nominal, "v(ck)", "v(pd)", "rise", half, half)
        delay = greatest(_edge_delays(nominal, "v(ck)", "v(pd)", "rise", "rise", half), "D at code %d" % code)
        clock_high = least(_edge_delays(nominal, "v(ck)", "v(ck)", "rise", "fall", half), "clock high time")
        if delay >= clock_high:
            raise MeasureError("pd rises %.4g s after ck at code %d, after ck has fallen" % (delay, code))
        release = greatest(_nearest(nominal, "v(ck)", "v(pd)", "fall", "fall", half, 250e-12), "release at code %d" % code)
        gate = least(_edge_delays(nominal, "v(ckb)", "v(ck)", "rise", "fall", half), "gate delay at code %d" % code)

        runs = _step_runs(folder, "path_c%d" % code)
        edge = _shift(runs, "path_c%d" % code, vdd, lambda supply: supply / 2)
        held = _shift(_step_runs(folder, "path_c%d_held" % code), "path_c%d_held" % code, vdd, lambda supply: vdd / 2)
        low, high = (_edge_delays(run, "v(clk)", "v(pd)", "rise", "rise", (vdd + delta) / 2)
                     for run, delta in zip(runs, (-PATH_STEP, PATH_STEP)))
        count = min(len(low), len(high))
        pd_shift = shift_per_mv(low[:count], high[:count], vdd - PATH_STEP, vdd + PATH_STEP)

        at_nominal = read(os.path.join(folder, "path_c%d_1.2.txt" % code))
        current = mean_current(at_nominal["time"], trace(at_nominal, "i(vddp)"), PATH_IDD_WINDOW[0], PATH_IDD_WINDOW[1])

        lines += [figure("d%d_ps" % code, delay, 1e12), figure("duty%d_pct" % code, predicted(delay)),
                  figure("edge_shift_ps_per_mv", edge, 1e12), figure("held_shift%d_ps_per_mv" % code, held, 1e12),
                  figure("release%d_ps" % code, release, 1e12), figure("current%d_ua" % code, current, 1e6)]
        path_delays.append(delay)
        edge_shifts.append(abs(edge))
        held_shifts.append(abs(held))
        pd_shifts.append(numpy.max(numpy.abs(pd_shift)))
        ratios.append(release / gate)
        currents.append(current)
    steps = [(later - earlier) / 2e-9 * 100 for earlier, later in zip(path_delays, path_delays[1:])]
    lines.append(figure("monotonic", 1 if min(steps) > 0 else 0))
    lines.append(figure("duty_step_pts", least(steps, "duty step")))
    lines.append(figure("shift_ps_per_mv", greatest(edge_shifts, "shift at the phase edge"), 1e12))
    lines.append(figure("held_shift_ps_per_mv", greatest(held_shifts, "shift with the clock held"), 1e12))
    lines.append(figure("pd_shift_ps_per_mv", greatest(pd_shifts, "shift of pd"), 1e12))
    lines.append(figure("release_gates", greatest(ratios, "release in gate delays")))
    lines.append(figure("current_ua", greatest(currents, "path current"), 1e6))
    return lines


def _path(options):
    vdd = _supply(options)
    for line in path_figures(_folder(options), vdd):
        print(line)


# CHAIN BENCH

def chain_figures(path, vdd):
    """D from the chain's input falling to each tap rising, both at vdd/2, the greatest over the
    input cycles after CHAIN_START, and the duty that equation (1) predicts from it. Code k takes
    tap tk, so the steps between codes are the chain's own."""
    from .duty import predicted

    data = read(path)
    taps = sorted((name for name in data if re.fullmatch(r"v\(t\d+\)", name)), key=lambda name: int(name[3:-1]))
    if len(taps) < 2 or [int(name[3:-1]) for name in taps] != list(range(len(taps))):
        raise MeasureError("%s: the taps must be v(t0) to v(tN), found %s" % (path, ", ".join(taps) or "none"))
    half = vdd / 2
    lines, chain_delays = [], []
    for code, tap in enumerate(taps):
        delay = greatest(delays(data["time"], trace(data, "v(a)"), trace(data, tap), half, half, "fall", "rise",
                                CHAIN_START), "D at %s" % tap)
        lines += [figure("d%d_ps" % code, delay, 1e12), figure("duty%d_pct" % code, predicted(delay))]
        chain_delays.append(delay)
    steps = [(later - earlier) / 2e-9 * 100 for earlier, later in zip(chain_delays, chain_delays[1:])]
    lines.append(figure("monotonic", 1 if min(steps) > 0 else 0))
    lines.append(figure("duty_step_pts", least(steps, "duty step")))
    return lines


def _chain(options):
    vdd = _supply(options)
    for line in chain_figures(os.path.join(_folder(options), "chain.txt"), vdd):
        print(line)


# SUPPLY STEP AND GLITCH SCAN

def overlap_pct(time, first, second, vdd, start=0.0):
    """Peak over the run, from start on, of the lower of the two phases, in percent of vdd."""
    if not vdd > 0:
        raise MeasureError("supply %r V is not positive" % (vdd,))
    time, first = _waveform(time, first, 0.0)
    _, second = _waveform(time, second, 0.0)
    inside = time >= start
    if not numpy.any(inside):
        raise MeasureError("no sample at or after %g s" % start)
    return float(numpy.max(numpy.minimum(first[inside], second[inside]))) / vdd * 100.0


def mean_edges(time, clock, phase, clock_level, phase_level, first, last):
    """Mean time from each clock rise to the phase's next fall, over the phase falls in [first, last)."""
    starts = crossings(time, clock, clock_level, "rise")
    falls = crossings(time, phase, phase_level, "fall")
    falls = falls[(falls >= first) & (falls < last)]
    if not len(falls):
        raise MeasureError("no phase fall between %g s and %g s" % (first, last))
    before = numpy.searchsorted(starts, falls, side="right") - 1
    if numpy.any(before < 0):
        raise MeasureError("a phase fall at %g s comes before any clock rise" % falls[numpy.argmin(before)])
    return float(numpy.mean(falls - starts[before]))


def step_shift(time, clock, phase, low, high, step, edges=16, settle=8e-9, clock_levels=None):
    """Shift of the phase's falling edge for a supply step from low to high at time step, in s/mV.

    The mean edge over the edges falls before the step is taken from the mean over the edges falls
    that follow a settling time, each from the clock at half its own amplitude at that time
    (clock_levels, before and after, where the clock does not follow the supply).
    """
    if not high > low:
        raise MeasureError("the supply steps from %g V to %g V, not upwards" % (low, high))
    clock_before, clock_after = clock_levels or (low / 2, high / 2)
    falls = crossings(time, phase, (low + high) / 4, "fall")
    before = falls[falls < step][-edges:]
    after = falls[falls >= step + settle][:edges]
    if len(before) < edges or len(after) < edges:
        raise MeasureError("%d phase falls before the step and %d after settling, not %d each"
                           % (len(before), len(after), edges))
    mean_before = mean_edges(time, clock, phase, clock_before, low / 2, before[0], step)
    mean_after = mean_edges(time, clock, phase, clock_after, high / 2, after[0], after[-1] + 1e-15)
    return (mean_after - mean_before) / ((high - low) * 1000)


SUPPLY_STEP_AT = 40.2e-9
SUPPLY_HALF = 0.025
SUPPLY_EDGES = 8        # falls of one phase in 16 input cycles


def supply_figures(folder, vdd):
    """Signed shift of each phase's falling edge for the bench's step, with the clock following
    the supply and held at vdd, and the largest magnitude of each."""
    low, high = vdd - SUPPLY_HALF, vdd + SUPPLY_HALF
    lines, worst = [], {}
    for held, label in ((0, "fall_shift_ps_per_mv"), (1, "held_shift_ps_per_mv")):
        data = read(os.path.join(folder, "supply_%d.txt" % held))
        levels = (vdd / 2, vdd / 2) if held else None
        for phase in ("phi1", "phi2"):
            shift = step_shift(data["time"], trace(data, "v(clk)"), trace(data, "v(%s)" % phase), low, high,
                               SUPPLY_STEP_AT, SUPPLY_EDGES, 8e-9, levels)
            lines.append(figure("%s_%s" % (phase, label.replace("_ps_per_mv", "")), shift, 1e12))
            worst[label] = max(worst.get(label, 0.0), abs(shift))
    lines += [figure(label, value, 1e12) for label, value in worst.items()]
    return lines


def glitch_figures(path, vdd):
    data = read(path)
    return [figure("overlap_pct", overlap_pct(data["time"], trace(data, "v(phi1)"), trace(data, "v(phi2)"), vdd))]


def _glitch(options):
    vdd = _supply(options)
    for line in glitch_figures(os.path.join(_folder(options), "glitch.txt"), vdd):
        print(line)


def _supply_bench(options):
    vdd = _supply(options)
    for line in supply_figures(_folder(options), vdd):
        print(line)


# PHASES BENCH

PHASES_START = 3e-9     # rst is released at about 2.42 ns; a floating node before then can cross anything
PHASES_PERIOD = 2e-9
PHASES_EDGES = 30
PHASES_IDD_WINDOW = 32e-9
FALL_TAIL = 100e-12


def gaps(time, first, second, level, start=PHASES_START):
    """For each fall of first at or after start, the time to the next rise of second."""
    return delays(time, first, second, level, level, "fall", "rise", start)


def fall_times(time, values, vdd, start=PHASES_START):
    """80 % to 20 % fall times, one for each fall through 0.8 vdd at or after start."""
    if not vdd > 0:
        raise MeasureError("supply %r V is not positive" % (vdd,))
    time, values = _waveform(time, values, vdd)
    tops = crossings(time, values, 0.8 * vdd, "fall")
    bottoms = crossings(time, values, 0.2 * vdd, "fall")
    tops = tops[tops >= start]
    index = numpy.searchsorted(bottoms, tops, side="right")

    found = []
    for position, top in enumerate(tops):
        last = position + 1 == len(tops)
        following = math.inf if last else tops[position + 1]
        if index[position] < len(bottoms) and bottoms[index[position]] < following:
            found.append(bottoms[index[position]] - top)
            continue
        # A last edge that the end of the run cuts off is dropped within FALL_TAIL of the end. Further
        # from the end it has taken at least the rest of the run, which counts as its fall time.
        if last:
            if time[-1] - top > FALL_TAIL:
                found.append(time[-1] - top)
            break
        raise MeasureError("fall through %.4g V at %.6g s does not reach %.4g V before the next fall"
                           % (0.8 * vdd, top, 0.2 * vdd))
    return numpy.array(found)


def mean_current(time, current, start, stop):
    """Mean of -current over [start, stop], trapezoid rule, interpolated at both ends."""
    time, current = _waveform(time, current, 0.0)
    if not (math.isfinite(start) and math.isfinite(stop) and stop > start):
        raise MeasureError("current window %g s to %g s is empty" % (start, stop))
    if start < time[0] or stop > time[-1]:
        raise MeasureError("current window %g s to %g s lies outside the data, %g s to %g s"
                           % (start, stop, time[0], time[-1]))

    inside = (time > start) & (time < stop)
    points = numpy.concatenate(([start], time[inside], [stop]))
    values = numpy.concatenate(([numpy.interp(start, time, current)], current[inside],
                                [numpy.interp(stop, time, current)]))
    area = numpy.sum(numpy.diff(points) * (values[1:] + values[:-1]) / 2)
    return -float(area) / (stop - start)


def pulse_widths(time, values, level, start=PHASES_START):
    """For each rise at or after start, the time to the next fall."""
    return delays(time, values, values, level, level, "rise", "fall", start)


def since_latest(events, references):
    """For each event, the time since the latest reference strictly before it."""
    events = numpy.asarray(events, dtype=float)
    references = numpy.asarray(references, dtype=float)
    index = numpy.searchsorted(references, events, side="left") - 1
    if numpy.any(index < 0):
        raise MeasureError("no reference edge before the edge at %.6g s" % events[numpy.argmax(index < 0)])
    return events - references[index]


def check_phases(time, first, second, level, start=PHASES_START, edges=PHASES_EDGES):
    """Fail unless both phases rise at least edges times, in turn, and are never high together after start."""
    time, first = _waveform(time, first, level)
    time, second = _waveform(time, second, level)

    # Edge count
    rises = []
    for name, values in (("phi1", first), ("phi2", second)):
        found = crossings(time, values, level, "rise")
        found = found[found >= start]
        if len(found) < edges:
            raise MeasureError("%s rises %d times after %g s, need %d" % (name, len(found), start, edges))
        rises.append(found)

    # Alternation
    times = numpy.concatenate(rises)
    owners = numpy.repeat([1, 2], [len(rises[0]), len(rises[1])])
    order = numpy.argsort(times, kind="stable")
    times, owners = times[order], owners[order]
    repeated = numpy.flatnonzero(owners[1:] == owners[:-1])
    if repeated.size:
        position = repeated[0] + 1
        raise MeasureError("phi%d rises again at %.6g s with no phi%d rise since %.6g s"
                           % (owners[position], times[position], 3 - owners[position], times[position - 1]))

    # Overlap
    both = numpy.flatnonzero((time >= start) & (first > level) & (second > level))
    if both.size:
        raise MeasureError("phi1 and phi2 are both above %.4g V at %.6g s" % (level, time[both[0]]))


def phases_overlap(data, vdd, start=PHASES_START):
    """The peak of the lower phase over every cycle after the release, in percent of vdd. The bench
    prints it before its other figures, so that the log of a run whose phases stop alternating
    still shows it (signoff takes no figure from a post that fails)."""
    return figure("overlap_pct", overlap_pct(data["time"], trace(data, "v(phi1)"), trace(data, "v(phi2)"), vdd, start))


def phases_figures(data, vdd):
    """Figures of the phases bench from its waveform, after its overlap."""
    time = data["time"]
    phases = {"phi1": trace(data, "v(phi1)"), "phi2": trace(data, "v(phi2)")}
    clk, pd, current = trace(data, "v(clk)"), trace(data, "v(xdut.pd)"), trace(data, "i(vdd)")
    half = vdd / 2
    check_phases(time, phases["phi1"], phases["phi2"], half)

    # Non-overlap and edges
    gap12 = least(gaps(time, phases["phi1"], phases["phi2"], half), "gaps from phi1 to phi2")
    gap21 = least(gaps(time, phases["phi2"], phases["phi1"], half), "gaps from phi2 to phi1")
    falls = numpy.concatenate([fall_times(time, values, vdd) for values in phases.values()])
    fall = greatest(falls, "phase fall times")

    # Supply and duty
    idd = mean_current(time, current, time[-1] - PHASES_IDD_WINDOW, time[-1])
    duties = []
    for name, values in phases.items():
        widths = _finite(pulse_widths(time, values, half), "%s pulse widths" % name)
        duties.append(numpy.mean(widths) / PHASES_PERIOD * 100)

    # Phase edges against the path: t_r from clk falling, as the plan defines it (Timing and
    # equation (1)), so the input buffer counts in t_r as it counts in D
    clk_falls = crossings(time, clk, half, "fall")
    pd_rises = crossings(time, pd, half, "rise")
    phase_rises, phase_falls = [], []
    for values in phases.values():
        for edge, found in (("rise", phase_rises), ("fall", phase_falls)):
            edges = crossings(time, values, half, edge)
            found.append(edges[edges >= PHASES_START])
    rise_lag = greatest(since_latest(numpy.concatenate(phase_rises), clk_falls), "clk fall to phase rise")
    fall_lag = greatest(since_latest(numpy.concatenate(phase_falls), pd_rises), "pd rise to phase fall")

    return [figure("gap12_ps", gap12, 1e12), figure("gap21_ps", gap21, 1e12), figure("fall_ps", fall, 1e12),
            figure("idd_ua", idd, 1e6), figure("duty1_pct", duties[0]), figure("duty2_pct", duties[1]),
            figure("tr_ps", rise_lag, 1e12), figure("tf_ps", fall_lag, 1e12),
            figure("skew_ps", rise_lag - fall_lag, 1e12)]


# CODES BENCH

CODES_START = 14.5e-9   # rst is released at 2.42 ns; the mean D is within 0.1 ps of its settled value by then
CODES_EDGES = 16        # rises of each phase in the 32 measured input cycles
CODES_SETTLED = 1e-12   # mean D of the first and last four measured cycles must agree this closely
CODES = 4


def duty_pct(time, values, level, start, period=PHASES_PERIOD):
    """Mean high time at level of the pulses that rise at or after start, over the period, in percent."""
    widths = _finite(pulse_widths(time, values, level, start), "pulse widths")
    return float(numpy.mean(widths)) / period * 100.0


def code_figures(data, vdd, start=CODES_START):
    """At one code: the duty of each phase, D of the lone path from its clkb falling to its pd
    rising, D of the block's own path, and the block's t_r (ckb rising to a phase rising) and t_f
    (pd rising to a phase falling), each a mean over the measured cycles."""
    time = data["time"]
    half = vdd / 2
    phases = [trace(data, "v(phi1)"), trace(data, "v(phi2)")]
    check_phases(time, phases[0], phases[1], half, start, CODES_EDGES)
    duties = [duty_pct(time, values, half, start) for values in phases]

    # D of the lone path and of the block's
    found = {}
    for name, clock, pd in (("lone", "v(lone_ckb)", "v(lone_pd)"), ("block", "v(xdut.ckb)", "v(xdut.pd)")):
        clock, pd = trace(data, clock), trace(data, pd)
        starts = crossings(time, clock, half, "fall")
        once_a_cycle(starts[starts >= start], crossings(time, pd, half, "rise"), "%s pd rises" % name)
        found[name] = _finite(delays(time, clock, pd, half, half, "fall", "rise", start), "D of the %s path" % name)
    lone = found["lone"]
    if len(lone) < 8:
        raise MeasureError("D of the lone path over %d cycles, need 8" % len(lone))
    drift = abs(numpy.mean(lone[-4:]) - numpy.mean(lone[:4]))
    if drift > CODES_SETTLED:
        raise MeasureError("D of the lone path moves by %.3g ps over the measured cycles, not settled" % (drift * 1e12))

    # Phase edges from the block's own ckb and pd
    ckb_rises = crossings(time, trace(data, "v(xdut.ckb)"), half, "rise")
    pd_rises = crossings(time, trace(data, "v(xdut.pd)"), half, "rise")
    rises = numpy.concatenate([crossings(time, values, half, "rise") for values in phases])
    falls = numpy.concatenate([crossings(time, values, half, "fall") for values in phases])
    rise = _finite(since_latest(rises[rises >= start], ckb_rises), "t_r")
    fall = _finite(since_latest(falls[falls >= start], pd_rises), "t_f")
    return {"duty": duties, "d": float(numpy.mean(lone)), "d_block": float(numpy.mean(found["block"])),
            "tr": float(numpy.mean(rise)), "tf": float(numpy.mean(fall))}


def codes_figures(folder, vdd):
    """Figures of the codes bench: per code and over the four codes."""
    from .duty import predicted

    lines, duties, errors = [], [], []
    for code in range(CODES):
        found = code_figures(read(os.path.join(folder, "codes_c%d.txt" % code)), vdd)
        expected = predicted(found["d"])
        duties.append(found["duty"])
        errors += [duty - expected for duty in found["duty"]]
        lines += [figure("d%d_ps" % code, found["d"], 1e12), figure("d_block%d_ps" % code, found["d_block"], 1e12),
                  figure("predicted%d_pct" % code, expected),
                  figure("duty1_c%d_pct" % code, found["duty"][0]), figure("duty2_c%d_pct" % code, found["duty"][1]),
                  figure("tr%d_ps" % code, found["tr"], 1e12), figure("tf%d_ps" % code, found["tf"], 1e12),
                  figure("skew_ps", found["tr"] - found["tf"], 1e12)]
    by_phase = list(zip(*duties))
    rising = all(monotonic(values, "duty of phi%d" % (phase + 1)) for phase, values in enumerate(by_phase))
    lines += [figure("duty_error_pts", greatest(numpy.abs(errors), "duty errors")),
              figure("monotonic", 1 if rising else 0),
              figure("duty_step_pts", min(least_step(values, "duty of phi%d" % (phase + 1))
                                          for phase, values in enumerate(by_phase))),
              figure("duty_top_pct", least(duties[-1], "duty at the top code"))]
    return lines


def _codes(options):
    vdd = _supply(options)
    for line in codes_figures(_folder(options), vdd):
        print(line)


# MISMATCH GAPS

GAPS_MC_EDGES = 10      # rises of each phase in the 21 input cycles after the release


def gaps_mc_figures(data, vdd, start=PHASES_START):
    """Least gaps over every input cycle after the release. A sample whose phases do not alternate
    or overlap at vdd/2, or whose pd misses a cycle, fails here and gives no gap; its overlap, which
    the bench prints first (phases_overlap), still shows."""
    time = data["time"]
    half = vdd / 2
    phi1, phi2 = trace(data, "v(phi1)"), trace(data, "v(phi2)")
    check_phases(time, phi1, phi2, half, start, GAPS_MC_EDGES)
    starts = crossings(time, trace(data, "v(xdut.ckb)"), half, "fall")
    once_a_cycle(starts[starts >= start], crossings(time, trace(data, "v(xdut.pd)"), half, "rise"), "pd rises")
    return [figure("gap12_ps", least(gaps(time, phi1, phi2, half, start), "gaps from phi1 to phi2"), 1e12),
            figure("gap21_ps", least(gaps(time, phi2, phi1, half, start), "gaps from phi2 to phi1"), 1e12)]


def _gaps_mc(options):
    vdd = _supply(options)
    data = read(os.path.join(_folder(options), "gaps_mc.txt"))
    print(phases_overlap(data, vdd), flush=True)
    for line in gaps_mc_figures(data, vdd):
        print(line)


# RESET BENCH

RESET_GRACE = 1.5e-9    # outputs may still be settling this long after rst rises
RESET_RUN = 3e-9
RESET_SHORT = 0.9


def release_windows(time, rst, level):
    """From each fall of rst to its next rise, or to the end of the data."""
    releases = crossings(time, rst, level, "fall")
    assertions = crossings(time, rst, level, "rise")
    if not len(releases):
        raise MeasureError("rst never falls through %.4g V" % level)

    windows = []
    for release in releases:
        later = assertions[assertions > release]
        stop = later[0] if len(later) else time[-1]
        if stop - release < RESET_RUN:
            raise MeasureError("rst released at %.6g s runs only %.4g s, need %g s"
                               % (release, stop - release, RESET_RUN))
        windows.append((release, stop))
    return windows


def hold_windows(time, rst, level):
    """From each rise of rst plus the grace to its next fall, or to the end of the data.

    A pulse of rst no longer than the grace leaves nothing settled to judge, so it gives no hold
    window. Its release is still judged like any other.
    """
    releases = crossings(time, rst, level, "fall")
    windows = []
    for assertion in crossings(time, rst, level, "rise"):
        later = releases[releases > assertion]
        stop = later[0] if len(later) else time[-1]
        if stop <= assertion + RESET_GRACE:
            continue
        windows.append((assertion + RESET_GRACE, stop))
    return windows


def window_pulses(time, values, level, start, stop):
    """Rises inside [start, stop], and the widths of the pulses that also fall inside it."""
    rises = crossings(time, values, level, "rise")
    falls = numpy.append(crossings(time, values, level, "fall"), math.inf)
    rises = rises[(rises >= start) & (rises <= stop)]
    ends = falls[numpy.searchsorted(falls, rises, side="right")]
    return rises, (ends - rises)[ends <= stop]


def misaligned_release(first_rises, second_rises, widths, reference):
    """True when a release window has no phase rise, starts on the second phase, or holds a short pulse."""
    if not (len(first_rises) or len(second_rises)):
        return True
    if len(second_rises) and (not len(first_rises) or second_rises[0] < first_rises[0]):
        return True
    return bool(numpy.any(numpy.asarray(widths) < RESET_SHORT * reference))


def held_high(time, traces, level, start, stop):
    """True when any trace is above level at a sample inside [start, stop]."""
    inside = (time >= start) & (time <= stop)
    return any(bool(numpy.any(values[inside] > level)) for values in traces)


def reset_figures(data, vdd):
    """Figures of the reset bench from its waveform."""
    time = data["time"]
    rst, phi1, phi2, clk2 = (trace(data, name) for name in ("v(rst)", "v(phi1)", "v(phi2)", "v(clk2)"))
    half = vdd / 2

    # Release windows
    windows = release_windows(time, rst, half)
    found = [(window_pulses(time, phi1, half, start, stop), window_pulses(time, phi2, half, start, stop))
             for start, stop in windows]
    widths = numpy.concatenate([pulses[1] for pair in found for pulses in pair])
    if not widths.size:
        raise MeasureError("no phase pulse rises and falls inside a release window")
    reference = float(numpy.median(widths))
    misaligned = sum(misaligned_release(first[0], second[0], numpy.concatenate((first[1], second[1])), reference)
                     for first, second in found)

    # Hold windows
    misaligned += sum(held_high(time, (phi1, phi2, clk2), half, start, stop)
                      for start, stop in hold_windows(time, rst, half))
    return [figure("misaligned", misaligned), figure("releases", len(windows))]


def _supply(options):
    if options.vdd is not None:
        vdd = options.vdd
    else:
        try:
            vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
        except ValueError:
            raise MeasureError("SIGNOFF_VDD %r is not a number" % os.environ["SIGNOFF_VDD"]) from None
    if not (math.isfinite(vdd) and vdd > 0):
        raise MeasureError("no positive supply voltage: give --vdd or set SIGNOFF_VDD")
    return vdd


def _folder(options):
    if options.folder is None:
        raise MeasureError("no folder: give one or set SIGNOFF_DIR")
    return options.folder


def _phases(options):
    vdd = _supply(options)
    data = read(os.path.join(_folder(options), "phases.txt"))
    print(phases_overlap(data, vdd), flush=True)
    for line in phases_figures(data, vdd):
        print(line)


def _reset(options):
    vdd = _supply(options)
    for line in reset_figures(read(os.path.join(_folder(options), "reset.txt")), vdd):
        print(line)


if __name__ == "__main__":
    sys.exit(main())
