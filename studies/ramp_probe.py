"""Run as: python3 studies/ramp_probe.py PATH FOLDER [--device XMSRC] [--ramp s] [--detector dlb] [--corners tt,ss,ff] [--res typ|wcs|bcs]

Checks that the ramp's source device stays saturated until the detector has switched, in every supply-step
run of a path bench folder (studies/path_bench.py with --probe for the device's nodes, the ramp node and the
detector output). The ramp runs from clkb falling through half supply, where the clamp lets go, to the
detector output falling through half supply. Its saturation voltage is the PSP model's vdss, from an
operating point of the same device at the same corner and at the run's terminal voltages.
"""
import argparse
import os
import re
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from ngspice import CORNERS, RunError, header, run  # noqa: E402

from prairie.measure import PATH_START, PATH_STEP, MeasureError, crossings, read  # noqa: E402

MARGIN = 0.05
DELTAS = (-PATH_STEP, 0.0, PATH_STEP)
# ports of the path and the bench nodes they meet; vss is the bench's ground
PORTS = {"clkb": "v(ckb)", "sel0": "v(sel0)", "sel1": "v(sel1)", "pd": "v(pd)", "vdd": None, "vss": None}


class ProbeError(Exception):
    pass


# NETLIST
def device(path, name):
    """Terminals, model and geometry of one device line of the path's subcircuit."""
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
    return {"terminals": line.group(1, 2, 3, 4), "model": line.group(5), "geometry": line.group(6).strip()}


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
    options = parser.parse_args(argv)
    options.scratch = os.path.join(options.folder, "ramp_probe")

    failed = False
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


if __name__ == "__main__":
    sys.exit(main())
