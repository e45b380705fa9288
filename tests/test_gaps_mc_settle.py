import os
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "studies"))
from ngspice import header, run  # noqa: E402
from step_check import changed  # noqa: E402

from prairie.measure import gaps_mc_figures, read  # noqa: E402

BLOCK = os.path.join(ROOT, "build", "spice", "clkgen.spice")
SEED = 1


def simulate(job):
    folder, stop = job
    with open(os.path.join(ROOT, "benches", "gaps_mc.sp")) as handle:
        title, body = handle.read().split("\n", 1)
    shutil.copy(BLOCK, folder)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(title + "\n" + header("tt", seed=SEED) + ".include clkgen.spice\n" + changed(body, stop=stop))
    run(folder, "run.sp")
    return {line.split(" = ")[0]: float(line.split(" = ")[1])
            for line in gaps_mc_figures(read(os.path.join(folder, "gaps_mc.txt")), 1.2)}


def test_short_run_gaps_agree_with_the_phases_time(tmp_path):
    # The schematic block, one mismatch sample: the least gaps over every cycle after the release, of
    # the bench's own run and of a run as long as the phases bench's 67.5 ns, so that the cycles past
    # the bench's end give no smaller gap.
    assert os.path.exists(BLOCK), "build/spice/clkgen.spice is missing: make views first"
    jobs = []
    for name, stop in (("short", None), ("long", "67.5n")):
        (tmp_path / name).mkdir()
        jobs.append((str(tmp_path / name), stop))
    with ThreadPoolExecutor(2) as pool:
        short, long = pool.map(simulate, jobs)
    for name in ("gap12_ps", "gap21_ps"):
        assert short[name] == pytest.approx(long[name], abs=1.0)
