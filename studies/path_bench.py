"""Run as: python3 studies/path_bench.py PATH [--corners tt,ss,ff] [--res typ|wcs|bcs] [--probe VECTOR ...]

PATH is delay_path (the built cell's schematic) or a SPICE file holding one subcircuit of that
name, with the ports of delay_path (clkb sel0 sel1 pd vdd vss). The bench is benches/path.sp, the
deck that signoff runs on the extracted path, with the path under test swapped in.
"""
import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from ngspice import CORNERS, RunError, header, run  # noqa: E402

from prairie.measure import MeasureError, path_figures  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DUT = "XDUT ckb sel0 sel1 pd vddp vss delay_path"
RUNS = re.compile(r"^(\s*wrdata path_c\{\$step\}_\{\$delta\}\.txt .*)$", re.M)


class BenchError(Exception):
    pass


def deck(cell, netlist, corner, passive=None, probes=()):
    with open(os.path.join(ROOT, "benches", "path.sp")) as handle:
        text = handle.read()
    if text.count(DUT) != 1 or len(RUNS.findall(text)) != 1:
        raise BenchError("benches/path.sp no longer has one '%s' line and one supply-step wrdata line" % DUT)
    title, body = text.split("\n", 1)
    body = body.replace(DUT, DUT.rsplit(" ", 1)[0] + " " + cell)
    if probes:
        body = RUNS.sub(lambda match: match.group(1) + " " + " ".join(probes), body)
    return "\n".join([title, header(corner, "vdd", passive), ".include %s" % os.path.join(ROOT, "build", "prairie.spice"),
                      netlist, body])


def bench(path, corner, folder, passive=None, probes=()):
    """Runs the bench in folder and returns its figures as (name, value) pairs in printed order."""
    if path == "delay_path":
        cell, netlist = "delay_path", ""
    else:
        cell = os.path.splitext(os.path.basename(path))[0]
        with open(path) as handle:
            netlist = handle.read()
        if not re.search(r"^\.subckt\s+%s\s" % re.escape(cell), netlist, re.M | re.I):
            raise BenchError("%s holds no subcircuit named %s" % (path, cell))
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "deck.sp"), "w") as handle:
        handle.write(deck(cell, netlist, corner, passive, probes))
    printed = run(folder, timeout=3600)
    if "path_runs = 24" not in printed:
        raise BenchError("%s at %s: the deck did not finish its 24 runs" % (path, corner))
    figures = []
    for line in path_figures(folder, CORNERS[corner][1]):
        name, value = line.split(" = ")
        figures.append((name, float(value)))
    return figures


def summary(figures):
    values = {}
    for name, value in figures:
        values.setdefault(name, []).append(value)
    shifts = " ".join("%+.2f" % value for value in values["edge_shift_ps_per_mv"])
    held = " ".join("%+.2f" % values["held_shift%d_ps_per_mv" % code][0] for code in range(4))
    delays = " ".join("%.0f" % values["d%d_ps" % code][0] for code in range(4))
    return ("D %s ps | shift at the phase %s ps/mV | held %s | step %.2f pts | release %.2f gates | %.0f uA"
            % (delays, shifts, held, values["duty_step_pts"][0], values["release_gates"][0], values["current_ua"][0]))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="studies/path_bench.py")
    parser.add_argument("path")
    parser.add_argument("--corners", default="tt,ss,ff")
    parser.add_argument("--res", choices=("typ", "wcs", "bcs"))
    parser.add_argument("--probe", action="append", default=[])
    parser.add_argument("--folder", default=os.path.join(ROOT, "build", "studies", "path_bench"))
    options = parser.parse_args(argv)
    corners = options.corners.split(",")
    name = os.path.splitext(os.path.basename(options.path))[0] + ("_res_" + options.res if options.res else "")
    folders = {corner: os.path.join(options.folder, name, corner) for corner in corners}
    def attempt(corner):
        try:
            return summary(bench(options.path, corner, folders[corner], options.res, options.probe))
        except (BenchError, RunError, MeasureError) as error:
            return "FAIL %s" % error

    with ThreadPoolExecutor(int(os.environ.get("JOBS", "3"))) as pool:
        results = dict(zip(corners, pool.map(attempt, corners)))
    for corner in corners:
        print("%s %s  %s" % (name, corner, results[corner]))
    return 1 if any(result.startswith("FAIL") for result in results.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
