"""Run as: python3 studies/supply_check.py build/signoff/clkgen/spec/supply/CORNER_code_N [--step 1p]

Second method for the supply bench: reruns signoff's extracted deck of one code and corner with
the supply held at vdd - 25 mV and at vdd + 25 mV instead of stepped, and compares the shift of
each phase's mean falling edge between the two static runs with the in-run step's figure. With
--step, the in-run deck is also rerun at that step.
"""
import argparse
import os
import re
import shutil
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "studies"))
sys.path.insert(0, ROOT)
from ngspice import run  # noqa: E402

from prairie.measure import (SUPPLY_HALF, SUPPLY_STEP_AT, mean_edges, read, supply_figures,  # noqa: E402
                             trace)

SUPPLY = re.compile(r"^VDD vdd 0 PWL\(0 \{vlow\} 40\.1n \{vlow\} 40\.2n \{vhigh\}\)$", re.M)
HOLDS = re.compile(r"^foreach hold 0 1$", re.M)
TRAN = re.compile(r"^\.tran 5p (\S+) 0 5p$", re.M)
VDD = re.compile(r"^\.param vdd=(\S+)$", re.M)


def rerun(source, folder, deck):
    os.makedirs(folder, exist_ok=True)
    shutil.copy(os.path.join(source, "cells.spice"), folder)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(deck)
    run(folder, "run.sp", timeout=7200)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="studies/supply_check.py")
    parser.add_argument("source")
    parser.add_argument("--step")
    options = parser.parse_args(argv)
    with open(os.path.join(options.source, "run.sp")) as handle:
        deck = handle.read()
    if not (SUPPLY.search(deck) and HOLDS.search(deck) and TRAN.search(deck) and VDD.search(deck)):
        raise SystemExit("%s: the deck no longer has the supply step, hold loop, .tran and vdd lines this study edits"
                         % options.source)
    vdd = float(VDD.search(deck).group(1))
    scratch = tempfile.mkdtemp(prefix="supply_check_")
    stepped = supply_figures(options.source, vdd)

    # static supplies, clock following
    means = {}
    for level in ("vlow", "vhigh"):
        static = SUPPLY.sub("VDD vdd 0 {%s}" % level, deck)
        static = HOLDS.sub("foreach hold 0", static)
        folder = os.path.join(scratch, level)
        rerun(options.source, folder, static)
        data = read(os.path.join(folder, "supply_0.txt"))
        supply = vdd + (SUPPLY_HALF if level == "vhigh" else -SUPPLY_HALF)
        for phase in ("phi1", "phi2"):
            means[(level, phase)] = mean_edges(data["time"], trace(data, "v(clk)"), trace(data, "v(%s)" % phase),
                                                      supply / 2, supply / 2, SUPPLY_STEP_AT + 8e-9, 65e-9)
    print("stepped in one run: " + ", ".join(stepped))
    for phase in ("phi1", "phi2"):
        shift = (means[("vhigh", phase)] - means[("vlow", phase)]) / (2 * SUPPLY_HALF * 1000)
        print("static runs: %s_fall_shift = %.5g ps/mV" % (phase, shift * 1e12))

    if options.step:
        fine = TRAN.sub(lambda match: ".tran %s %s 0 %s" % (options.step, match.group(1), options.step), deck)
        folder = os.path.join(scratch, "step_" + options.step)
        rerun(options.source, folder, fine)
        print("stepped at %s: " % options.step + ", ".join(supply_figures(folder, vdd)))


if __name__ == "__main__":
    main()
