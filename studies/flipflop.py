"""Run as: JOBS=6 python3 studies/flipflop.py [--variants dcvs_ff dcvs_ff_out] [--corners tt ss ff]

Schematic study of the two flip-flops in clkgen on the phases bench, at codes 0 and 3.
"""
import argparse
import os
import re
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

# The study runs as a script from the checkout, so the library sits one folder up.
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from prairie.cells import clkgen  # noqa: E402
from prairie.measure import MeasureError, phases_figures, read  # noqa: E402
from prairie.netlist import spice  # noqa: E402

sys.path.insert(0, os.path.join(ROOT, "studies"))
from ngspice import CORNERS, RunError, header, run  # noqa: E402

VARIANTS = ("dcvs_ff", "dcvs_ff_out")
CODES = (0, 3)
BENCH = os.path.join(ROOT, "benches", "phases.sp")
FIGURES = ("gap12_ps", "gap21_ps", "fall_ps", "idd_ua", "duty1_pct", "duty2_pct", "tr_ps", "tf_ps")
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


# DECK
def bench_body(text, code):
    lines = text.splitlines()[1:]
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines or lines[-1].strip().lower() != ".end":
        raise RunError("%s does not end with .end" % BENCH)
    body, count = re.subn(r"^\.param code=\S+$", ".param code=%d" % code, "\n".join(lines[:-1]), flags=re.M)
    if count != 1:
        raise RunError("%s sets .param code %d times, expected once" % (BENCH, count))
    return body + "\n"


def stop_time(body):
    found = re.search(r"^\.tran\s+\S+\s+([0-9.]+)([fpnum]?)\s", body, re.M | re.I)
    if not found:
        raise RunError("no .tran stop time in %s" % BENCH)
    return float(found.group(1)) * SCALES[found.group(2).lower()]


def deck(variant, corner, code, text):
    return ("* clkgen phases with %s, %s, code %d\n" % (variant, corner, code) + header(corner)
            + bench_body(text, code) + "\n" + spice(clkgen(variant)) + "\n.end\n")


# RUN
def run_bench(body):
    """Run a deck built on the phases bench and return its waveform, which must reach the end of the run."""
    with tempfile.TemporaryDirectory(prefix="flipflop_") as folder:
        with open(os.path.join(folder, "deck.sp"), "w") as handle:
            handle.write(body)
        if "phases_runs = 1" not in run(folder):
            raise RunError("ngspice did not reach the end of the control block")
        data = read(os.path.join(folder, "phases.txt"))

    # A run cut short still leaves a readable waveform, and would still give figures.
    end = stop_time(body)
    if data["time"][-1] < end * (1 - 1e-6):
        raise RunError("the waveform stops at %.6g s, before the end of the run at %.6g s" % (data["time"][-1], end))
    return data


def simulate(job, text):
    variant, corner, code = job
    return figures(run_bench(deck(variant, corner, code, text)), CORNERS[corner][1])


def figures(data, vdd):
    values = {}
    for line in phases_figures(data, vdd):
        name, value = (part.strip() for part in line.split("="))
        values[name] = float(value)
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise RunError("phases_figures gave no %s" % ", ".join(missing))
    values["tr_minus_tf_ps"] = values["tr_ps"] - values["tf_ps"]
    return values


def attempt(job, text):
    try:
        return job, simulate(job, text), None
    except (RunError, MeasureError, OSError) as error:
        return job, None, str(error)


# TABLE
def table(rows):
    names = ("variant", "corner", "code") + FIGURES + ("tr_minus_tf_ps",)
    cells = [list(names)]
    for (variant, corner, code), values in rows:
        cells.append([variant, corner, str(code)] + ["%.1f" % values[name] for name in names[3:]])
    widths = [max(len(row[column]) for row in cells) for column in range(len(names))]
    lines = []
    for row in cells:
        text = [row[column].ljust(widths[column]) if column < 2 else row[column].rjust(widths[column])
                for column in range(len(names))]
        lines.append("  ".join(text))
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 studies/flipflop.py")
    parser.add_argument("--variants", nargs="+", choices=VARIANTS, default=list(VARIANTS))
    parser.add_argument("--corners", nargs="+", choices=list(CORNERS), default=list(CORNERS))
    options = parser.parse_args(argv)

    with open(BENCH) as handle:
        text = handle.read()
    jobs = [(variant, corner, code) for variant in options.variants for corner in options.corners for code in CODES]
    with ThreadPoolExecutor(int(os.environ.get("JOBS", "2"))) as pool:
        outcomes = list(pool.map(lambda job: attempt(job, text), jobs))

    rows = [(job, values) for job, values, _ in outcomes if values is not None]
    if rows:
        print(table(rows), flush=True)
    failures = [(job, error) for job, _, error in outcomes if error is not None]
    for (variant, corner, code), error in failures:
        print("FAILED %s %s code %d: %s" % (variant, corner, code, error), file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
