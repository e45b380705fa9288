"""Run as: python3 studies/coupling.py [build/extracted/clkgen.spice] [--cell build/extracted/ramp_stage.spice]"""
import argparse
import hashlib
import math
import os
import sys

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "studies"))

from current_budget import SUPPLY, corner_header  # noqa: E402
from ngspice import RunError, run  # noqa: E402
from wiring_current import ReportError, block_nets, logical_lines  # noqa: E402

from prairie import cells  # noqa: E402
from prairie.units import parse_si  # noqa: E402

EXTRACTED = os.path.join(ROOT, "build", "extracted", "clkgen.spice")
CELL_EXTRACTED = os.path.join(ROOT, "build", "extracted", "ramp_stage.spice")
FOLDER = os.path.join(ROOT, "build", "studies", "coupling")
BLOCK = "clkgen"
PATH = ("PATH", "ST")           # instances from the block down to the ramp stage
VICTIMS = ("s", "dlb")          # nets of the ramp stage
SUPPLIES = ("vdd", "vss")
# every net that moves on each cycle of clk in the wiring report's phases runs
CLOCK_NETS = ("clk", "ckb", "ck", "pd", "xsync_ckf", "xpath_dlb", "xpath_xres_pm")
INPUTS = ("clk", "rst", "sel0", "sel1", "vdd", "vss")
CODES = (0, 1, 2, 3)
LEVELS = (0.0, 0.4)             # V on s, the start of the ramp and just under the detector's threshold
# Below 1 GHz the gate of the source follows s through its mirror, which adds about 160 fF at 1 MHz
# that the edge of a clock net does not see, so the node is measured at 1 and 10 GHz only.
FREQUENCIES = (1e9, 1e10)


class CouplingError(Exception):
    pass


# EXTRACTED NETLISTS
def read_extraction(path, name):
    """Ports, nets and the wiring capacitance between each pair of nets, in F, of the flat
    subcircuit name in path."""
    try:
        with open(path) as handle:
            text = handle.read()
    except (OSError, UnicodeError) as error:
        raise CouplingError("cannot read %s: %s" % (path, error)) from None
    try:
        ports, nets = block_nets(text, name)
    except ReportError as error:
        raise CouplingError("%s: %s" % (path, error)) from None

    # block_nets has read every value already
    pairs = {}
    for number, line in logical_lines(text):
        words = line.split()
        if not words or not words[0].lower().startswith("cw"):
            continue
        value = float(parse_si(words[3], "F"))
        if value < 0:
            raise CouplingError("%s: line %d: a wiring capacitor below zero: %s" % (path, number, line))
        pair = tuple(sorted(words[1:3]))
        pairs[pair] = pairs.get(pair, 0.0) + value
    if not pairs:
        raise CouplingError("%s holds no wiring capacitor" % path)
    return ports, nets, pairs, text


def coupling_of(pairs, victim):
    """Wiring capacitance from victim to every other net."""
    found = {}
    for (first, second), value in pairs.items():
        if victim in (first, second):
            other = second if first == victim else first
            found[other] = found.get(other, 0.0) + value
    return found


# NAMES
def flat_names(block, path):
    """The placed subcell at path in block, and a function from its nets to the block's. Magic
    names a flattened net after the SPICE names of its instances (XPATH, XST), lowercased."""
    cell, outer, prefix = block, (lambda net: net), ""
    for name in path:
        found = [instance for instance in cell.instances if instance.name == name]
        if len(found) != 1:
            raise CouplingError("%s has no instance %s" % (cell.name, name))
        instance = found[0]
        prefix += "x%s_" % name.lower()
        ports = {pin.name: outer(net) for pin, net in zip(instance.cell.pins, instance.nets)}
        outer = (lambda ports, prefix: lambda net: ports.get(net, prefix + net))(ports, prefix)
        cell = instance.cell
    return cell, outer


def mapped(coupling, to_block, nets):
    """A coupling of the cell alone in the block's names, each of which must be a net of the block."""
    found = {}
    for net, value in coupling.items():
        name = to_block(net)
        if name not in nets:
            raise CouplingError("net %s of the cell is %s in the block, which has no such net" % (net, name))
        found[name] = found.get(name, 0.0) + value
    return found


# FIGURES
def compare(block, cell, victim, clock=CLOCK_NETS):
    """Rows of aggressor, block, cell alone and added in F, and the sums over the clock nets, the
    aggressors and every net, each as (block, cell, added)."""
    aggressors = (set(block) | set(cell)) - set(SUPPLIES) - {victim}
    rows = [(net, block.get(net, 0.0), cell.get(net, 0.0)) for net in aggressors]
    rows = [(net, inside, alone, inside - alone) for net, inside, alone in rows]
    rows.sort(key=lambda row: (-row[1], -row[2], row[0]))

    # in sorted order, so a sum that lies on a rounding edge prints the same on every run
    def total(names):
        inside = sum(block.get(net, 0.0) for net in sorted(names))
        alone = sum(cell.get(net, 0.0) for net in sorted(names))
        return inside, alone, inside - alone

    sums = {"clock": total([net for net in clock if net != victim]),
            "aggressors": total(aggressors),
            "every net": total((set(block) | set(cell)) - {victim})}
    return rows, sums


def step(added, capacitance, vdd=SUPPLY):
    return vdd * added / capacitance


# CAPACITANCE OF THE RAMP NODE
def probe_netlist(text, name, victim):
    """The extraction with victim added as the last port of subcircuit name."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt %s " % name.lower())]
    if len(starts) != 1:
        raise CouplingError("%d '.subckt %s' lines, expected one" % (len(starts), name))
    end = starts[0] + 1
    while end < len(lines) and lines[end].startswith("+"):
        end += 1
    return "\n".join(lines[:end] + ["+ %s" % victim] + lines[end:]) + "\n"


def capacitance_deck(netlist_file, ports, name=BLOCK):
    missing = [port for port in INPUTS if port not in ports]
    if missing:
        raise CouplingError("the block has no port %s" % ", ".join(missing))

    # clk high holds ckb low, so the clamp is off as it is during the ramp
    lines = ["* clkgen ramp node capacitance, extracted, tt at %g V" % SUPPLY, corner_header("tt").rstrip("\n"),
             ".include %s" % netlist_file, "",
             "VDD vdd 0 {vdd}", "VSS vss 0 0", "VCLK clk 0 {vdd}", "VRST rst 0 0", "VSEL0 sel0 0 0", "VSEL1 sel1 0 0",
             "VS s 0 dc 0 ac 1", "XDUT %s s %s" % (" ".join(ports), name), "", ".control", "set wr_singlescale"]
    for code in CODES:
        for index, level in enumerate(LEVELS):
            lines += ["alter vsel0 dc=%g" % (SUPPLY * (code % 2)), "alter vsel1 dc=%g" % (SUPPLY * (code // 2)),
                      "alter vs dc=%g" % level,
                      "ac dec 1 %g %g" % (FREQUENCIES[0], FREQUENCIES[-1]),
                      "wrdata %s i(vs)" % result_file(code, index)]
    lines += ['echo "coupling_runs = 1"', ".endc", ".end", ""]
    return "\n".join(lines)


def result_file(code, index):
    return "node_code%d_level%d.txt" % (code, index)


def read_capacitance(path):
    """F at each frequency from a wrdata file of i(vs) under a 1 V AC source."""
    try:
        rows = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise CouplingError("cannot read %s: %s" % (path, error)) from None
    if rows.shape != (len(FREQUENCIES), 3):
        raise CouplingError("%s holds %s values, expected %d rows of frequency, real and imaginary current"
                            % (path, "x".join(map(str, rows.shape)), len(FREQUENCIES)))
    if not numpy.allclose(rows[:, 0], FREQUENCIES, rtol=1e-6):
        raise CouplingError("%s is at %s Hz, expected %s" % (path, rows[:, 0].tolist(), list(FREQUENCIES)))
    farads = -rows[:, 2] / (2 * math.pi * rows[:, 0])
    if not numpy.all(numpy.isfinite(farads)) or numpy.any(farads <= 0):
        raise CouplingError("%s gives a capacitance that is not above zero: %s" % (path, farads.tolist()))
    return farads.tolist()


def measure(folder, text, ports, victim, name=BLOCK):
    """F of victim at every code, level and frequency, keyed by code and level."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "%s.spice" % name), "w") as handle:
        handle.write(probe_netlist(text, name, victim))
    with open(os.path.join(folder, "deck.sp"), "w") as handle:
        handle.write(capacitance_deck("%s.spice" % name, ports, name))
    for code in CODES:
        for index in range(len(LEVELS)):
            path = os.path.join(folder, result_file(code, index))
            if os.path.exists(path):
                os.remove(path)
    if "coupling_runs = 1" not in run(folder):
        raise CouplingError("%s did not reach the end of its control block" % folder)
    return {(code, level): read_capacitance(os.path.join(folder, result_file(code, index)))
            for code in CODES for index, level in enumerate(LEVELS)}


# REPORT
def femto(value):
    return "%.3f" % (value * 1e15)


def coupling_lines(victim, name, cell, rows, sums):
    lines = ["%s (%s in %s)" % (victim, name, BLOCK), "",
             "| aggressor | %s fF | %s fF | added fF |" % (BLOCK, cell), "|---|---:|---:|---:|"]
    for net, inside, alone, added in rows:
        label = "%s (clock)" % net if net in CLOCK_NETS else net
        lines.append("| %s | %s | %s | %+.3f |" % (label, femto(inside), femto(alone), added * 1e15))
    labels = {"clock": "clock nets together", "aggressors": "every aggressor together",
              "every net": "every net, vdd and vss included"}
    for key, label in labels.items():
        inside, alone, added = sums[key]
        lines.append("| %s | %s | %s | %+.3f |" % (label, femto(inside), femto(alone), added * 1e15))
    return lines + [""]


def step_lines(capacitance, sums):
    added, whole = sums["clock"][2], sums["clock"][0]
    lines = ["ramp node in %s, tt, clk high, AC at %s GHz with s held at %s V"
             % (BLOCK, " and ".join("%g" % (frequency * 1e-9) for frequency in FREQUENCIES),
                " and ".join("%g" % level for level in LEVELS)), "",
             "| code | least C of s (fF) | at | step from the added clock coupling (mV) | step from all clock coupling (mV) |",
             "|---|---:|---|---:|---:|"]
    worst = None
    for code in CODES:
        least, level, frequency = min((value, level, FREQUENCIES[index])
                                      for (number, level), values in capacitance.items() if number == code
                                      for index, value in enumerate(values))
        lines.append("| %d | %.2f | %g V, %g GHz | %+.2f | %+.2f |"
                     % (code, least * 1e15, level, frequency * 1e-9, step(added, least) * 1e3, step(whole, least) * 1e3))
        if worst is None or least < worst[1]:
            worst = (code, least)
    code, least = worst
    lines += ["", "worst case: code %d, dV = %g V x %.3f fF / %.2f fF = %+.2f mV"
              % (code, SUPPLY, added * 1e15, least * 1e15, step(added, least) * 1e3)]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 studies/coupling.py")
    parser.add_argument("extracted", nargs="?", default=EXTRACTED)
    parser.add_argument("--cell", default=CELL_EXTRACTED)
    parser.add_argument("--folder", default=FOLDER)
    options = parser.parse_args(argv)

    try:
        cell, to_block = flat_names(cells.by_name(BLOCK), PATH)
        ports, nets, block_pairs, text = read_extraction(options.extracted, BLOCK)
        cell_ports, cell_nets, cell_pairs, cell_text = read_extraction(options.cell, cell.name)
        pins = [pin.name for pin in cell.pins]
        if cell_ports != pins:
            raise CouplingError("%s has ports %s, the description of %s %s"
                                % (options.cell, " ".join(cell_ports), cell.name, " ".join(pins)))
        for victim in VICTIMS:
            if victim not in cell_nets:
                raise CouplingError("%s has no net %s" % (options.cell, victim))
            if to_block(victim) not in nets:
                raise CouplingError("%s has no net %s" % (options.extracted, to_block(victim)))
        absent = [net for net in CLOCK_NETS if net not in nets]
        if absent:
            raise CouplingError("%s has no clock net %s" % (options.extracted, ", ".join(absent)))

        tables, ramp_sums = [], None
        for victim in VICTIMS:
            name = to_block(victim)
            alone = mapped(coupling_of(cell_pairs, victim), to_block, nets)
            rows, sums = compare(coupling_of(block_pairs, name), alone, name)
            tables += coupling_lines(victim, name, cell.name, rows, sums)
            if victim == VICTIMS[0]:
                ramp_sums = sums
        capacitance = measure(options.folder, text, ports, to_block(VICTIMS[0]))
    except (CouplingError, RunError, OSError) as error:
        print("FAIL %s" % error)
        return 1

    for path, content in ((options.extracted, text), (options.cell, cell_text)):
        print("%s, sha256 %s" % (path, hashlib.sha256(content.encode()).hexdigest()[:12]))
    print("clock nets: %s" % ", ".join(CLOCK_NETS))
    print("")
    print("\n".join(tables + step_lines(capacitance, ramp_sums)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
