from .description import Cell, Instance, Pin, Res
from .gates import NMOS, PMOS, inv, nand2, nmos, nor2, pmos, transmission_gate
from .primitives import current_mirror, delay_chain, inverter, matched_pair


# CLOCK BUFFER

def clkbuf():
    """Two inverters that sharpen the 333 ps input edge; yb is the inverted clock between them."""
    devices = inv("1", "a", "yb", ("2u", 2), ("2u", 4)) + inv("2", "yb", "y", ("2u", 3), ("2u", 6))
    pins = [Pin("a", "in"), Pin("yb", "out"), Pin("y", "out"), Pin("vdd", "power"), Pin("vss", "ground")]
    return Cell("clkbuf", pins, devices)


# DELAY PATH

def decoder2():
    """2-bit thermometer decoder: th1, th2 and th3 are high for codes of at least 1, 2 and 3."""
    devices = nor2("A", "sel0", "sel1", "thb1", "0.3u", "0.6u") + inv("A", "thb1", "th1", "0.3u", "0.6u")
    devices += inv("B1", "sel1", "thb2", "0.3u", "0.6u") + inv("B2", "thb2", "th2", "0.3u", "0.6u")
    devices += nand2("C", "sel0", "sel1", "thb3", "0.3u", "0.6u") + inv("C", "thb3", "th3", "0.3u", "0.6u")
    pins = [Pin("sel0", "in"), Pin("sel1", "in")]
    pins += [Pin("th%d" % level, "out") for level in (1, 2, 3)] + [Pin("thb%d" % level, "out") for level in (1, 2, 3)]
    return Cell("decoder2", pins + [Pin("vdd", "power"), Pin("vss", "ground")], devices)


def cap_select():
    """Three equal transmission gates, each adding one equal PMOS capacitor bank to the starved
    node s when its thermometer level is set, so the delay rises by one step a code."""
    devices = []
    for level in (1, 2, 3):
        devices += [pmos("MC%d" % level, "vdd", "c%d" % level, "vdd", ("1u", 3), l="0.5u")]
    for level in (1, 2, 3):
        devices += transmission_gate("T%d" % level, "s", "c%d" % level, "th%d" % level, "thb%d" % level, "0.6u", "0.3u")
    pins = [Pin("s", "inout")] + [Pin("th%d" % level, "in") for level in (1, 2, 3)]
    pins += [Pin("thb%d" % level, "in") for level in (1, 2, 3)]
    return Cell("cap_select", pins + [Pin("vdd", "power"), Pin("vss", "ground")], devices)


def chain():
    return delay_chain("chain", "1u", "2u", 3)


def source_mirror():
    return current_mirror("source_mirror", PMOS, "1u", "0.5u", 1, 16)


def starved_stage():
    """s is held low while a is high; when a falls, s charges from the mirrored source sp.

    Only this edge is starved. The detector inverter gives yb, falling D after a falls.
    """
    devices = [pmos("MPSW", "s", "a", "sp", ("2u", 2)), nmos("MNPRE", "s", "a", "vss", "2u")]
    devices += inv("DET", "s", "yb", "2u", "2u")
    pins = [Pin("a", "in"), Pin("sp", "inout"), Pin("s", "inout"), Pin("yb", "out"),
            Pin("vdd", "power"), Pin("vss", "ground")]
    return Cell("starved_stage", pins, devices)


def bias():
    """Cascoded beta multiplier on rppd with a start-up; ibias sinks the mirrored loop current."""
    devices = [
        nmos("M1", "vbn", "vbn", "vss", ("1u", 2), l="0.5u"),
        nmos("M2", "nd", "vbn", "ns", ("1u", 12), l="0.5u"),
        nmos("M6", "vbp", "vc", "nd", ("6u", 4), l="0.5u"),
        pmos("M3", "vbp", "vbp", "vdd", ("2u", 2), l="0.5u"),
        pmos("M4", "vc", "vbp", "vdd", ("3.5u", 4), l="2u"),
        pmos("M5", "nd", "vbp", "vdd", "1.2u", l="0.15u"),
        nmos("M7", "ibias", "vbn", "vss", ("1u", 2), l="0.5u"),
        Res("R1", "rppd", "0.5u", "1.205u", 3, "ns", "vss", "vss"),
        Res("R2", "rppd", "0.5u", "1.865u", 7, "vc", "vbn", "vss"),
        pmos("S1", "x", "vbn", "vdd", "0.15u", l="6u"),
        nmos("S2", "vbp", "x", "vc", "0.5u", l="0.5u"),
        nmos("S3", "x", "vbn", "vss", "0.5u", l="0.5u"),
    ]
    return Cell("bias", [Pin("ibias", "inout"), Pin("vdd", "power"), Pin("vss", "ground")], devices)


def restore():
    """pd = NOR(dlb, clkb): pd rises when the delayed edge arrives while the clock is high, and
    falls one gate after clkb rises, which is as soon as the sharpened clock itself falls."""
    devices = [nmos("MNCK", "pd", "clkb", "vss", ("1.5u", 2)), nmos("MNDL", "pd", "dlb", "vss", "1u"),
               pmos("MPCK", "pm", "clkb", "vdd", ("2u", 4)), pmos("MPDL", "pd", "dlb", "pm", ("2u", 4))]
    pins = [Pin("dlb", "in"), Pin("clkb", "in"), Pin("pd", "out"), Pin("vdd", "power"), Pin("vss", "ground")]
    return Cell("restore", pins, devices)


def delay_path():
    enables = tuple("th%d" % level for level in (1, 2, 3)) + tuple("thb%d" % level for level in (1, 2, 3))
    # blocks that share fast nets sit side by side; the mirror and the bias, joined by slow nodes, go last
    instances = (
        Instance("DEC", decoder2(), ("sel0", "sel1") + enables + ("vdd", "vss")),
        Instance("SEL", cap_select(), ("s",) + enables + ("vdd", "vss")),
        Instance("ST", starved_stage(), ("clkb", "sp", "s", "dlb", "vdd", "vss")),
        Instance("RES", restore(), ("dlb", "clkb", "pd", "vdd", "vss")),
        Instance("MIR", source_mirror(), ("sp", "ibias", "vdd", "vdd")),
        Instance("BIAS", bias(), ("ibias", "vdd", "vss")),
    )
    pins = [Pin("clkb", "in"), Pin("sel0", "in"), Pin("sel1", "in"), Pin("pd", "out"),
            Pin("vdd", "power"), Pin("vss", "ground")]
    return Cell("delay_path", pins, (), instances)


def library():
    """Every cell that the views are built for, in build order."""
    return [
        inverter("inv_min", nmos=[("0.15u", "0.13u", 1)], pmos=[("0.3u", "0.13u", 1)]),
        inverter("inv_out", nmos=[("1.75u", "0.13u", 8)], pmos=[("3.5u", "0.13u", 8)]),
        inverter("inv_stack2", nmos=[("1u", "0.13u", 1), ("1u", "0.13u", 1)],
                 pmos=[("2u", "0.13u", 1), ("2u", "0.13u", 1)]),
        matched_pair("pair_n", NMOS, "1u", "0.5u", 4, "common_centroid"),
        matched_pair("xpair_p", PMOS, "2u", "0.13u", 2, "interdigitated", cross_coupled=True),
        clkbuf(), decoder2(), cap_select(), chain(), source_mirror(), starved_stage(), bias(), restore(),
        delay_path(),
    ]


def by_name(name):
    for cell in library():
        if cell.name == name:
            return cell
    raise KeyError("no cell named %r" % name)
