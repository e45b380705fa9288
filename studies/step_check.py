"""Run as: python3 studies/step_check.py [--stop T] build/signoff/clkgen/spec/BENCH/RUN ...  (after signoff run)

Reruns signoff's own extracted deck of each given run as it is and at a 1 ps step, or with --stop
at its own step but ending at T (such as 67.5n, the phases bench's time), times both, and compares
the figures that prairie.measure takes from them. Any figure in ps more than 1 ps apart fails.
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "studies"))
from ngspice import RunError, run  # noqa: E402

TRAN = re.compile(r"^\.tran\s+(\S+)\s+(\S+)\s+0\s+\1\s*$", re.MULTILINE)
VDD = re.compile(r"^\.param\s+vdd=(\S+)\s*$", re.MULTILINE)
TOLERANCE_PS = 1.0


# DECKS
def changed(deck, step=None, stop=None):
    """The deck with its '.tran S T 0 S' line at another step S or stop time T."""
    if not TRAN.search(deck):
        raise ValueError("no '.tran S T 0 S' line to change")
    return TRAN.sub(lambda match: ".tran {0} {1} 0 {0}".format(step or match.group(1), stop or match.group(2)), deck)


def simulate(job):
    source, step, stop, folder = job
    with open(os.path.join(source, "run.sp")) as handle:
        deck = handle.read()
    try:
        deck = changed(deck, step, stop)
    except ValueError as error:
        raise SystemExit("%s: %s" % (source, error))
    shutil.copy(os.path.join(source, "cells.spice"), folder)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(deck)
    start = time.monotonic()
    try:
        run(folder, "run.sp")
    except RunError as error:
        raise SystemExit("%s at %s: %s" % (source, step or stop, error))
    return time.monotonic() - start


def figures(bench, folder, vdd):
    done = subprocess.run([sys.executable, "-m", "prairie.measure", bench, folder, "--vdd", vdd], cwd=ROOT,
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise SystemExit("%s: %s" % (folder, done.stderr.strip()))
    found = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        found.setdefault(name, []).append(float(value))
    return found


# COMPARISON
def worst_difference(first, second):
    """Largest difference of a figure in ps between two runs; a figure missing from either, or
    printed a different number of times, fails."""
    if set(first) != set(second):
        raise ValueError("the runs print different figures: %s" % ", ".join(sorted(set(first) ^ set(second))))
    worst = 0.0
    for name, values in first.items():
        if len(values) != len(second[name]):
            raise ValueError("%s is printed %d times in one run and %d in the other"
                             % (name, len(values), len(second[name])))
        if name.endswith("_ps"):
            worst = max([worst] + [abs(one - other) for one, other in zip(values, second[name])])
    return worst


def main(argv):
    parser = argparse.ArgumentParser(prog="studies/step_check.py")
    parser.add_argument("--stop", help="rerun at the deck's own step, ending at this time, in place of a 1 ps step")
    parser.add_argument("sources", nargs="+", metavar="RUN")
    options = parser.parse_args(argv)
    variant = (None, options.stop) if options.stop else ("1p", None)
    label = "stop %s" % options.stop if options.stop else "1 ps step"

    work = tempfile.mkdtemp(prefix="step_check_")
    jobs = []
    for index, source in enumerate(options.sources):
        for name, (step, stop) in (("as_run", (None, None)), ("changed", variant)):
            folder = os.path.join(work, "%d_%s" % (index, name))
            os.makedirs(folder)
            jobs.append((source, step, stop, folder))
    with ThreadPoolExecutor(int(os.environ.get("JOBS", "2"))) as pool:
        seconds = dict(zip([job[3] for job in jobs], pool.map(simulate, jobs)))

    worst = 0.0
    for index, source in enumerate(options.sources):
        bench = os.path.basename(os.path.dirname(os.path.normpath(source)))
        with open(os.path.join(source, "run.sp")) as handle:
            vdd = VDD.findall(handle.read())[-1]
        first, second = (os.path.join(work, "%d_%s" % (index, name)) for name in ("as_run", "changed"))
        found = [figures(bench, folder, vdd) for folder in (first, second)]
        print("%s: as run %.0f s, %s %.0f s (one ngspice thread each)" % (source, seconds[first], label, seconds[second]))
        for name, values in found[0].items():
            for one, other in zip(values, found[1][name]):
                print("  %-16s %12.4f %12.4f %+9.4f" % (name, one, other, one - other))
        try:
            worst = max(worst, worst_difference(*found))
        except ValueError as error:
            raise SystemExit("%s: %s" % (source, error))
    shutil.rmtree(work)
    print("largest difference of a ps figure: %.3f ps (tolerance %.1f ps)" % (worst, TOLERANCE_PS))
    return 0 if worst <= TOLERANCE_PS else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
