"""Run as: JOBS=3 python3 studies/missing_pd.py [--corners tt ss ff]

Schematic study of review finding F2: what the block's phases do when one pulse of pd does not
come. The phases bench is run at code 3 with one addition inside clkgen: a 20 um NMOS holds pd at
vss from 30.5 ns to 31.5 ns, which covers one rise of pd. The NMOS is driven by an ideal source,
which is fine in a study deck and is in no signed-off cell. The study prints the peak over the run
of the lower of the two phases, in percent of vdd (the figure of the overlap row), and the same
peak before the held pulse as a baseline.
"""
import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy

# The study runs as a script from the checkout, so the library sits one folder up.
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from prairie.cells import clkgen  # noqa: E402
from prairie.measure import MeasureError, read, trace  # noqa: E402
from prairie.netlist import spice  # noqa: E402

sys.path.insert(0, os.path.join(ROOT, "studies"))
from flipflop import BENCH, bench_body, run_bench  # noqa: E402
from ngspice import CORNERS, RunError, header  # noqa: E402

CODE = 3
HOLD = (30.5e-9, 31.5e-9)
KILLER = ("XKILL pd kill vss vss sg13_lv_nmos w=20u l=0.13u ng=4\n"
          "VKILL kill vss PWL(0 0 %.4gn 0 %.4gn {vdd} %.4gn {vdd} %.4gn 0)\n"
          % (HOLD[0] * 1e9 - 0.02, HOLD[0] * 1e9, HOLD[1] * 1e9, HOLD[1] * 1e9 + 0.02))


def block_with_killer():
    text = spice(clkgen())
    text, count = re.subn(r"^(\.ends clkgen\b)", KILLER.replace("\\", "\\\\") + r"\1", text, flags=re.M | re.I)
    if count != 1:
        raise RunError("the netlist has %d ends of clkgen, expected one" % count)
    return text


def simulate(corner, text):
    body = ("* clkgen phases with one pd pulse held, %s, code %d\n" % (corner, CODE) + header(corner)
            + bench_body(text, CODE) + "\n" + block_with_killer() + "\n.end\n")
    data = run_bench(body)
    return lower_phase_peaks(data, CORNERS[corner][1])


def lower_phase_peaks(data, vdd, settle=10e-9, hold=HOLD[0]):
    """Peak of the lower of phi1 and phi2 in percent of vdd, from settle to the hold and from the
    hold to the end of the run."""
    time = data["time"]
    lower = numpy.minimum(trace(data, "v(phi1)"), trace(data, "v(phi2)")) / vdd * 100
    before = (time > settle) & (time < hold)
    after = time >= hold
    if not before.any() or not after.any():
        raise RunError("the waveform does not cover the held pulse")
    return float(lower[before].max()), float(lower[after].max())


def attempt(corner, text):
    try:
        return corner, simulate(corner, text), None
    except (RunError, MeasureError, OSError) as error:
        return corner, None, str(error)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 studies/missing_pd.py")
    parser.add_argument("--corners", nargs="+", choices=list(CORNERS), default=list(CORNERS))
    options = parser.parse_args(argv)
    with open(BENCH) as handle:
        text = handle.read()
    with ThreadPoolExecutor(int(os.environ.get("JOBS", "2"))) as pool:
        outcomes = list(pool.map(lambda corner: attempt(corner, text), options.corners))
    print("corner  code  lower_phase_peak_before_pct  lower_phase_peak_from_hold_pct")
    failed = 0
    for corner, values, error in outcomes:
        if error is not None:
            print("FAILED %s: %s" % (corner, error), file=sys.stderr)
            failed = 1
            continue
        print("%-6s  %4d  %27.1f  %30.1f" % (corner, CODE, values[0], values[1]))
    return failed


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
