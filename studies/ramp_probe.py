"""Run as: python3 studies/ramp_probe.py PATH FOLDER [--check saturation|settling|both] [--device XMSRC] [--ramp s]
       [--detector dlb] [--corners tt,ss,ff] [--res typ|wcs|bcs]

Reads every supply-step run of a path bench folder (studies/path_bench.py with --probe for the device's nodes,
the ramp node and the detector output) and checks, per corner and code:

saturation: the ramp's source device stays saturated until the detector has switched. The ramp runs from
clkb falling through half supply, where the clamp lets go, to the detector output falling through half
supply. Its saturation voltage is the PSP model's vdss, from an operating point of the same device at the
same corner and at the run's terminal voltages.

settling (review P3): the clamp has finished with the ramp node before it lets go. The clamp phase ends
where clkb, falling, last stands at 98 % of the supply; the ramp node's level there is the level at the end
of the clamp phase. Over the 100 ps before that instant the node must stay within 5 mV of that level, in
every cycle after the bench's settling time and at every supply step.
"""
import argparse
import os
import re
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from ngspice import CORNERS, RunError, header, run  # noqa: E402

from prairie.cells import delay_path  # noqa: E402
from prairie.measure import PATH_START, PATH_STEP, MeasureError, crossings, read  # noqa: E402
from prairie.netlist import subckt  # noqa: E402

MARGIN = 0.05
# At 98 % of the supply the clamp's gate has lost about 22 mV of drive, which moves a settled
# clamp level by well under a millivolt. Any lower, and the start of the ramp would read as unsettled.
SETTLE_END = 0.98
# A node settling with a time constant up to 144 ps (100 ps / ln 2) that moves less than the limit in the
# window is also within the limit of its final value. 5 mV against the ramp's slope of 2 to 4 mV/ps is at
# most 2.5 ps of D, and over the 50 mV supply step at most 0.05 ps/mV of shift.
SETTLE_WINDOW = 100e-12
SETTLE_LIMIT = 0.005
DELTAS = (-PATH_STEP, 0.0, PATH_STEP)
# ports of the path and the bench nodes they meet; vss is the bench's ground
PORTS = {"clkb": "v(ckb)", "sel0": "v(sel0)", "sel1": "v(sel1)", "pd": "v(pd)", "vdd": None, "vss": None}


class ProbeError(Exception):
    pass


# NETLIST
def device(path, name):
    """Terminals, model and geometry of one device line of the path's subcircuit. For the built
    delay_path, the device is looked up in its flattened description (XST_MPSRC is the source, and its drain xst.s the ramp)."""
    if path == "delay_path":
        text = subckt(delay_path().flattened())
    else:
        with open(path) as handle:
            text = handle.read()
    cell = os.path.splitext(os.path.basename(path))[0]
    body = re.search(r"^\.subckt\s+%s\s+(.*?)^\.ends" % re.escape(cell), text, re.M | re.S | re.I)
    if not body:
        raise ProbeError("%s holds no subcircuit %s" % (path, cell))
    line = re.search(r"^%s\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$" % re.escape(name),
                     body.group(1), re.M | re.I)
    if not line:
        raise ProbeError("%s: no MOS device %s in %s" % (path, name, cell))
    terminals = line.group(1, 2, 3, 4)
    if path == "delay_path":
        # a net inside a subcell is INSTANCE_net when flattened, and xinstance.net in the simulation
        names = [instance.name for instance in delay_path().instances]
        terminals = tuple(next(("x%s.%s" % (name.lower(), net[len(name) + 1:]) for name in names
                                if net.startswith(name + "_")), net) for net in terminals)
    return {"terminals": terminals, "model": line.group(5), "geometry": line.group(6).strip()}


def vector(node):
    return PORTS[node] if node in PORTS else "v(xdut.%s)" % node


def voltage(data, node, supply, index):
    if node == "vdd":
        return numpy.full(len(index), supply)
    if node == "vss":
        return numpy.zeros(len(index))
    name = vector(node)
    if name not in data:
        raise ProbeError("no trace %s; add it with --probe" % name)
    return data[name][index]


# RAMPS
def ramps(data, supply, detector):
    """Sample indices of each ramp: clkb falling through half supply to the detector output doing the same."""
    time = data["time"]
    starts = crossings(time, data["v(ckb)"], supply / 2, "fall")
    ends = crossings(time, data[vector(detector)], supply / 2, "fall")
    found = []
    for start in starts[starts >= PATH_START]:
        later = ends[ends > start]
        if later.size == 0:
            continue
        end = later[0]
        # a ramp cut off by the end of the run is dropped, one that never ends before the next start is not
        if starts[(starts > start) & (starts < end)].size:
            raise ProbeError("the detector does not switch between clkb edges at %.4g s" % start)
        found.append((numpy.flatnonzero((time >= start) & (time <= end)), end))
    if not found:
        raise ProbeError("no complete ramp after %g s" % PATH_START)
    return found


# SATURATION VOLTAGE
def saturation(corner, passive, source, points, folder):
    """vdss of the device at each (vd, vg, vs, vb, supply) point, from one operating-point deck."""
    lines = ["* saturation voltage of the ramp source", header(corner, "vdd", passive)]
    for number, (vd, vg, vs, vb, _) in enumerate(points):
        lines += ["VD%d d%d 0 %.6f" % (number, number, vd), "VG%d g%d 0 %.6f" % (number, number, vg),
                  "VS%d s%d 0 %.6f" % (number, number, vs), "VB%d b%d 0 %.6f" % (number, number, vb),
                  "XM%d d%d g%d s%d b%d %s %s" % (number, number, number, number, number, source["model"],
                                                   source["geometry"])]
    kind = source["model"]
    lines += [".control", "op"]
    lines += ["print @n.xm%d.n%s[vdss]" % (number, kind) for number in range(len(points))]
    lines += [".endc", ".end", ""]
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "vdss.sp"), "w") as handle:
        handle.write("\n".join(lines))
    printed = run(folder, deck="vdss.sp", timeout=600)
    values = dict((int(number), float(value)) for number, value in
                  re.findall(r"@n\.xm(\d+)\.n\w+\[vdss\]\s*=\s*(\S+)", printed))
    if sorted(values) != list(range(len(points))):
        raise ProbeError("the operating point gave %d of %d vdss values" % (len(values), len(points)))
    return [values[number] for number in range(len(points))]


# CHECK
def check_corner(options, source, corner):
    vdd = CORNERS[corner][1]
    folder = os.path.join(options.folder, corner)
    drain, gate, own, bulk = source["terminals"]
    sign = 1.0 if source["model"].endswith("nmos") else -1.0
    cases, points = [], []
    for code in range(4):
        for delta in DELTAS:
            supply = vdd + delta
            data = read(os.path.join(folder, "path_c%d_%g.txt" % (code, delta)))
            for index, end in ramps(data, supply, options.detector):
                terminals = [voltage(data, node, supply, index) for node in (drain, gate, own, bulk)]
                vds = sign * (terminals[0] - terminals[2])
                ramp = voltage(data, options.ramp, supply, index)
                first = len(points)
                for sample in (0, len(index) // 2, len(index) - 1):
                    points.append(tuple(float(column[sample]) for column in terminals) + (supply,))
                cases.append((code, delta, vds, ramp[-1], first))
    vdss = saturation(corner, options.res, source, points, os.path.join(options.scratch, corner))
    verdicts = {}
    for code, delta, vds, switched, first in cases:
        limit = max(vdss[first:first + 3])
        margin = float(numpy.min(vds)) - limit
        worst = verdicts.get(code)
        if worst is None or margin < worst[0]:
            verdicts[code] = (margin, float(numpy.min(vds)), limit, switched, delta)
    return verdicts


# SETTLING
def clamp_ends(data, supply):
    """For each clkb fall after the settling time, the last instant before it at SETTLE_END of the supply."""
    time, clkb = data["time"], data["v(ckb)"]
    ends = []
    for fall in crossings(time, clkb, supply / 2, "fall"):
        if fall < PATH_START + SETTLE_WINDOW:
            continue
        high = numpy.flatnonzero((time < fall) & (clkb >= SETTLE_END * supply))
        if high.size == 0:
            raise ProbeError("clkb does not reach %.0f %% of the supply before its fall at %.4g s"
                             % (SETTLE_END * 100, fall))
        last = high[-1]
        # interpolate the crossing between the last high sample and the next
        span = clkb[last] - clkb[last + 1]
        share = (clkb[last] - SETTLE_END * supply) / span if span > 0 else 0.0
        ends.append(time[last] + share * (time[last + 1] - time[last]))
    if not ends:
        raise ProbeError("no clkb fall after %g s" % (PATH_START + SETTLE_WINDOW))
    return ends


def settling(data, supply, ramp):
    """Largest excursion of the ramp node from its level at the end of the clamp phase, over the window
    before it, in the worst cycle: (excursion, level, end time)."""
    time = data["time"]
    node = vector(ramp)
    if node not in data:
        raise ProbeError("no trace %s; add it with --probe" % node)
    values = data[node]
    worst = None
    for end in clamp_ends(data, supply):
        start = end - SETTLE_WINDOW
        inside = (time > start) & (time < end)
        window = numpy.concatenate(([numpy.interp(start, time, values)], values[inside],
                                    [numpy.interp(end, time, values)]))
        level = window[-1]
        excursion = float(numpy.max(numpy.abs(window - level)))
        if worst is None or excursion > worst[0]:
            worst = (excursion, float(level), end)
    return worst


def check_settling(options, corner):
    vdd = CORNERS[corner][1]
    folder = os.path.join(options.folder, corner)
    verdicts = {}
    for code in range(4):
        for delta in DELTAS:
            data = read(os.path.join(folder, "path_c%d_%g.txt" % (code, delta)))
            excursion, level, end = settling(data, vdd + delta, options.ramp)
            if code not in verdicts or excursion > verdicts[code][0]:
                verdicts[code] = (excursion, level, delta, end)
    return verdicts


def main(argv=None):
    parser = argparse.ArgumentParser(prog="studies/ramp_probe.py")
    parser.add_argument("path")
    parser.add_argument("folder", help="the path bench's folder for this path, holding one folder a corner")
    parser.add_argument("--device", default="XMSRC")
    parser.add_argument("--ramp", default="s")
    parser.add_argument("--detector", default="dlb")
    parser.add_argument("--corners", default="tt,ss,ff")
    parser.add_argument("--res", choices=("typ", "wcs", "bcs"))
    parser.add_argument("--margin", type=float, default=MARGIN)
    parser.add_argument("--check", choices=("saturation", "settling", "both"), default="saturation")
    options = parser.parse_args(argv)
    options.scratch = os.path.join(options.folder, "ramp_probe")

    failed = False
    if options.check in ("settling", "both"):
        failed = settle_report(options)
    if options.check == "settling":
        return 1 if failed else 0
    try:
        source = device(options.path, options.device)
    except (OSError, ProbeError) as error:
        print("ramp_probe FAIL %s" % error)
        return 1
    for corner in options.corners.split(","):
        try:
            verdicts = check_corner(options, source, corner)
        except (OSError, ValueError, MeasureError, ProbeError, RunError) as error:
            print("ramp_probe %s FAIL %s" % (corner, error))
            failed = True
            continue
        for code in range(4):
            margin, least, limit, switched, delta = verdicts[code]
            verdict = "PASS" if margin >= options.margin else "FAIL"
            failed = failed or verdict == "FAIL"
            print("ramp_probe %s c%d %s  least |Vds| %.3f V, vdss %.3f V, margin %+.3f V (needs %.2f) at dv %+g, "
                  "%s at %.3f V when the detector switched"
                  % (corner, code, verdict, least, limit, margin, options.margin, delta, options.ramp, switched))
    return 1 if failed else 0


def settle_report(options):
    failed = False
    for corner in options.corners.split(","):
        try:
            verdicts = check_settling(options, corner)
        except (OSError, ValueError, MeasureError, ProbeError) as error:
            print("ramp_probe %s settling FAIL %s" % (corner, error))
            failed = True
            continue
        for code in range(4):
            excursion, level, delta, end = verdicts[code]
            verdict = "PASS" if excursion <= SETTLE_LIMIT else "FAIL"
            failed = failed or verdict == "FAIL"
            print("ramp_probe %s c%d settling %s  %s moved %.1f mV in the %.0f ps before the clamp let go "
                  "(limit %.0f mV), level %.4f V, at dv %+g, %.4g s"
                  % (corner, code, verdict, options.ramp, excursion * 1e3, SETTLE_WINDOW * 1e12,
                     SETTLE_LIMIT * 1e3, level, delta, end))
    return failed


if __name__ == "__main__":
    sys.exit(main())
