"""Run as: python3 studies/ir_drop.py [--limit MV] [--positions RES.EXT]  (after signoff extract signoff/ir.toml clkgen --to build/extracted_rc)

The largest drop from each supply pin of clkgen to any piece of its supply net, on the phases
bench run on an extraction with wire resistance.
"""
import argparse
import hashlib
import os
import re
import shutil
import subprocess
import sys
from collections import defaultdict

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "studies"))

from flipflop import BENCH, bench_body, stop_time  # noqa: E402
from ngspice import CORNERS, RunError, header, run  # noqa: E402
from step_check import changed  # noqa: E402

from prairie.errors import DescriptionError  # noqa: E402
from prairie.measure import MeasureError, read, trace  # noqa: E402
from prairie.units import parse_si  # noqa: E402

NETLIST = os.path.join(ROOT, "build", "extracted_rc", "clkgen.spice")
LAYOUT = os.path.join(ROOT, "build", "gds", "clkgen.gds")
FOLDER = os.path.join(ROOT, "build", "studies", "ir_drop")
BLOCK = "clkgen"
DUT = "XDUT clk rst sel0 sel1 phi1 phi2 clk2 clk2_b vdd vss clkgen"
WAVES = "ir.txt"
SUPPLY = 1.2
SENSE = {"vdd": 1, "vss": -1}       # sign that makes a drop narrow the devices' supply
GROUND = "0"
SHOWN = 5                           # worst nodes listed for each supply


class DropError(Exception):
    pass


# NETLIST
def read_block(path, block=BLOCK):
    """Ports and element lines (as words) of one subcircuit of a netlist."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise DropError("cannot read %s: %s" % (path, error.strerror or error)) from None
    except UnicodeError as error:
        raise DropError("cannot read %s: %s" % (path, error)) from None

    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise DropError("%s starts with a continuation line" % path)
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    ports, body, inside = None, [], False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == block:
            if ports is not None:
                raise DropError("%s holds subcircuit %s twice" % (path, block))
            ports, inside = words[2:], True
        elif keyword.startswith(".ends"):
            inside = False
        elif inside:
            body.append(words)
    if ports is None:
        raise DropError("%s has no subcircuit %s" % (path, block))
    if inside:
        raise DropError("subcircuit %s in %s has no .ends" % (block, path))
    return ports, body


def ohms(words):
    if len(words) < 4:
        raise DropError("a resistor needs two nodes and a value: %s" % " ".join(words))
    try:
        value = float(parse_si(words[3], "ohm"))
    except DescriptionError:
        raise DropError("unreadable resistance %r in: %s" % (words[3], " ".join(words))) from None
    if not value > 0:
        raise DropError("resistance %r is not positive in: %s" % (words[3], " ".join(words)))
    return value


def supply_net(ports, body, pin):
    """Nodes of the pin's wiring other than the pin, and the devices on each, from an extraction
    with wire resistance. Every node named after the pin must hang on it through resistors, and
    nothing else may."""
    if pin not in ports:
        raise DropError("the block has no port %s" % pin)

    # Magic ties a floating net to ground through 1e15 ohm, so resistors to ground join nothing
    joined = defaultdict(set)
    for words in body:
        if words[0][0] not in "rR":
            continue
        ohms(words)
        first, second = words[1:3]
        if GROUND in (first, second):
            continue
        joined[first].add(second)
        joined[second].add(first)

    reached, waiting = {pin}, [pin]
    while waiting:
        for node in joined[waiting.pop()]:
            if node not in reached:
                reached.add(node)
                waiting.append(node)
    prefix = pin + "__"
    stray = sorted(node for node in reached if node != pin and not node.startswith(prefix))
    if stray:
        raise DropError("the wiring of %s reaches %s, which is no piece of it" % (pin, ", ".join(stray[:3])))
    named = {node for words in body for node in words[1:] if node.startswith(prefix)}
    islands = sorted(named - reached)
    if islands:
        raise DropError("%s does not reach %s through resistors" % (pin, ", ".join(islands[:3])))
    nodes = sorted(reached - {pin})
    if not nodes:
        raise DropError("the extraction does not split %s into pieces: extract with parasitics = \"rc\"" % pin)

    devices = defaultdict(list)
    for words in body:
        if words[0][0] not in "xX":
            continue
        plain = [word for word in words[1:] if "=" not in word]
        for node in set(plain[:-1]) & reached:
            devices[node].append(words[0])
    return nodes, dict(devices)


# DECK
def once(pattern, text, what):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise DropError("%s has %d %s, expected one" % (BENCH, len(found), what))
    return found[0]


def corner_header(corner, vdd):
    text, count = re.subn(r"^\.param vdd=\S+$", ".param vdd=%g" % vdd, header(corner), flags=re.M)
    if count != 1:
        raise DropError("the corner header sets vdd %d times, expected once" % count)
    return text


def deck(bench, netlist_file, nodes, corner="ff", code=3, vdd=SUPPLY, step=None):
    """The phases bench on the extracted block, writing both pins, both pin currents and every
    supply node."""
    try:
        body = bench_body(bench, code)
    except RunError as error:
        raise DropError(str(error)) from None
    once(r"^%s$" % re.escape(DUT), body, "'%s' lines" % DUT)
    once(r"^VDD vdd 0 \{vdd\}$", body, "'VDD vdd 0 {vdd}' lines")
    once(r"^VSS vss 0 0$", body, "'VSS vss 0 0' lines")
    written = once(r"^wrdata phases\.txt .*$", body, "'wrdata phases.txt' lines")
    columns = ["v(vdd)", "v(vss)", "i(vdd)", "i(vss)"] + ["v(xdut.%s)" % node for node in nodes]
    body = body.replace(written, "wrdata %s %s" % (WAVES, " ".join(columns)))

    text = "\n".join(["* clkgen IR drop, %s at %g V, code %d, wire resistance extracted" % (corner, vdd, code),
                      corner_header(corner, vdd).rstrip("\n"), ".include %s" % netlist_file, body, ".end", ""])
    if step:
        try:
            text = changed(text, step=step)
        except ValueError as error:
            raise DropError("%s: %s" % (BENCH, error)) from None
    return text


# MEASURE
def worst_drop(data, pin, nodes):
    """Largest difference between the pin and any of its nodes over the run, as (volts, seconds,
    node), signed so that a positive drop narrows the supply."""
    reference = trace(data, "v(%s)" % pin)
    table = numpy.array([trace(data, "v(xdut.%s)" % node.lower()) for node in nodes])
    drops = SENSE[pin] * (reference - table)
    node, sample = numpy.unravel_index(numpy.argmax(numpy.abs(drops)), drops.shape)
    return float(drops[node, sample]), float(data["time"][sample]), nodes[node]


def node_drops(data, pin, nodes):
    """Largest drop of each node over the run, as {node: (volts, seconds)}."""
    reference = trace(data, "v(%s)" % pin)
    found = {}
    for node in nodes:
        drops = SENSE[pin] * (reference - trace(data, "v(xdut.%s)" % node.lower()))
        sample = int(numpy.argmax(numpy.abs(drops)))
        found[node] = (float(drops[sample]), float(data["time"][sample]))
    return found


def peak_current(data, pin):
    """Largest current drawn through the pin over the run, as (amperes, seconds). ngspice counts a
    source's current from its positive node through it, so the block draws -i(vdd) and sinks i(vss)."""
    drawn = -SENSE[pin] * trace(data, "i(%s)" % pin)
    sample = int(numpy.argmax(drawn))
    return float(drawn[sample]), float(data["time"][sample])


def judge(drops, limit_mv):
    """Failures of the drops in volts, by pin, against a limit in mV."""
    return ["%s drops %.2f mV, over the limit of %g mV" % (pin, abs(value) * 1e3, limit_mv)
            for pin, value in drops.items() if limit_mv is not None and abs(value) * 1e3 > limit_mv]


def positions(path):
    """Place in um of each node of Magic's resistance extraction (.res.ext), keyed as the node's
    name in the netlist after the net's prefix."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise DropError("cannot read %s: %s" % (path, error.strerror or error)) from None
    scale, found = None, {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        try:
            if words and words[0] == "scale":
                scale = float(words[3]) * 0.01          # lambda in centimicrons
            elif words and words[0] == "rnode":
                if scale is None:
                    raise DropError("%s: line %d: a node before the scale line" % (path, number))
                found[words[1].strip('"').replace(".", "")] = (float(words[4]) * scale, float(words[5]) * scale)
        except (IndexError, ValueError):
            raise DropError("%s: line %d: cannot read %r" % (path, number, line)) from None
    if not found:
        raise DropError("%s lists no node" % path)
    return found


def place(node, places):
    if places is None:
        return ""
    key = node.split("__", 1)[1]
    if key not in places:
        raise DropError("no place for %s in the resistance extraction" % node)
    return " at (%.2f, %.2f) um" % places[key]


# RUN
def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + (" with changes" if dirty else "")


def simulate(folder, text, end):
    with open(os.path.join(folder, "deck.sp"), "w") as handle:
        handle.write(text)
    if "phases_runs = 1" not in run(folder):
        raise DropError("%s did not reach the end of its control block" % folder)
    return waveform(os.path.join(folder, WAVES), end)


def waveform(path, end):
    data = read(path)
    if data["time"][-1] < end * (1 - 1e-6):
        raise DropError("%s stops at %.6g s, before the end of the run at %.6g s" % (path, data["time"][-1], end))
    return data


def report(data, nets, vdd, places):
    lines, drops = [], {}
    for pin, (nodes, devices) in nets.items():
        value, when, node = worst_drop(data, pin, nodes)
        current, peak = peak_current(data, pin)
        drops[pin] = value
        lines.append("%s: largest drop %.2f mV (%.2f %% of %g V) at %.3f ns on %s%s, %d devices; peak current "
                     "%.3f mA at %.3f ns; %d nodes" % (pin, value * 1e3, value / vdd * 100, vdd, when * 1e9, node,
                                                       place(node, places), len(devices.get(node, [])),
                                                       current * 1e3, peak * 1e9, len(nodes)))
        ranked = sorted(node_drops(data, pin, nodes).items(), key=lambda item: -abs(item[1][0]))
        for other, (drop, time) in ranked[:SHOWN]:
            lines.append("  %-24s %7.2f mV at %8.3f ns%s  %s" % (other, drop * 1e3, time * 1e9, place(other, places),
                                                                " ".join(devices.get(other, [])) or "no device"))
    return lines, drops


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 studies/ir_drop.py")
    parser.add_argument("--netlist", default=NETLIST, help="extraction with wire resistance")
    parser.add_argument("--layout", default=LAYOUT, help="the netlist must be newer than this layout")
    parser.add_argument("--corner", default="ff", choices=sorted(CORNERS))
    parser.add_argument("--vdd", type=float, default=SUPPLY)
    parser.add_argument("--code", type=int, default=3, choices=range(4))
    parser.add_argument("--step", help="step of the transient in place of the bench's own, such as 1p")
    parser.add_argument("--limit", type=float, help="largest drop allowed on either supply, mV")
    parser.add_argument("--positions", help="Magic's .res.ext of the same extraction, to place the nodes")
    parser.add_argument("--waves", help="measure this %s of an earlier run in place of running" % WAVES)
    parser.add_argument("--folder", default=FOLDER)
    options = parser.parse_args(argv)

    try:
        if not os.path.exists(options.layout):
            raise DropError("no layout %s to compare the extraction's age with" % options.layout)
        if os.path.exists(options.netlist) and os.path.getmtime(options.netlist) < os.path.getmtime(options.layout):
            raise DropError("%s is older than %s: extract again" % (options.netlist, options.layout))
        ports, body = read_block(options.netlist)
        nets = {pin: supply_net(ports, body, pin) for pin in SENSE}
        places = positions(options.positions) if options.positions else None
        with open(options.netlist, "rb") as handle:
            digest = hashlib.sha256(handle.read()).hexdigest()[:12]
        print("netlist %s sha256 %s, commit %s" % (options.netlist, digest, commit()))
        print("phases bench at %s, %g V, code %d, step %s" % (options.corner, options.vdd, options.code,
                                                               options.step or "of the bench"))

        with open(BENCH) as handle:
            bench = handle.read()
        nodes = [node for pin in SENSE for node in nets[pin][0]]
        if options.waves:
            data = waveform(options.waves, stop_time(bench))
        else:
            # The netlist is copied beside the run, so a new extraction during the run cannot mix in.
            folder = os.path.abspath(options.folder)
            os.makedirs(folder, exist_ok=True)
            netlist_file = os.path.join(folder, "clkgen.spice")
            shutil.copy(options.netlist, netlist_file)
            text = deck(bench, netlist_file, nodes, options.corner, options.code, options.vdd, options.step)
            data = simulate(folder, text, stop_time(text))
        lines, drops = report(data, nets, options.vdd, places)
    except (DropError, RunError, MeasureError, OSError) as error:
        print("FAIL %s" % error)
        return 1

    for line in lines:
        print(line)
    failures = judge(drops, options.limit)
    for failure in failures:
        print("FAIL %s" % failure)
    if options.limit is not None and not failures:
        print("PASS both drops within %g mV" % options.limit)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
