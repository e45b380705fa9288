"""Wiring capacitance of nets in an extracted netlist.

Run as: python3 studies/wiring.py build/extracted/CELL.spice NET [NET ...]

A net's wiring capacitance is the sum of every extracted wiring capacitor (the extractor's Cw
elements) with the net on either terminal, coupling to other signals included. Device
capacitance is not counted.
"""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from prairie.errors import DescriptionError  # noqa: E402
from prairie.units import parse_si  # noqa: E402


class WiringError(Exception):
    pass


def _value(text, line):
    try:
        return float(parse_si(text, "F"))
    except DescriptionError:
        raise WiringError("unreadable capacitance %r in: %s" % (text, line)) from None


def wiring(path, nets):
    """Farads of wiring on each net of nets."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise WiringError("cannot read %s: %s" % (path, error))
    totals = {net: 0.0 for net in nets}
    seen = {net: False for net in nets}
    capacitors = 0
    for line in lines:
        words = line.split()
        if not words:
            continue
        if not words[0].startswith(("Cw", "cw")):
            for net in nets:
                if net in words[1:]:
                    seen[net] = True
            continue
        if len(words) != 4:
            raise WiringError("a wiring capacitor needs two nets and a value: %s" % line)
        capacitors += 1
        value = _value(words[3], line)
        for net in set(words[1:3]) & set(nets):
            totals[net] += value
            seen[net] = True
    if not capacitors:
        raise WiringError("%s holds no wiring capacitor" % path)
    missing = [net for net in nets if not seen[net]]
    if missing:
        raise WiringError("%s has no net %s" % (path, ", ".join(missing)))
    return totals


def main(argv):
    if len(argv) < 3:
        sys.stderr.write("usage: python3 studies/wiring.py EXTRACTED.spice NET [NET ...]\n")
        return 2
    try:
        totals = wiring(argv[1], argv[2:])
    except WiringError as error:
        sys.stderr.write("wiring: %s\n" % error)
        return 1
    for net in argv[2:]:
        print("%-24s %8.2f fF" % (net, totals[net] * 1e15))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
