"""Run as: python3 studies/tap_chain.py PATH [--chain NAME] [--corners tt,ss,ff]

The chain of a tap path alone: its input is the inverted clock of clkbuf with the bench's stand-in
loads, and each tap carries the path's tap selector. The taps t0 to t3 rise as the input falls.
Prints D at each tap from the chain's input at vdd/2, the duty that equation (1) predicts per code
from that D alone (the rest of the path is left out, so only the steps carry over), and each tap's
shift against the supply, from clk at half its amplitude.
"""
import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from ngspice import CORNERS, header, run  # noqa: E402

from prairie.duty import predicted  # noqa: E402
from prairie.measure import delays, greatest, read, shift_per_mv  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TAPS = ("t0", "t1", "t2", "t3")
STEP = 0.025
START = 2e-9

BENCH = """VDD vdd 0 {vs}
VSS vss 0 0
VCLK clk 0 PULSE(0 {vs} 0.5n 333p 333p 167p 1n)
XBUF clk a ck vdd vss clkbuf
CCK ck 0 15f
CCKB a 0 55f
XCHAIN %(ports)s %(chain)s
XSEL t0 t1 t2 t3 vdd 0 0 0 0 vdd vdd vdd y vdd vss tap_select
%(bias)s
.tran 1p 6n
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
foreach delta -0.025 0 0.025
  alterparam dv=$delta
  reset
  run
  wrdata chain_{$delta}.txt v(clk) v(a) v(t0) v(t1) v(t2) v(t3)
  destroy all
end
echo "chain_runs = 3"
.endc
.end
"""


def chain_ports(netlist, chain):
    found = re.search(r"^\.subckt\s+%s\s+([^\n]*)$" % re.escape(chain), netlist, re.M | re.I)
    if not found:
        raise SystemExit("no subcircuit %s in the path file" % chain)
    return found.group(1).split()


def deck(path, chain, corner):
    with open(path) as handle:
        netlist = handle.read()
    ports = chain_ports(netlist, chain)
    known = {"a", "vdd", "vss"} | set(TAPS)
    extra = [port for port in ports if port not in known]
    if len(extra) > 1:
        raise SystemExit("%s has ports %s beyond a, taps and supplies; one bias port at most" % (chain, extra))
    # A bias port gets the library's bias through the mirror's reference, as in the path.
    bias = "XBIAS %s vdd vss bias\nXMIR vdd %s vdd vdd source_mirror" % (extra[0], extra[0]) if extra else ""
    body = BENCH % {"ports": " ".join(ports), "chain": chain, "bias": bias}
    return "\n".join(["* tap chain alone", header(corner, "vnom"), ".param dv=0 vs={vnom+dv}",
                      ".include %s" % os.path.join(ROOT, "build", "prairie.spice"), ".include %s" % os.path.abspath(path),
                      body])


def measure(folder, vdd):
    runs = {delta: read(os.path.join(folder, "chain_%g.txt" % delta)) for delta in (-STEP, 0.0, STEP)}
    nominal = runs[0.0]
    taps = []
    for tap in TAPS:
        delay = greatest(delays(nominal["time"], nominal["v(a)"], nominal["v(%s)" % tap], vdd / 2, vdd / 2,
                                "fall", "rise", START), "D at %s" % tap)
        edges = []
        for delta in (-STEP, STEP):
            run_data, half = runs[delta], (vdd + delta) / 2
            edges.append(delays(run_data["time"], run_data["v(clk)"], run_data["v(%s)" % tap], half, half,
                                "rise", "rise", START))
        count = min(len(edges[0]), len(edges[1]))
        shift = shift_per_mv(edges[0][:count], edges[1][:count], vdd - STEP, vdd + STEP)
        taps.append((delay, float(shift[abs(shift).argmax()])))
    return taps


def corner_run(path, chain, corner, folder):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "deck.sp"), "w") as handle:
        handle.write(deck(path, chain, corner))
    printed = run(folder, timeout=1800)
    if "chain_runs = 3" not in printed:
        raise SystemExit("%s at %s: the deck did not finish" % (chain, corner))
    return measure(folder, CORNERS[corner][1])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="studies/tap_chain.py")
    parser.add_argument("path")
    parser.add_argument("--chain")
    parser.add_argument("--corners", default="tt,ss,ff")
    parser.add_argument("--folder", default=os.path.join(ROOT, "build", "studies", "tap_chain"))
    options = parser.parse_args(argv)
    stem = os.path.splitext(os.path.basename(options.path))[0]
    chain = options.chain or "tap_chain_" + stem.split("_", 1)[-1]
    corners = options.corners.split(",")
    with ThreadPoolExecutor(int(os.environ.get("JOBS", "3"))) as pool:
        results = dict(zip(corners, pool.map(
            lambda corner: corner_run(options.path, chain, corner, os.path.join(options.folder, chain, corner)), corners)))

    # REPORT
    print("%s: D from the chain's input at vdd/2; duty from equation (1) on the chain's D alone" % chain)
    print("corner  code   D (ps)  unit (ps)  duty (%)  step (pts)  tap shift from clk (ps/mV)")
    for corner in corners:
        previous = None
        for code, (delay, shift) in enumerate(results[corner]):
            unit = step = ""
            if code:
                unit = "%.1f" % ((delay - previous) * 1e12)
                step = "%.2f" % (predicted(delay) - predicted(previous))
            print("%-6s  %4d  %7.1f  %9s  %8.2f  %10s  %+.3f" % (corner, code, delay * 1e12, unit, predicted(delay), step,
                                                                  shift * 1e12))
            previous = delay


if __name__ == "__main__":
    main()
