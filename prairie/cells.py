from .description import Cell, Instance, Pin, Res
from .gates import NMOS, PMOS, inv, nand2, nmos, nor2, pmos, transmission_gate
from .primitives import current_mirror, delay_chain, inverter, matched_pair


# CLOCK BUFFER

def clkbuf():
    """Two inverters that sharpen the 333 ps input edge into the one internal clock node."""
    devices = inv("1", "a", "ab", ("2u", 1), ("2u", 2)) + inv("2", "ab", "y", ("2u", 3), ("2u", 6))
    return Cell("clkbuf", [Pin("a", "in"), Pin("y", "out"), Pin("vdd", "power"), Pin("vss", "ground")], devices)


# DELAY PATH

def decoder2():
    """2 to 4 one-hot decoder with complements for the transmission gates."""
    devices = inv("s0", "sel0", "sel0b", "0.3u", "0.6u") + inv("s1", "sel1", "sel1b", "0.3u", "0.6u")
    inputs = (("sel1", "sel0"), ("sel1", "sel0b"), ("sel1b", "sel0"), ("sel1b", "sel0b"))
    for code, (high, low) in enumerate(inputs):
        devices += nor2("N%d" % code, high, low, "en%d" % code, "0.3u", "0.6u")
        devices += inv("E%d" % code, "en%d" % code, "enb%d" % code, "0.3u", "0.6u")
    pins = [Pin("sel0", "in"), Pin("sel1", "in")]
    pins += [Pin("en%d" % code, "out") for code in range(4)] + [Pin("enb%d" % code, "out") for code in range(4)]
    return Cell("decoder2", pins + [Pin("vdd", "power"), Pin("vss", "ground")], devices)


def tap_select():
    devices = []
    for code in range(4):
        devices += transmission_gate("T%d" % code, "t%d" % code, "y", "en%d" % code, "enb%d" % code, "0.6u", "1.2u")
    pins = [Pin("t%d" % code, "in") for code in range(4)]
    pins += [Pin("en%d" % code, "in") for code in range(4)] + [Pin("enb%d" % code, "in") for code in range(4)]
    return Cell("tap_select", pins + [Pin("y", "out"), Pin("vdd", "power"), Pin("vss", "ground")], devices)


def chain():
    return delay_chain("chain", "1u", "2u", 3)


def sink_mirror():
    return current_mirror("sink_mirror", NMOS, "1u", "0.5u", 1, 6)


def starved_stage():
    """Current-starved inverter whose falling edge runs at the mirrored bias current, then a restoring inverter."""
    devices = [pmos("MPPRE", "s", "a", "vdd", "1u"), nmos("MNSW", "s", "a", "m", "2u")]
    devices += inv("OUT", "s", "y", "0.6u", "1.2u")
    mirror = Instance("MIR", sink_mirror(), ("m", "ibias", "vss", "vss"))
    pins = [Pin("a", "in"), Pin("ibias", "inout"), Pin("y", "out"), Pin("vdd", "power"), Pin("vss", "ground")]
    return Cell("starved_stage", pins, devices, (mirror,))


def bias():
    """Cascoded beta multiplier on rppd with a start-up; ibias sources the mirrored loop current."""
    devices = [
        nmos("M1", "vbn", "vbn", "vss", ("1u", 2), l="0.5u"),
        nmos("M2", "nd", "vbn", "ns", ("1u", 12), l="0.5u"),
        nmos("M6", "vbp", "vc", "nd", ("6u", 4), l="0.5u"),
        pmos("M3", "vbp", "vbp", "vdd", ("2u", 2), l="0.5u"),
        pmos("M4", "vc", "vbp", "vdd", ("3.5u", 4), l="2u"),
        pmos("M5", "nd", "vbp", "vdd", "1.2u", l="0.15u"),
        pmos("M7", "ibias", "vbp", "vdd", ("2u", 2), l="0.5u"),
        Res("R1", "rppd", "0.5u", "1.205u", 3, "ns", "vss", "vss"),
        Res("R2", "rppd", "0.5u", "1.865u", 7, "vc", "vbn", "vss"),
        pmos("S1", "x", "vbn", "vdd", "0.15u", l="6u"),
        nmos("S2", "vbp", "x", "vc", "0.5u", l="0.5u"),
        nmos("S3", "x", "vbn", "vss", "0.5u", l="0.5u"),
    ]
    return Cell("bias", [Pin("ibias", "out"), Pin("vdd", "power"), Pin("vss", "ground")], devices)


def restore():
    """pd = dl AND clk: the release follows clk falling through the NAND and one inverter."""
    devices = nand2("R", "dl", "clk", "pdb", ("2u", 1), ("2u", 1)) + inv("O", "pdb", "pd", ("2u", 3), ("2u", 6))
    pins = [Pin("dl", "in"), Pin("clk", "in"), Pin("pd", "out"), Pin("vdd", "power"), Pin("vss", "ground")]
    return Cell("restore", pins, devices)


def delay_path():
    enables = tuple("en%d" % code for code in range(4)) + tuple("enb%d" % code for code in range(4))
    instances = (
        Instance("DEC", decoder2(), ("sel0", "sel1") + enables + ("vdd", "vss")),
        Instance("CH", chain(), ("clk", "t1", "t2", "t3", "vdd", "vss")),
        Instance("SEL", tap_select(), ("clk", "t1", "t2", "t3") + enables + ("mx", "vdd", "vss")),
        Instance("BIAS", bias(), ("ibias", "vdd", "vss")),
        Instance("ST", starved_stage(), ("mx", "ibias", "dl", "vdd", "vss")),
        Instance("RES", restore(), ("dl", "clk", "pd", "vdd", "vss")),
    )
    pins = [Pin("clk", "in"), Pin("sel0", "in"), Pin("sel1", "in"), Pin("pd", "out"),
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
        clkbuf(), decoder2(), tap_select(), chain(), sink_mirror(), starved_stage(), bias(), restore(),
        delay_path(),
    ]


def by_name(name):
    for cell in library():
        if cell.name == name:
            return cell
    raise KeyError("no cell named %r" % name)
