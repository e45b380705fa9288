"""Run as: python3 studies/duty_check.py RUN CODE  (RUN: a codes run folder of signoff sim or signoff run)

Reruns the run's extracted deck at one code with an ngspice meas on every edge of both phases after
the measured window starts, takes each phase's duty from those edges, and compares it with the duty
that prairie.measure codes takes from the same run's waveform. The two must agree within 0.1 point.
"""
import os
import re
import shutil
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [ROOT, os.path.join(ROOT, "studies")]
from ngspice import RunError, run  # noqa: E402
from step_check import VDD  # noqa: E402
from prairie.measure import CODES_START, MeasureError, code_figures, read  # noqa: E402

WINDOW_START = "%gn" % (CODES_START * 1e9)
EDGES = 18                  # more than the 16 pulses of a phase in the window
PERIOD_PS = 2000.0
TOLERANCE_PTS = 0.1
LOOP = re.compile(r"^\s*foreach step 0 1 2 3\s*$", re.MULTILINE)
RUN = re.compile(r"^\s*run\s*$", re.MULTILINE)
MEAS = re.compile(r"^(phi[12])_(rise|fall)(\d+)\s*=\s*(\S+)", re.MULTILINE)


# DECK
def one_code(deck, code, vdd):
    """The deck run at one code, with a meas of every phase edge after the window starts."""
    if not LOOP.search(deck):
        raise ValueError("no 'foreach step 0 1 2 3' loop to narrow")
    if not RUN.search(deck):
        raise ValueError("no run line to put the meas after")
    deck = LOOP.sub("foreach step %d" % code, deck)
    lines = ["meas tran %s_%s%d when v(%s)=%g %s=%d td=%s" % (phase, edge, count, phase, vdd / 2, edge, count,
                                                            WINDOW_START)
             for phase in ("phi1", "phi2") for edge in ("rise", "fall") for count in range(1, EDGES + 1)]
    return RUN.sub(lambda match: "run\n" + "\n".join(lines), deck, count=1)


def duty_from_edges(rises, falls):
    """Mean time from each rise to the first fall after it, over the period, in percent; a rise
    with no fall after it is dropped."""
    widths = []
    for rise in sorted(rises):
        later = [fall for fall in falls if fall > rise]
        if later:
            widths.append(min(later) - rise)
    if not widths:
        raise ValueError("no pulse with a rise and a fall")
    return sum(widths) / len(widths) / (PERIOD_PS * 1e-12) * 100


# COMPARISON
def main(argv):
    if len(argv) != 2:
        raise SystemExit(__doc__.splitlines()[0])
    source, code = argv[0], int(argv[1])
    with open(os.path.join(source, "run.sp")) as handle:
        deck = handle.read()
    vdd = float(VDD.findall(deck)[-1])

    folder = tempfile.mkdtemp(prefix="duty_check_")
    shutil.copy(os.path.join(source, "cells.spice"), folder)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(one_code(deck, code, vdd))
    try:
        printed = run(folder, "run.sp", measures_may_fail=True)
    except RunError as error:
        raise SystemExit(str(error))
    edges = {}
    for phase, edge, _, value in MEAS.findall(printed):
        edges.setdefault((phase, edge), []).append(float(value))

    # the same waveform through prairie.measure
    try:
        bench = code_figures(read(os.path.join(folder, "codes_c%d.txt" % code)), vdd)["duty"]
    except MeasureError as error:
        raise SystemExit("prairie.measure: %s" % error)
    shutil.rmtree(folder)

    worst = 0.0
    for phase, duty in zip(("phi1", "phi2"), bench):
        meas = duty_from_edges(edges.get((phase, "rise"), []), edges.get((phase, "fall"), []))
        print("%s code %d: prairie.measure %.4f %%, ngspice meas %.4f %%, difference %+.4f points"
              % (phase, code, duty, meas, duty - meas))
        worst = max(worst, abs(duty - meas))
    print("largest difference: %.4f points (tolerance %.1f)" % (worst, TOLERANCE_PTS))
    return 0 if worst <= TOLERANCE_PTS else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
