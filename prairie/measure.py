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

    path = commands.add_parser("path", help="figures of the path bench")
    path.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    path.add_argument("--vdd", type=float)
    path.set_defaults(run=_path)

    options = parser.parse_args(argv)
    try:
        options.run(options)
    except MeasureError as error:
        print("prairie.measure: %s" % error, file=sys.stderr)
        return 1
    return 0



# PATH BENCH

PATH_START = 2e-9      # skip the first two input cycles while the bias and the chain settle
PATH_STEP = 0.025      # the supply is stepped this far below and above the corner's vdd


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


def _edge_delays(data, source, target, source_edge, target_edge, level):
    return delays(data["time"], trace(data, source), trace(data, target), level, level,
                  source_edge, target_edge, PATH_START)


def path_figures(folder, vdd):
    """Figures of the path bench from its twelve waveform files.

    D runs from the sharpened clock ck rising to pd rising, and the release from ck falling to
    the nearest pd fall, negative where pd falls first. The supply shift is taken from the clk
    port, as the phases' falling edges are. The gate delay is the buffer's second stage (ckb rising to ck falling), the yardstick for the
    release.
    """
    from .duty import predicted

    lines = []
    path_delays, shifts, ratios = [], [], []
    for code in range(4):
        runs = {}
        for delta in (-PATH_STEP, 0.0, PATH_STEP):
            name = "path_c%d_%s.txt" % (code, "%g" % delta)
            runs[delta] = read(os.path.join(folder, name))
        nominal, half = runs[0.0], vdd / 2
        delay = greatest(_edge_delays(nominal, "v(ck)", "v(pd)", "rise", "rise", half), "D at code %d" % code)
        clock_high = least(_edge_delays(nominal, "v(ck)", "v(ck)", "rise", "fall", half), "clock high time")
        if delay >= clock_high:
            raise MeasureError("pd rises %.4g s after ck at code %d, after ck has fallen" % (delay, code))
        release = greatest(_nearest(nominal, "v(ck)", "v(pd)", "fall", "fall", half, 250e-12), "release at code %d" % code)
        gate = least(_edge_delays(nominal, "v(ckb)", "v(ck)", "rise", "fall", half), "gate delay at code %d" % code)
        low = _edge_delays(runs[-PATH_STEP], "v(clk)", "v(pd)", "rise", "rise", (vdd - PATH_STEP) / 2)
        high = _edge_delays(runs[PATH_STEP], "v(clk)", "v(pd)", "rise", "rise", (vdd + PATH_STEP) / 2)
        count = min(len(low), len(high))
        shift = shift_per_mv(low[:count], high[:count], vdd - PATH_STEP, vdd + PATH_STEP)
        worst = shift[numpy.argmax(numpy.abs(shift))]
        lines += [figure("d%d_ps" % code, delay, 1e12), figure("duty%d_pct" % code, predicted(delay)),
                  figure("shift%d_ps_per_mv" % code, worst, 1e12), figure("release%d_ps" % code, release, 1e12)]
        path_delays.append(delay)
        shifts.append(abs(worst))
        ratios.append(release / gate)
    steps = [(later - earlier) / 2e-9 * 100 for earlier, later in zip(path_delays, path_delays[1:])]
    lines.append(figure("monotonic", 1 if min(steps) > 0 else 0))
    lines.append(figure("duty_step_pts", least(steps, "duty step")))
    lines.append(figure("shift_ps_per_mv", greatest(shifts, "shift"), 1e12))
    lines.append(figure("release_gates", greatest(ratios, "release in gate delays")))
    return lines


def _path(options):
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan")) if options.vdd is None else options.vdd
    if not numpy.isfinite(vdd) or vdd <= 0:
        raise MeasureError("no supply voltage: give --vdd or set SIGNOFF_VDD")
    for line in path_figures(options.folder, vdd):
        print(line)


if __name__ == "__main__":
    sys.exit(main())
