"""Run as: JOBS=4 python3 studies/late_pd.py [--vdd 1.26 1.14 1.08] [--codes 2 3] [--clamps 0 1 2 4]
[--extra 0 5 10 15 20 40]

Schematic study of the clamps of dcvs_ff_out (issue 26): how the phases behave when pd comes late,
as a runt or not at all. The phases bench runs for 30 ns at ss, -40 C, wcs passives, with extra
capacitance on the ramp node s of ramp_stage, which makes D longer until pd no longer rises. The
clamp devices (MNC1a, MNC1b, MNC2a, MNC2b, 4 um each in the cell) are set to each width given, and
width 0 leaves them out, which is the flip-flop before the clamps. The extra capacitor is a study
element and is in no signed-off cell.

It prints, per run, the peak of the lower phase after 3 ns in percent of vdd (the figure of the
overlap rows), the least gap at vdd/2 between one phase's fall and the other's next rise, the
rises of each phase after 3 ns, the median D from ckb falling to pd rising (none where pd does not
reach vdd/2 within 600 ps), the mean pulse width over 2 ns and the mean t_r from ckb rising.
"""
import argparse
import itertools
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from prairie.cells import clkgen  # noqa: E402
from prairie.measure import MeasureError, crossings, overlap_pct, trace  # noqa: E402
from prairie.netlist import spice  # noqa: E402

sys.path.insert(0, os.path.join(ROOT, "studies"))
from flipflop import bench_body, run_bench  # noqa: E402
from ngspice import RunError, kit  # noqa: E402

BENCH = os.path.join(ROOT, "benches", "phases.sp")
START = 3e-9            # after the release of rst at 2.42 ns
STOP_NS = 30
PERIOD = 2e-9           # of each phase
D_WINDOW = 600e-12      # a pd rise later than this after ckb falls is not counted as D
CLAMP = re.compile(r"^(XMNC[12][ab] \S+ \S+ \S+ \S+ sg13_lv_nmos) w=4u l=0.13u ng=2$", re.M)


def header(vdd, process="ss", temp=-40, passive="wcs"):
    models = os.path.join(kit(), "models")
    return (".lib %s/cornerMOSlv.lib mos_%s\n.lib %s/cornerRES.lib res_%s\n.lib %s/cornerCAP.lib cap_%s\n"
            ".temp %d\n.param vdd=%g\n" % (models, process, models, passive, models, passive, temp, vdd))


def block(clamp_um, extra_ff):
    """The schematic netlist of clkgen with the clamps at clamp_um (0: left out) and extra_ff on s."""
    text = spice(clkgen())
    if len(CLAMP.findall(text)) != 4:
        raise RunError("the netlist has %d clamp devices of 4 um, expected 4" % len(CLAMP.findall(text)))
    if clamp_um:
        fingers = max(1, int(round(clamp_um / 2)))
        text = CLAMP.sub(lambda found: "%s w=%gu l=0.13u ng=%d" % (found.group(1), clamp_um, fingers), text)
    else:
        text = CLAMP.sub("", text)
    if extra_ff:
        text, count = re.subn(r"^(\.ends ramp_stage\b)", "CEXTRA s vss %gf\n\\1" % extra_ff, text, flags=re.M)
        if count != 1:
            raise RunError("the netlist has %d ends of ramp_stage, expected one" % count)
    return text


def deck(vdd, code, clamp_um, extra_ff):
    with open(BENCH) as handle:
        body = bench_body(handle.read(), code)
    body, trans = re.subn(r"^\.tran .*$", ".tran 5p %dn 0 5p" % STOP_NS, body, flags=re.M)
    body, writes = re.subn(r"^wrdata phases\.txt .*$", "wrdata phases.txt v(xdut.ckb) v(xdut.pd) v(phi1) v(phi2)",
                           body, flags=re.M)
    if (trans, writes) != (1, 1):
        raise RunError("%s: expected one .tran and one wrdata line" % BENCH)
    return ("* clkgen phases with late pd, ss -40 C %g V, code %d, clamps %g um, %g fF on s\n"
            % (vdd, code, clamp_um, extra_ff) + header(vdd) + body + "\n" + block(clamp_um, extra_ff) + "\n.end\n")


def least_gap(time, first, second, level, start=START):
    """Least time from a fall of either phase to the other's next rise, where that rise comes before
    the falling phase rises again; None when there is no such pair."""
    found = []
    for one, other in ((first, second), (second, first)):
        falls = crossings(time, one, level, "fall")
        rises = crossings(time, one, level, "rise")
        others = crossings(time, other, level, "rise")
        for fall in falls[falls >= start]:
            later, again = others[others > fall], rises[rises > fall]
            if len(later) and (not len(again) or later[0] < again[0]):
                found.append(later[0] - fall)
    return min(found) if found else None


def figures(data, vdd, start=START):
    time = data["time"]
    phi1, phi2 = trace(data, "v(phi1)"), trace(data, "v(phi2)")
    ckb, pd = trace(data, "v(xdut.ckb)"), trace(data, "v(xdut.pd)")
    half = vdd / 2
    found = {"overlap_pct": overlap_pct(time, phi1, phi2, vdd, start)}
    gap = least_gap(time, phi1, phi2, half, start)
    found["gap_ps"] = None if gap is None else gap * 1e12
    widths, rises, lags = [], [], []
    ckb_rises = crossings(time, ckb, half, "rise")
    for values in (phi1, phi2):
        up, down = crossings(time, values, half, "rise"), crossings(time, values, half, "fall")
        up = up[up >= start]
        rises.append(len(up))
        widths += [down[down > edge][0] - edge for edge in up if len(down[down > edge])]
        lags += [edge - ckb_rises[ckb_rises < edge][-1] for edge in up if len(ckb_rises[ckb_rises < edge])]
    found["rises"] = tuple(rises)
    pd_rises = crossings(time, pd, half, "rise")
    d = []
    for edge in crossings(time, ckb, half, "fall"):
        later = pd_rises[pd_rises > edge]
        if edge >= start and len(later) and later[0] - edge < D_WINDOW:
            d.append(later[0] - edge)
    found["d_ps"] = float(numpy.median(d)) * 1e12 if d else None
    found["duty_pct"] = float(numpy.mean(widths)) / PERIOD * 100 if widths else None
    found["tr_ps"] = float(numpy.mean(lags)) * 1e12 if lags else None
    return found


def simulate(job):
    vdd, code, clamp_um, extra_ff = job
    return figures(run_bench(deck(vdd, code, clamp_um, extra_ff)), vdd)


def attempt(job):
    try:
        return job, simulate(job), None
    except (RunError, MeasureError, OSError) as error:
        return job, None, str(error)


def show(value, form):
    return "-" if value is None else form % value


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 studies/late_pd.py")
    parser.add_argument("--vdd", nargs="+", type=float, default=[1.26, 1.14, 1.08])
    parser.add_argument("--codes", nargs="+", type=int, default=[2, 3])
    parser.add_argument("--clamps", nargs="+", type=float, default=[0, 1, 2, 4])
    parser.add_argument("--extra", nargs="+", type=float, default=[0, 5, 10, 15, 20, 40])
    options = parser.parse_args(argv)
    jobs = list(itertools.product(options.vdd, options.codes, options.clamps, options.extra))
    with ThreadPoolExecutor(int(os.environ.get("JOBS", "2"))) as pool:
        outcomes = list(pool.map(attempt, jobs))
    print("vdd  code  clamp_um  extra_ff  overlap_pct  gap_ps  rises  d_ps  duty_pct  tr_ps")
    failed = 0
    for (vdd, code, clamp_um, extra_ff), found, error in outcomes:
        if error is not None:
            print("FAILED %g V code %d clamp %g um extra %g fF: %s" % (vdd, code, clamp_um, extra_ff, error),
                  file=sys.stderr)
            failed = 1
            continue
        print("%4.2f  %4d  %8g  %8g  %11.1f  %6s  %5s  %4s  %8s  %5s"
              % (vdd, code, clamp_um, extra_ff, found["overlap_pct"], show(found["gap_ps"], "%.1f"),
                 "%d/%d" % found["rises"], show(found["d_ps"], "%.0f"), show(found["duty_pct"], "%.1f"),
                 show(found["tr_ps"], "%.0f")))
    return failed


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
