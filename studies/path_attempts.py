"""Run as: python3 studies/path_attempts.py [attempt ...]  (attempts 1, 2, 3 and slope; default all).

Schematic study of the delay path's supply shift. The bias is an ideal current source here, and
the slope attempt lets it fall with vdd, so none of these netlists is a product cell.
"""
import os
import re
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

# The study runs as a script from the checkout; its helpers sit beside it.
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from ngspice import CORNERS, header, run as run_deck  # noqa: E402


def mos(name, kind, d, g, s, w, l="0.13u"):
    bulk = "0" if kind == "n" else "vdd"
    return "XM%s %s %s %s %s sg13_lv_%smos w=%s l=%s ng=1\n" % (name, d, g, s, bulk, kind, w, l)


def inv(name, a, y, wn, wp):
    return mos("n" + name, "n", y, a, "0", wn) + mos("p" + name, "p", y, a, "vdd", wp)


def tg(name, a, y, code, selected, wn, wp):
    on, off = ("{vs}", "0") if selected else ("0", "{vs}")
    return ("VE%s e%s 0 %s\nVEB%s eb%s 0 %s\n" % (name, name, on, name, name, off)
            + mos("n" + name, "n", y, "e" + name, a, wn) + mos("p" + name, "p", y, "eb" + name, a, wp))


def front(ck_load="90f"):
    return ("VCLK clk 0 PULSE(0 {vs} 0.5n 333p 333p 167p 1n)\n" + inv("b1", "clk", "ab", "4u", "8u")
            + inv("b2", "ab", "ck", "6u", "12u") + "CCK ck 0 %s\n" % ck_load)


def pd_load():
    return "XL1 0 pd 0 0 sg13_lv_nmos w=14u l=0.13u ng=8\nXL2 0 pd 0 0 sg13_lv_nmos w=14u l=0.13u ng=8\n"


def chain(source):
    """Three units of two inverters from source, with the four taps: source and each unit's output."""
    text, taps, previous = "", [source], source
    for unit in range(3):
        text += inv("u%da" % unit, previous, "c%d" % unit, "1u", "2u") + inv("u%db" % unit, "c%d" % unit, "t%d" % unit, "1u", "2u")
        previous = "t%d" % unit
        taps.append(previous)
    return text, taps


# ATTEMPT 1: the plan's path (chain from ck, taps, NMOS-starved stage, NAND and inverter)
def attempt1(code, slope):
    text, taps = chain("ck")
    text = front() + text
    for index, tap in enumerate(taps):
        text += tg(str(index), tap, "mx", index, index == code, "0.6u", "1.2u")
    text += "IB vdd vb DC {11u*(1-%g*(vs-vnom))}\n" % slope + mos("ref", "n", "vb", "vb", "0", "1u", "0.5u")
    text += (mos("pre", "p", "s", "mx", "vdd", "1u") + mos("sw", "n", "s", "mx", "m", "2u")
             + "".join(mos("k%d" % finger, "n", "m", "vb", "0", "1u", "0.5u") for finger in range(6))
             + inv("out", "s", "dl", "0.6u", "1.2u"))
    text += (mos("na", "n", "pdb", "dl", "nm", "4u") + mos("nb", "n", "nm", "ck", "0", "4u")
             + mos("pa", "p", "pdb", "dl", "vdd", "4u") + mos("pb", "p", "pdb", "ck", "vdd", "4u"))
    return text + inv("o", "pdb", "pd", "6u", "14u") + pd_load()


# ATTEMPT 2: chain from the inverted clock, PMOS-starved stage, pd = NOR(dlb, ab)
def starved_pmos(source_fingers):
    text = "IB pref 0 DC {11u*(1-SLOPE*(vs-vnom))}\n" + mos("ref", "p", "pref", "pref", "vdd", "1u", "0.5u")
    text += "".join(mos("src%d" % finger, "p", "sp", "pref", "vdd", "1u", "0.5u") for finger in range(source_fingers))
    return text


def restore_nor():
    return (mos("nna", "n", "pd", "ab", "0", "3u") + mos("nnd", "n", "pd", "dlb", "0", "1u")
            + mos("pna", "p", "pn", "ab", "vdd", "8u") + mos("pnd", "p", "pd", "dlb", "pn", "8u"))


def attempt2(code, slope):
    text, taps = chain("ab")
    text = front() + text
    for index, tap in enumerate(taps):
        text += tg(str(index), tap, "mxb", index, index == code, "0.5u", "1u")
    text += starved_pmos(12).replace("SLOPE", "%g" % slope)
    text += mos("sw", "p", "s", "mxb", "sp", "2u") + mos("pre", "n", "s", "mxb", "0", "0.5u") + inv("det", "s", "dlb", "1u", "1u")
    return text + restore_nor() + pd_load()


# ATTEMPT 3: code as capacitance on the starved node (1 to 4 PMOS units through pass gates)
def attempt3(code, slope):
    text = front()
    text += starved_pmos(8).replace("SLOPE", "%g" % slope)
    text += mos("sw", "p", "s", "ab", "sp", "2u") + mos("pre", "n", "s", "ab", "0", "2u") + inv("det", "s", "dlb", "1u", "1u")
    for index in range(4):
        text += tg(str(index), "s", "cap%d" % index, index, index == code, "0.6u", "0.3u")
        text += "".join("XC%d_%d vdd cap%d vdd vdd sg13_lv_pmos w=1u l=1u ng=1\n" % (index, unit, index)
                        for unit in range(index + 1))
    return text + restore_nor() + pd_load()


ATTEMPTS = {"1": (attempt1, 0.0), "2": (attempt2, 0.0), "3": (attempt3, 0.0), "slope": (attempt3, 2.0)}
MEASURES = ("meas tran d trig v(ck) val={half} rise=3 targ v(pd) val={half} rise=3\n"
            "meas tran port trig v(clk) val={half} rise=3 targ v(pd) val={half} rise=3\n")


def run(builder, slope, corner, code, delta):
    vs = CORNERS[corner][1] + delta
    deck = ("* delay path attempt\n" + header(corner, "vnom") + ".param vs={vnom+%g}\nVDD vdd 0 {vs}\n" % delta
            + builder(code, slope) + ".tran 1p 4.6n\n.control\nrun\n" + MEASURES.replace("{half}", "%.6f" % (vs / 2))
            + ".endc\n.end\n")
    with tempfile.TemporaryDirectory() as folder:
        with open(os.path.join(folder, "deck.sp"), "w") as handle:
            handle.write(deck)
        printed = run_deck(folder, timeout=600, measures_may_fail=True)
    return {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", printed, re.M)}


def main(names):
    for name in names or list(ATTEMPTS):
        builder, slope = ATTEMPTS[name]
        jobs = [(corner, code, delta) for corner in CORNERS for code in range(4) for delta in (-0.025, 0.0, 0.025)]
        with ThreadPoolExecutor(int(os.environ.get("JOBS", "2"))) as pool:
            results = dict(zip(jobs, pool.map(lambda job: run(builder, slope, *job), jobs)))
        print("attempt %s" % name)
        for corner in CORNERS:
            cells = []
            for code in range(4):
                low, middle, high = (results[(corner, code, delta)] for delta in (-0.025, 0.0, 0.025))
                if all("port" in run_result for run_result in (low, high)) and "d" in middle:
                    cells.append("D%d %4.0f ps %+.2f ps/mV" % (code, middle["d"] * 1e12, (high["port"] - low["port"]) * 1e12 / 50))
                else:
                    cells.append("D%d pd does not rise" % code)
            print("  %s  %s" % (corner, " | ".join(cells)))


if __name__ == "__main__":
    main(sys.argv[1:])
