"""Run as: python3 studies/current_budget.py wiring [build/extracted/clkgen.spice] [--corners tt] [--codes 0,3]"""
import argparse
import hashlib
import os
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "studies"))

from current_budget import BLOCK, SUPPLY, BudgetError, corner_header  # noqa: E402
from flipflop import BENCH, bench_body, stop_time  # noqa: E402
from ngspice import CORNERS, RunError, run  # noqa: E402
from wiring import WiringError, wiring  # noqa: E402

from prairie.errors import DescriptionError  # noqa: E402
from prairie.measure import PHASES_IDD_WINDOW, MeasureError, check_phases, mean_current, read, trace  # noqa: E402
from prairie.units import parse_si  # noqa: E402

EXTRACTED = os.path.join(ROOT, "build", "extracted", "clkgen.spice")
FOLDER = os.path.join(ROOT, "build", "studies", "wiring_current")
# A full swing passes below LOW and then above HIGH, in parts of vdd. The levels sit close to the
# rails because the ramp node peaks near 90 % of vdd, and a level there would count it on one run
# and not on the next.
LOW, HIGH = 0.05, 0.95
MOVING = 0.1            # of vdd, a net that moves further without a full swing is listed apart
NEAR = 0.02             # V, a net this close to counting or not is listed
CLOCK = "ckb"
PULLDOWN = r"pd\w*"     # whole net name, so pd, pd1, pd2 or pd_phi1, and never xpath_xres_pd

# Wiring targets: name, unit, limit
TARGETS = (
    ("ckb", "fF", 15.0),
    ("pull-down gate nodes", "fF", 10.0),
    ("other switched nets", "uA", 25.0),
    ("all switched nets", "uA", 60.0),
)


class ReportError(Exception):
    pass


# EXTRACTED NETLIST
def logical_lines(text):
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not joined:
                raise ReportError("line %d: a continuation line with nothing before it" % number)
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
        else:
            joined.append((number, line))
    return joined


def _number(text, unit, number, line):
    try:
        return float(parse_si(text, unit))
    except DescriptionError:
        raise ReportError("line %d: cannot read the value %r in: %s" % (number, text, line)) from None


def element_nodes(words, number, line):
    """Nodes of one element line of a flat extraction. Any other kind of line fails."""
    kind = words[0][0].lower()
    if kind in "xm":
        plain = [word for word in words if "=" not in word]
        parameters = words[len(plain):]
        if len(plain) < 4 or words[:len(plain)] != plain:
            raise ReportError("line %d: cannot read the device line: %s" % (number, line))
        if not all(re.fullmatch(r"[A-Za-z_]\w*=\S+", word) for word in parameters):
            raise ReportError("line %d: cannot read the parameters of: %s" % (number, line))
        return plain[1:-1]
    if kind in "cr":
        if len(words) != 4:
            raise ReportError("line %d: a capacitor or resistor needs two nodes and a value: %s" % (number, line))
        _number(words[3], "F" if kind == "c" else "ohm", number, line)
        return words[1:3]
    raise ReportError("line %d: cannot read: %s" % (number, line))


def block_nets(text, name=BLOCK):
    """Ports and nets of the flat subcircuit name, which must be the only one in text."""
    ports, nets, inside = None, set(), False
    for number, line in logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if ports is not None:
                raise ReportError("line %d: a second subcircuit, the extraction must be flat" % number)
            if len(words) < 3 or words[1] != name:
                raise ReportError("line %d: subcircuit %r, expected %s with its ports" % (number, line, name))
            ports, inside = words[2:], True
        elif keyword == ".ends":
            if not inside:
                raise ReportError("line %d: .ends outside a subcircuit" % number)
            inside = False
        elif not inside:
            raise ReportError("line %d: %r is outside the subcircuit" % (number, line))
        else:
            nets.update(node for node in element_nodes(words, number, line) if node != "0")
    if ports is None:
        raise ReportError("no subcircuit %s" % name)
    if inside:
        raise ReportError("subcircuit %s has no .ends" % name)
    return ports, sorted(nets | set(ports))


# BENCH
def bench_nodes(bench, ports):
    """The bench's node on each port of the block, and the nodes that the bench's sources drive."""
    lines = re.findall(r"^XDUT\s.*$", bench, re.M)
    if len(lines) != 1:
        raise ReportError("%s has %d XDUT lines, expected one" % (BENCH, len(lines)))
    words = lines[0].split()
    if words[-1] != BLOCK or len(words) - 2 != len(ports):
        raise ReportError("%s places %r, which does not match the %d ports of the extracted %s"
                          % (BENCH, lines[0], len(ports), BLOCK))
    nodes = dict(zip(ports, words[1:-1]))
    driven = {found.lower() for found in re.findall(r"^V\S*\s+(\S+)\s+0\s", bench, re.M | re.I)}
    return nodes, {port for port, node in nodes.items() if node.lower() in driven}


def probes(nets, nodes):
    """The vector of each net, a bench node for a port and a node inside XDUT otherwise."""
    return {net: ("v(%s)" % nodes[net] if net in nodes else "v(xdut.%s)" % net).lower() for net in nets}


def deck(corner, code, bench, netlist_file, vectors):
    body = bench_body(bench, code)
    written = "wrdata nets.txt %s i(vdd)" % " ".join(vectors)
    body, count = re.subn(r"^wrdata phases\.txt .*$", written, body, flags=re.M)
    if count != 1:
        raise ReportError("%s has %d 'wrdata phases.txt' lines, expected one" % (BENCH, count))
    lines = ["* clkgen switched nets, extracted, %s at %g V, code %d" % (corner, SUPPLY, code),
             corner_header(corner).rstrip("\n"), ".include %s" % netlist_file]
    return "\n".join(lines + [body, ".end", ""])


# MEASURE
def full_rises(time, values, low, high):
    """Times at which values pass above high, each after values were last below low."""
    time = numpy.asarray(time, dtype=float)
    values = numpy.asarray(values, dtype=float)
    level = numpy.where(values < low, -1, numpy.where(values > high, 1, 0))
    marked = numpy.flatnonzero(level)
    states = level[marked]
    after = marked[1:][(states[:-1] == -1) & (states[1:] == 1)]

    # The sample before each rise is at or below high, so the crossing lies between the two
    before = after - 1
    fraction = (high - values[before]) / (values[after] - values[before])
    return time[before] + fraction * (time[after] - time[before])


def toggles(data, vectors, vdd, window):
    """Full rises a second of each net in the window, and the range that the net covers there."""
    time = data["time"]
    start, stop = window
    inside = (time >= start) & (time <= stop)
    rates, ranges = {}, {}
    for net, vector in vectors.items():
        values = trace(data, vector)
        rises = full_rises(time, values, LOW * vdd, HIGH * vdd)
        rates[net] = int(((rises >= start) & (rises < stop)).sum()) / (stop - start)
        ranges[net] = (float(values[inside].min()), float(values[inside].max()))
    return rates, ranges


def share_ua(capacitance, vdd, rate):
    return capacitance * vdd * rate * 1e6


def target_nets(nets, pattern=PULLDOWN):
    """The clock net and the pull-down gate nodes, each of which must be in nets."""
    if CLOCK not in nets:
        raise ReportError("no net %s in the extraction" % CLOCK)
    pulldown = sorted(net for net in nets if re.fullmatch(pattern, net))
    if not pulldown:
        raise ReportError("no net of the extraction matches the pull-down pattern %s" % pattern)
    return pulldown


def judge(capacitance, currents, pattern=PULLDOWN):
    """Figure, limit and unit of each target, and the pull-down gate nodes. capacitance holds every
    net of the extraction in F, currents the switched nets that vdd charges, in uA."""
    pulldown = target_nets(capacitance, pattern)
    quiet = [net for net in [CLOCK] + pulldown if net not in currents]
    if quiet:
        raise ReportError("%s does not swing rail to rail in the run" % ", ".join(quiet))

    named = {CLOCK, *pulldown}
    figures = {
        "ckb": capacitance[CLOCK] * 1e15,
        "pull-down gate nodes": sum(capacitance[net] for net in pulldown) * 1e15,
        "other switched nets": sum(value for net, value in currents.items() if net not in named),
        "all switched nets": sum(currents.values()),
    }
    # A sum of fF read from the netlist can land a few ulp past a limit that it meets exactly
    met = {name: figures[name] <= limit + 1e-9 for name, _, limit in TARGETS}
    return [(name, figures[name], limit, unit, met[name]) for name, unit, limit in TARGETS], pulldown


# RUN
def simulate(folder, text, end):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "deck.sp"), "w") as handle:
        handle.write(text)
    if "phases_runs = 1" not in run(folder):
        raise ReportError("%s did not reach the end of its control block" % folder)
    data = read(os.path.join(folder, "nets.txt"))
    if data["time"][-1] < end * (1 - 1e-6):
        raise ReportError("%s stops at %.6g s, before the end of the run at %.6g s" % (folder, data["time"][-1], end))
    return data


def measure(job, folder, bench, netlist_file, vectors, nodes):
    corner, code = job
    place = os.path.join(folder, "%s_code%d" % (corner, code))
    data = simulate(place, deck(corner, code, bench, netlist_file, vectors.values()), stop_time(bench))
    time = data["time"]

    # Rates are only worth reading from a block whose phases alternate
    check_phases(time, trace(data, "v(%s)" % nodes["phi1"]), trace(data, "v(%s)" % nodes["phi2"]), SUPPLY / 2)
    return run_figures(data, vectors, (time[-1] - PHASES_IDD_WINDOW, time[-1]))


def run_figures(data, vectors, window):
    rates, ranges = toggles(data, vectors, SUPPLY, window)
    idd = mean_current(data["time"], trace(data, "i(vdd)"), *window) * 1e6
    return {"idd": idd, "rates": rates, "ranges": ranges}


def attempt(job, *arguments):
    try:
        return job, measure(job, *arguments), None
    except (ReportError, BudgetError, RunError, MeasureError, OSError, KeyError) as error:
        return job, None, str(error)


# REPORT
def net_table(runs, capacitance, inputs):
    names = ["%s code %d" % job for job in runs]
    lines = ["| net | wiring fF | %s |" % " | ".join("%s toggles/ns | uA" % name for name in names),
             "|---|---:|%s" % ("---:|---:|" * len(runs))]
    switched = {net for result in runs.values() for net, rate in result["rates"].items() if rate > 0}

    def largest(net):
        return max(share_ua(capacitance[net], SUPPLY, result["rates"][net]) for result in runs.values())

    for net in sorted(switched - inputs, key=lambda net: (-largest(net), net)) + sorted(switched & inputs):
        cells = []
        for result in runs.values():
            rate = result["rates"][net]
            current = "from the bench" if net in inputs else "%.1f" % share_ua(capacitance[net], SUPPLY, rate)
            cells += ["%.3f" % (rate * 1e-9), current]
        label = "%s (input)" % net if net in inputs else net
        lines.append("| %s | %.2f | %s |" % (label, capacitance[net] * 1e15, " | ".join(cells)))
    return lines


def target_table(verdicts):
    names = ["%s code %d" % job for job in verdicts]
    lines = ["| target | limit | %s |" % " | ".join("%s | margin" % name for name in names),
             "|---|---:|%s" % ("---:|---:|" * len(verdicts))]
    for index, (name, _, limit, unit, _) in enumerate(next(iter(verdicts.values()))):
        cells = []
        for rows in verdicts.values():
            figure, met = rows[index][1], rows[index][4]
            cells += ["%.2f" % figure, "%+.2f%s" % (limit - figure, "" if met else " over")]
        lines.append("| %s, %s | %g | %s |" % (name, unit, limit, " | ".join(cells)))
    return lines


def borderline(low, high, vdd):
    """True when a net's range passes one level and ends within NEAR of the other, either side."""
    bottom, top = LOW * vdd, HIGH * vdd
    return ((low < bottom + NEAR and abs(high - top) < NEAR)
            or (high > top - NEAR and abs(low - bottom) < NEAR))


def partial_lines(runs, capacitance):
    lines = []
    for (corner, code), result in runs.items():
        moving = [net for net, (low, high) in sorted(result["ranges"].items())
                  if result["rates"][net] == 0 and high - low > MOVING * SUPPLY]
        listed = ["%s %.2f to %.2f V (%.2f fF)" % ((net,) + result["ranges"][net] + (capacitance[net] * 1e15,))
                  for net in moving]
        lines.append("%s code %d, moving by more than %g V without a full swing, not counted, %.2f fF in all: %s"
                     % (corner, code, MOVING * SUPPLY, sum(capacitance[net] for net in moving) * 1e15,
                        ", ".join(listed) or "none"))
        near = ["%s %.3f to %.3f V" % ((net,) + result["ranges"][net]) for net in sorted(result["ranges"])
                if borderline(*result["ranges"][net], SUPPLY)]
        lines.append("%s code %d, within %g mV of counting or not: %s" % (corner, code, NEAR * 1e3, ", ".join(near) or "none"))
    return lines


def report(runs, capacitance, inputs, pattern=PULLDOWN):
    """Lines of the report on the figures of each run, keyed by corner and code."""
    verdicts = {}
    for job, result in runs.items():
        currents = {net: share_ua(capacitance[net], SUPPLY, rate) for net, rate in result["rates"].items()
                    if rate > 0 and net not in inputs}
        try:
            verdicts[job], pulldown = judge(capacitance, currents, pattern)
        except ReportError as error:
            raise ReportError("%s code %d: %s" % (job + (error,))) from None

    lines = ["full swing: below %.2f V, then above %.2f V (%g %% and %g %% of %g V)"
             % (LOW * SUPPLY, HIGH * SUPPLY, LOW * 100, HIGH * 100, SUPPLY),
             "pull-down gate nodes: whole net name matching %s (%s)" % (pattern, ", ".join(pulldown)),
             "ports that the bench's sources drive, left out of the sums: %s" % ", ".join(sorted(inputs))]
    lines += ["%s code %d: mean vdd current %.1f uA over the window" % (job + (result["idd"],))
              for job, result in runs.items()]
    lines += [""] + net_table(runs, capacitance, inputs) + [""] + target_table(verdicts) + [""]
    return lines + partial_lines(runs, capacitance)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 studies/current_budget.py wiring")
    parser.add_argument("extracted", nargs="?", default=EXTRACTED)
    parser.add_argument("--corners", default="tt")
    parser.add_argument("--codes", default="0,3")
    parser.add_argument("--pulldown", default=PULLDOWN, help="regular expression for the whole net name")
    parser.add_argument("--folder", default=FOLDER)
    options = parser.parse_args(argv)
    corners = options.corners.split(",")
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown:
        parser.error("unknown corner %s" % ", ".join(unknown))
    try:
        codes = [int(code) for code in options.codes.split(",")]
        re.compile(options.pulldown)
    except (ValueError, re.error) as error:
        parser.error(str(error))

    # The netlist is copied next to the runs, so a new extraction during the runs cannot mix in
    try:
        with open(options.extracted) as handle:
            text = handle.read()
        with open(BENCH) as handle:
            bench = handle.read()
        ports, nets = block_nets(text)
        capacitance = wiring(options.extracted, nets)
        nodes, inputs = bench_nodes(bench, ports)
        target_nets(nets, options.pulldown)
        os.makedirs(options.folder, exist_ok=True)
        netlist_file = os.path.join(options.folder, "clkgen.spice")
        shutil.copyfile(options.extracted, netlist_file)
    except (ReportError, WiringError, OSError, UnicodeError) as error:
        print("FAIL %s" % error)
        return 1
    print("extracted %s, sha256 %s, %d nets" % (options.extracted, hashlib.sha256(text.encode()).hexdigest()[:12],
                                                len(nets)))
    print("phases bench at %g V, rises counted over the last %g ns of each run" % (SUPPLY, PHASES_IDD_WINDOW * 1e9))

    vectors = probes(nets, nodes)
    jobs = [(corner, code) for corner in corners for code in codes]
    with ThreadPoolExecutor(min(2, int(os.environ.get("JOBS", "2")))) as pool:
        results = list(pool.map(lambda job: attempt(job, options.folder, bench, netlist_file, vectors, nodes), jobs))
    failures = ["%s code %d: %s" % (job + (error,)) for job, _, error in results if error]
    if failures:
        for line in failures:
            print("FAIL %s" % line)
        return 1
    runs = {job: result for job, result, _ in results}

    try:
        lines = report(runs, capacitance, inputs, options.pulldown)
    except ReportError as error:
        print("FAIL %s" % error)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
