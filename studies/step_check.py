"""Run as: python3 studies/step_check.py build/signoff/clkgen/spec/BENCH/RUN ...  (after signoff run)

Reruns signoff's own extracted deck of each given run at its 5 ps step and at 1 ps, times both,
and compares the figures that prairie.measure takes from them.
"""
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

TRAN = re.compile(r"^\.tran\s+5p\s+(\S+)\s+0\s+5p\s*$", re.MULTILINE)
VDD = re.compile(r"^\.param\s+vdd=(\S+)\s*$", re.MULTILINE)
TOLERANCE_PS = 1.0


# RUNS
def simulate(job):
    source, step, folder = job
    with open(os.path.join(source, "run.sp")) as handle:
        deck = handle.read()
    if not TRAN.search(deck):
        raise SystemExit("%s: no '.tran 5p T 0 5p' line to change" % source)
    deck = TRAN.sub(lambda match: ".tran %s %s 0 %s" % (step, match.group(1), step), deck)
    shutil.copy(os.path.join(source, "cells.spice"), folder)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(deck)
    start = time.monotonic()
    try:
        run(folder, "run.sp")
    except RunError as error:
        raise SystemExit("%s at %s: %s" % (source, step, error))
    seconds = time.monotonic() - start
    return seconds


def figures(bench, folder, vdd):
    done = subprocess.run([sys.executable, "-m", "prairie.measure", bench, folder, "--vdd", vdd], cwd=ROOT,
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise SystemExit("%s: %s" % (folder, done.stderr.strip()))
    return {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}


# COMPARISON
def main(sources):
    if not sources:
        raise SystemExit(__doc__.splitlines()[0])
    work = tempfile.mkdtemp(prefix="step_check_")
    jobs = []
    for index, source in enumerate(sources):
        for step in ("5p", "1p"):
            folder = os.path.join(work, "%d_%s" % (index, step))
            os.makedirs(folder)
            jobs.append((source, step, folder))
    with ThreadPoolExecutor(int(os.environ.get("JOBS", "2"))) as pool:
        seconds = dict(zip([job[2] for job in jobs], pool.map(simulate, jobs)))

    worst = 0.0
    for index, source in enumerate(sources):
        bench = os.path.basename(os.path.dirname(os.path.normpath(source)))
        with open(os.path.join(source, "run.sp")) as handle:
            vdd = VDD.findall(handle.read())[-1]
        coarse = figures(bench, os.path.join(work, "%d_5p" % index), vdd)
        fine = figures(bench, os.path.join(work, "%d_1p" % index), vdd)
        print("%s: 5 ps step %.0f s, 1 ps step %.0f s (one ngspice thread each)"
              % (source, seconds[os.path.join(work, "%d_5p" % index)], seconds[os.path.join(work, "%d_1p" % index)]))
        for name in coarse:
            difference = coarse[name] - fine[name]
            print("  %-12s %12.4f %12.4f %+9.4f" % (name, coarse[name], fine[name], difference))
            if name.endswith("_ps"):
                worst = max(worst, abs(difference))
    shutil.rmtree(work)
    print("largest difference of a ps figure: %.3f ps (tolerance %.1f ps)" % (worst, TOLERANCE_PS))
    return 0 if worst <= TOLERANCE_PS else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
