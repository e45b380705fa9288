"""Run as: python3 studies/current_budget.py [--corners tt,ss,ff] [--codes 0,3]
or, for each switched net's wiring on an extraction, python3 studies/current_budget.py wiring --help"""
import argparse
import hashlib
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "studies"))

from flipflop import BENCH, SCALES, bench_body, stop_time  # noqa: E402
from ngspice import CORNERS, RunError, header, run  # noqa: E402

from prairie.measure import (PHASES_IDD_WINDOW, MeasureError, check_phases, crossings,  # noqa: E402
                             mean_current, phases_figures, read, trace)

NETLIST = os.path.join(ROOT, "build", "prairie.spice")
SUPPLY = 1.2
TOLERANCE = 0.01
BLOCK = "clkgen"
SUFFIX = "_budget"
KINDS = ("split", "whole")
DUT = "XDUT clk rst sel0 sel1 phi1 phi2 clk2 clk2_b vdd vss clkgen"

# PARTS
# Each named instance or device takes its own supply net, vdd_PART. A nested table splits the
# instance's cell one level down, and its "*" part takes the cell's own vdd, so every line left
# unnamed in that cell. A cell without "*" must name every line that draws from vdd.
TREE = {
    "XIN": {"XMP2": "buffer_ck", "*": "buffer_ckb"},
    "XSYNC": "retiming",
    "XPATH": {"XDEC": "decoder", "XRES": "restore", "XBIAS": "bias",
              "XST": {"XMPREF": "ramp_source", "XMPSRC": "ramp_source", "XMPB1": "banks", "XMPB2": "banks",
                      "XMPB3": "banks", "*": "detector"}},
    "XFF": {"XMPO1": "outputs", "XMPO2": "outputs", "XMPO2a": "clk2_stage", "XMPO2b": "clk2_stage",
            "XMPO2N": "clk2_stage", "XMPS1a": "slave", "XMPS1b": "slave", "XMPS2a": "slave",
            "XMPS2b": "slave", "XMPE1a": "enables", "XMPE1b": "enables", "XMPE1c": "enables",
            "XMPE2a": "enables", "XMPE2b": "enables", "XMPE2c": "enables", "*": "master"},
}

# The plan's lines, its figure in uA and the parts that make each one
LINES = (
    ("output stages", 150, ("outputs",)),
    ("pull-down gates, restoring gates", 45, ("restore",)),
    ("clk2, clk2_b", 12, ("clk2_stage",)),
    ("delay chain, selector", 60, ("decoder", "banks", "detector")),
    ("clock buffer, flip-flop core", 50, ("buffer_ckb", "buffer_ck", "retiming", "master", "enables", "slave")),
    ("bias, starved stage", 30, ("bias", "ramp_source")),
)
LOAD_PARTS = {"phi1": "outputs", "phi2": "outputs", "clk2": "clk2_stage", "clk2_b": "clk2_stage"}


class BudgetError(Exception):
    pass


# NETLIST
def subcircuits(text):
    """Lines of each subcircuit of a netlist, from .subckt to .ends, by name."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise BudgetError("the netlist starts with a continuation line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    found, current = {}, None
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if current is not None:
                raise BudgetError("subcircuit %s opens inside %s" % (words[1], current))
            if len(words) < 2 or words[1] in found:
                raise BudgetError("subcircuit line %r has no name or repeats one" % line)
            current = words[1]
            found[current] = [line]
        elif keyword == ".ends":
            if current is None:
                raise BudgetError(".ends outside a subcircuit")
            found[current].append(line)
            current = None
        elif current is not None:
            found[current].append(line)
    if current is not None:
        raise BudgetError("subcircuit %s has no .ends" % current)
    return found


def instance(line):
    """Name, nodes, cell and parameters of an X line."""
    words = line.split()
    plain = [word for word in words if "=" not in word]
    if len(plain) < 3 or words[:len(plain)] != plain:
        raise BudgetError("cannot read the instance line %r" % line)
    return words[0], plain[1:-1], plain[-1], words[len(plain):]


def split(library, cell, tree):
    """A copy of cell, named cell_budget, whose parts draw from their own supply ports.

    Returns the copies that it takes (this cell and any split below it) by name, and the ports
    that the copy adds after the cell's own, in order.
    """
    if cell not in library:
        raise BudgetError("no subcircuit %s in the netlist" % cell)
    lines = library[cell]
    ports = lines[0].split()[2:]
    if "vdd" not in ports:
        raise BudgetError("subcircuit %s has no vdd port" % cell)
    rest = tree.get("*")
    named = {name for name in tree if name != "*"}
    taken = set(re.findall(r"\S+", "\n".join(lines)))

    copies, added, body, seen = {}, [], [], set()
    def add(net):
        if net in taken:
            raise BudgetError("net %s is already used in %s" % (net, cell))
        if net not in added:
            added.append(net)

    for line in lines[1:-1]:
        words = line.split()
        if not words or words[0].startswith("*") or "vdd" not in words[1:]:
            if words and words[0] in named:
                raise BudgetError("%s in %s is named in the budget but does not draw from vdd" % (words[0], cell))
            body.append(line)
            continue
        if words[0][0] not in "xX":
            raise BudgetError("cannot move %s in %s to its own supply, only X lines" % (words[0], cell))
        name, nodes, target, parameters = instance(line)
        if name not in named:
            if rest is None:
                raise BudgetError("%s in %s draws from vdd and belongs to no part" % (name, cell))
            body.append(line)
            continue
        part = tree[name]
        seen.add(name)

        if isinstance(part, dict):
            inner, more = split(library, target, part)
            copies.update(inner)
            supply = "vdd_" + part["*"] if "*" in part else "vdd"
            target += SUFFIX
        else:
            supply, more = "vdd_" + part, []
        for net in ([supply] if supply != "vdd" else []) + more:
            add(net)
        nodes = [supply if node == "vdd" else node for node in nodes] + more
        body.append(" ".join([name] + nodes + [target] + parameters))

    missing = sorted(named - seen)
    if missing:
        raise BudgetError("no instance %s in %s" % (", ".join(missing), cell))
    name = cell + SUFFIX
    copies[name] = "\n".join([" ".join([".subckt", name] + ports + added)] + body + [".ends " + name])
    return copies, added


def parts(tree=TREE):
    found = []
    for value in tree.values():
        for part in (parts(value) if isinstance(value, dict) else [value]):
            if part not in found:
                found.append(part)
    return found


# DECK
def corner_header(corner):
    text, count = re.subn(r"^\.param vdd=\S+$", ".param vdd=%g" % SUPPLY, header(corner), flags=re.M)
    if count != 1:
        raise BudgetError("the corner header sets vdd %d times, expected once" % count)
    return text


def once(pattern, text, what):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise BudgetError("%s has %d %s, expected one" % (BENCH, len(found), what))
    return found[0]


def split_body(body, supplies):
    """The bench body with the block swapped for its split copy and a source on each new supply."""
    once(r"^%s$" % re.escape(DUT), body, "'%s' lines" % DUT)
    source = once(r"^VDD vdd 0 \{vdd\}$", body, "'VDD vdd 0 {vdd}' lines")
    written = once(r"^wrdata phases\.txt .*\bi\(vdd\)$", body, "wrdata lines ending in i(vdd)")

    block = DUT.rsplit(" ", 1)[0] + " " + " ".join(supplies) + " " + BLOCK + SUFFIX
    # Every new net starts with vdd, so a source named after its net is a V line whose current
    # vector is i(net), as i(vdd) is for the bench's own source.
    sources = [source] + ["%s %s 0 {vdd}" % (net.upper(), net) for net in supplies]
    currents = written + " " + " ".join("i(%s)" % net for net in supplies)
    body = body.replace(DUT, block).replace(source, "\n".join(sources)).replace(written, currents)
    return body


def deck(corner, code, bench, netlist_file, copies=None, supplies=()):
    kind = "split by part" if copies else "whole"
    lines = ["* clkgen current budget, %s at %g V, code %d, %s" % (corner, SUPPLY, code, kind),
             corner_header(corner).rstrip("\n"), ".include %s" % netlist_file]
    body = bench_body(bench, code)
    if copies:
        lines += list(copies.values())
        body = split_body(body, supplies)
    return "\n".join(lines + [body, ".end", ""])


def loads(bench):
    """Capacitance on each node that the bench loads, in F."""
    found = {}
    for node, value, unit in re.findall(r"^C\S*\s+(\S+)\s+0\s+([0-9.]+)([fpnum]?)\s*$", bench, re.M | re.I):
        found[node] = float(value) * SCALES[unit.lower()]
    missing = sorted(set(LOAD_PARTS) - set(found))
    if missing:
        raise BudgetError("%s loads no %s" % (BENCH, ", ".join(missing)))
    return found


# MEASURE
def waveform(folder, end):
    """Waveform of a finished run, which must reach the end of the transient."""
    data = read(os.path.join(folder, "phases.txt"))
    if data["time"][-1] < end * (1 - 1e-6):
        raise BudgetError("%s stops at %.6g s, before the end of the run at %.6g s" % (folder, data["time"][-1], end))
    return data


def window(data):
    return data["time"][-1] - PHASES_IDD_WINDOW, data["time"][-1]


def supply_currents(data, supplies):
    """Mean current of each supply over the window of the phases figures, in uA."""
    start, stop = window(data)
    return {net: mean_current(data["time"], trace(data, "i(%s)" % net), start, stop) * 1e6 for net in supplies}


def load_currents(data, capacitance, vdd=SUPPLY):
    """C V f of each loaded node in uA, f counted from its rises in the window."""
    start, stop = window(data)
    found = {}
    for node, value in capacitance.items():
        rises = crossings(data["time"], trace(data, "v(%s)" % node), vdd / 2, "rise")
        count = int(((rises >= start) & (rises < stop)).sum())
        found[node] = value * vdd * count / (stop - start) * 1e6
    return found


def check_sum(total, whole, tolerance=TOLERANCE):
    """Relative error of the parts' sum against the whole block, which must be within tolerance."""
    if not whole > 0:
        raise BudgetError("the whole block draws %r uA" % (whole,))
    error = (total - whole) / whole
    if not abs(error) <= tolerance:
        raise BudgetError("the parts sum to %.2f uA against %.2f uA for the whole block, %+.2f %%, over %g %%"
                          % (total, whole, error * 100, tolerance * 100))
    return error


# RUN
def simulate(folder, text, end):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "deck.sp"), "w") as handle:
        handle.write(text)
    if "phases_runs = 1" not in run(folder):
        raise BudgetError("%s did not reach the end of its control block" % folder)
    return waveform(folder, end)


def measure(job, folder, bench, netlist_file, copies, supplies):
    corner, code, kind = job
    place = os.path.join(folder, "%s_code%d_%s" % (corner, code, kind))
    end = stop_time(bench)
    if kind == "whole":
        data = simulate(place, deck(corner, code, bench, netlist_file), end)
        figures = dict(line.replace(" ", "").split("=") for line in phases_figures(data, SUPPLY))
        return {"whole": float(figures["idd_ua"]), "loads": load_currents(data, loads(bench))}

    data = simulate(place, deck(corner, code, bench, netlist_file, copies, supplies), end)
    check_phases(data["time"], trace(data, "v(phi1)"), trace(data, "v(phi2)"), SUPPLY / 2)
    currents = supply_currents(data, ("vdd",) + tuple(supplies))
    return {"parts": {net[len("vdd_"):]: value for net, value in currents.items() if net != "vdd"},
            "other": currents["vdd"]}


def attempt(job, *arguments):
    try:
        return job, measure(job, *arguments), None
    except (BudgetError, RunError, MeasureError, OSError, KeyError, ValueError) as error:
        return job, None, str(error)


# REPORT
def budget(parts_ua, other, whole):
    lines = [(name, sum(parts_ua[part] for part in members)) for name, _, members in LINES]
    total = sum(parts_ua.values()) + other
    return lines, total, check_sum(total, whole)


def row(corner, code, lines, total, whole, error, loads_ua):
    phases = loads_ua["phi1"] + loads_ua["phi2"]
    clocks = loads_ua["clk2"] + loads_ua["clk2_b"]
    cells = ["%s code %d" % (corner, code)] + ["%s %.1f" % (name, value) for name, value in lines]
    cells += ["total %.1f" % total, "whole %.1f (%+.2f %%)" % (whole, error * 100),
              "phi loads CVf %.1f" % phases, "clk2 loads CVf %.1f" % clocks]
    return " | ".join(cells)


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else list(argv)
    if arguments[:1] == ["wiring"]:
        # Imported here because the wiring report imports this module
        import wiring_current
        return wiring_current.main(arguments[1:])

    parser = argparse.ArgumentParser(prog="python3 studies/current_budget.py")
    parser.add_argument("--corners", default="tt,ss,ff")
    parser.add_argument("--codes", default="0,3")
    parser.add_argument("--netlist", default=NETLIST)
    parser.add_argument("--folder", default=os.path.join(ROOT, "build", "studies", "current_budget"))
    options = parser.parse_args(arguments)
    corners = options.corners.split(",")
    codes = [int(code) for code in options.codes.split(",")]
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown:
        parser.error("unknown corner %s" % ", ".join(unknown))

    # The netlist is read once and copied next to the runs, so a rebuild during the study
    # cannot mix two versions of the block.
    try:
        with open(options.netlist) as handle:
            netlist = handle.read()
        with open(BENCH) as handle:
            bench = handle.read()
        copies, supplies = split(subcircuits(netlist), BLOCK, TREE)
    except (BudgetError, OSError) as error:
        print("FAIL %s" % error)
        return 1
    os.makedirs(options.folder, exist_ok=True)
    netlist_file = os.path.join(options.folder, "prairie.spice")
    with open(netlist_file, "w") as handle:
        handle.write(netlist)
    print("netlist %s sha256 %s" % (options.netlist, hashlib.sha256(netlist.encode()).hexdigest()[:12]))

    jobs = [(corner, code, kind) for corner in corners for code in codes for kind in KINDS]
    with ThreadPoolExecutor(int(os.environ.get("JOBS", "3"))) as pool:
        results = {job: (value, error) for job, value, error in
                   pool.map(lambda job: attempt(job, options.folder, bench, netlist_file, copies, supplies), jobs)}

    failed = False
    details = []
    print(" | ".join(["plan"] + ["%s %d" % (name, figure) for name, figure, _ in LINES] + ["total about 350 of 400"]))
    for corner in corners:
        for code in codes:
            errors = [results[(corner, code, kind)][1] for kind in KINDS if results[(corner, code, kind)][1]]
            if errors:
                print("%s code %d | FAIL %s" % (corner, code, "; ".join(errors)))
                failed = True
                continue
            split_run, whole_run = results[(corner, code, "split")][0], results[(corner, code, "whole")][0]
            try:
                lines, total, error = budget(split_run["parts"], split_run["other"], whole_run["whole"])
            except BudgetError as problem:
                print("%s code %d | FAIL %s" % (corner, code, problem))
                failed = True
                continue
            print(row(corner, code, lines, total, whole_run["whole"], error, whole_run["loads"]))
            details.append("%s code %d | %s | rest on vdd %.3f" % (corner, code, " | ".join(
                "%s %.1f" % (part, split_run["parts"][part]) for part in parts()), split_run["other"]))
    for line in details:
        print(line)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
