from .description import Cell, GuardRing, Instance, Pin, Res, Rows, Unit
from .gates import NMOS, PMOS, inv, nand2, nmos, nor2, nor3, pmos
from .primitives import current_mirror, inverter, matched_pair, tapped_chain


# CLOCK BUFFER

def clkbuf():
    """Two inverters that sharpen the 333 ps input edge; yb is the inverted clock between them."""
    devices = inv("1", "a", "yb", ("2u", 4), ("2u", 8)) + inv("2", "yb", "y", "2u", "4u")
    pins = [Pin("a", "in"), Pin("yb", "out"), Pin("y", "out"), Pin("vdd", "power"), Pin("vss", "ground")]
    return Cell("clkbuf", pins, devices)


# DELAY PATH

def decoder2():
    """2-bit thermometer decoder with active-low outputs: thb1, thb2 and thb3 are low for codes of
    at least 1, 2 and 3."""
    devices = nor2("A", "sel0", "sel1", "thb1", "0.3u", "0.6u") + inv("B", "sel1", "thb2", "0.3u", "0.6u")
    devices += nand2("C", "sel0", "sel1", "thb3", "0.3u", "0.6u")
    pins = [Pin("sel0", "in"), Pin("sel1", "in")] + [Pin("thb%d" % level, "out") for level in (1, 2, 3)]
    return Cell("decoder2", pins + [Pin("vdd", "power"), Pin("vss", "ground")], devices)


def decoder_onehot():
    """2-bit one-hot decoder: e0 to e3 are high for codes 0 to 3, with their complements."""
    devices = inv("I0", "sel0", "s0b", "0.3u", "0.6u") + inv("I1", "sel1", "s1b", "0.3u", "0.6u")
    inputs = (("s0b", "s1b"), ("sel0", "s1b"), ("s0b", "sel1"), ("sel0", "sel1"))
    for code, (low, high) in enumerate(inputs):
        devices += nand2(str(code), low, high, "eb%d" % code, "0.6u", "0.6u")
        devices += inv("E%d" % code, "eb%d" % code, "e%d" % code, "0.3u", "0.6u")
    pins = [Pin("sel0", "in"), Pin("sel1", "in")]
    pins += [Pin("e%d" % code, "out") for code in range(4)] + [Pin("eb%d" % code, "out") for code in range(4)]
    return Cell("decoder_onehot", pins + [Pin("vdd", "power"), Pin("vss", "ground")], devices)


def tap_select():
    """A tri-state inverter on each tap, enabled by its code, so every tap carries the same gate
    load whether it is selected or not; y is the selected tap inverted.

    The PMOS stacks are wide because the rise of y resets the starved stage, and at ss a late
    reset let pd pulse as the clock rose.
    """
    devices = []
    for tap in range(4):
        enable, disable, inner_p, inner_n = "e%d" % tap, "eb%d" % tap, "p%d" % tap, "n%d" % tap
        devices += [pmos("MPE%d" % tap, inner_p, disable, "vdd", "4u"), nmos("MNE%d" % tap, inner_n, enable, "vss", "3u"),
                    pmos("MPT%d" % tap, "y", "t%d" % tap, inner_p, "4u"), nmos("MNT%d" % tap, "y", "t%d" % tap, inner_n, "3u")]
    pins = [Pin("t%d" % tap, "in") for tap in range(4)]
    pins += [Pin("e%d" % tap, "in") for tap in range(4)] + [Pin("eb%d" % tap, "in") for tap in range(4)]
    return Cell("tap_select", pins + [Pin("y", "out"), Pin("vdd", "power"), Pin("vss", "ground")], devices)


def chain():
    """The tap path's chain: clkb to t0, then three units of two 2/4 um inverters."""
    return tapped_chain("chain", "2u", "4u", 3)


def source_mirror():
    return current_mirror("source_mirror", PMOS, "1u", "0.5u", 1, 16)


def starved_stage():
    """s is held low while a is high; when a falls, s charges from the mirrored source sp.

    Only this edge is starved. The detector inverter gives yb, falling D after a falls.
    """
    devices = [pmos("MPSW", "s", "a", "sp", ("2u", 2)), nmos("MNPRE", "s", "a", "vss", "2u")]
    devices += inv("DET", "s", "yb", "3u", "3u")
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
    devices = [nmos("MNCK", "pd", "clkb", "vss", ("2u", 4)), nmos("MNDL", "pd", "dlb", "vss", "1u"),
               pmos("MPCK", "pm", "clkb", "vdd", ("2u", 12)), pmos("MPDL", "pd", "dlb", "pm", ("2u", 8))]
    pins = [Pin("dlb", "in"), Pin("clkb", "in"), Pin("pd", "out"), Pin("vdd", "power"), Pin("vss", "ground")]
    return Cell("restore", pins, devices)


def ramp_stage():
    """The steered ramp on s. The source is always on: while clkb is high the clamp takes its
    current and holds s low, and when clkb falls s ramps up until the detector, skewed low,
    switches. Each bank is a PMOS capacitor on s whose far plate an inverter drives, to vdd while
    the bank is on and to vss while it is off, so no bank node floats."""
    devices = [pmos("MPDEC", "vdd", "ibias", "vdd", ("2u", 4), l="2u"),  # holds ibias against s through overlap
               pmos("MPREF", "ibias", "ibias", "vdd", "4u", l="0.5u"),
               pmos("MPSRC", "s", "ibias", "vdd", ("4u", 10), l="0.5u"),
               pmos("MPDET", "dlb", "s", "vdd", "1.3u"),
               nmos("MNCLAMP", "s", "clkb", "vss", ("2u", 2)), nmos("MNDET", "dlb", "s", "vss", ("2u", 4))]
    for level in (1, 2, 3):
        bank = "b%d" % level
        devices += [pmos("MC%d" % level, bank, "s", bank, "1.2u", l="0.5u")]
        devices += inv("B%d" % level, "thb%d" % level, bank, "0.5u", "1u")
    pins = [Pin("clkb", "in")] + [Pin("thb%d" % level, "in") for level in (1, 2, 3)]
    pins += [Pin("ibias", "inout"), Pin("dlb", "out"), Pin("vdd", "power"), Pin("vss", "ground")]
    # the source's reference in the middle of its outputs, in a tier of their own over the rest
    logic = [device.name for device in devices if device.name not in ("MPREF", "MPSRC")]
    mirror = Rows((), (Unit("MPSRC", 5), Unit("MPREF", 1), Unit("MPSRC", 5)))
    return Cell("ramp_stage", pins, devices, tiers=_tiers(devices, logic) + (mirror,), quiet=("s",))


def delay_path():
    """The steered ramp (ramp7b of the path study, doc/delay_path.md)."""
    enables = tuple("thb%d" % level for level in (1, 2, 3))
    # blocks that share fast nets sit side by side; the bias, joined by a slow node, goes last
    instances = (
        Instance("DEC", decoder2(), ("sel0", "sel1") + enables + ("vdd", "vss")),
        Instance("ST", ramp_stage(), ("clkb",) + enables + ("ibias", "dlb", "vdd", "vss")),
        Instance("RES", restore(), ("dlb", "clkb", "pd", "vdd", "vss")),
        Instance("BIAS", bias(), ("ibias", "vdd", "vss")),
    )
    pins = [Pin("clkb", "in"), Pin("sel0", "in"), Pin("sel1", "in"), Pin("pd", "out"),
            Pin("vdd", "power"), Pin("vss", "ground")]
    floorplan = (("ST", "DEC"), ("ST", "RES"), ("BIAS",))
    return Cell("delay_path", pins, (), instances, floorplan=floorplan)


def delay_path_taps():
    """The specification's tap path (studies/paths/taps_plain.sp) with the ports of delay_path."""
    enables = tuple("e%d" % code for code in range(4)) + tuple("eb%d" % code for code in range(4))
    taps = tuple("t%d" % tap for tap in range(4))
    instances = (
        Instance("DEC", decoder_onehot(), ("sel0", "sel1") + enables + ("vdd", "vss")),
        Instance("CHAIN", chain(), ("clkb",) + taps + ("vdd", "vss")),
        Instance("SEL", tap_select(), taps + enables + ("y", "vdd", "vss")),
        Instance("ST", starved_stage(), ("y", "sp", "s", "dlb", "vdd", "vss")),
        Instance("RES", restore(), ("dlb", "clkb", "pd", "vdd", "vss")),
        Instance("MIR", source_mirror(), ("sp", "ibias", "vdd", "vdd")),
        Instance("BIAS", bias(), ("ibias", "vdd", "vss")),
    )
    pins = [Pin("clkb", "in"), Pin("sel0", "in"), Pin("sel1", "in"), Pin("pd", "out"),
            Pin("vdd", "power"), Pin("vss", "ground")]
    floorplan = (("BIAS",), ("MIR", "ST", "SEL"), ("DEC", "RES", "CHAIN"))
    return Cell("delay_path_taps", pins, (), instances, floorplan=floorplan)


# CLOCK INPUT, RESET AND FLIP-FLOP

def clkin():
    """clk to the sharpened clock ck, through yb. A NAND in the second stage holds ck high while
    rs is high, which stops the slave of dcvs_ff in reset; yb keeps running for the path and the
    retiming."""
    devices = inv("1", "a", "yb", ("3u", 2), ("3u", 4)) + inv("R", "rs", "run", "1u", "2u")
    devices += [nmos("MN2a", "y", "yb", "n2", ("3u", 4)), nmos("MN2b", "n2", "run", "vss", ("3u", 4)),
                pmos("MP2a", "y", "yb", "vdd", ("3u", 4)), pmos("MP2b", "y", "run", "vdd", "1u")]
    pins = [Pin("a", "in"), Pin("rs", "in"), Pin("yb", "out"), Pin("y", "out"),
            Pin("vdd", "power"), Pin("vss", "ground")]
    return Cell("clkin", pins, devices)


def rsync():
    """Retimes the release of rst to a rising edge of the clock. x is set while the clock is low,
    and passes to rn while it is high, so rs falls only while the clock is high."""
    devices = inv("F", "ckb", "ckf", "0.5u", "1u")
    devices += [pmos("MPX1", "x1", "rst", "vdd", "1u"), pmos("MPX2", "x", "ckf", "x1", "1u"),
                nmos("MNXC", "x", "rst", "vss", "1u")]
    devices += inv("X", "x", "xb", "0.5u", "1u")
    devices += [pmos("MPXK", "x", "xb", "vdd", "0.3u", l="0.5u"), nmos("MNXK", "x", "xb", "vss", "0.3u", l="0.5u")]
    devices += [pmos("MPR1", "r1", "xb", "vdd", ("2u", 2)), pmos("MPR2", "rn", "ckb", "r1", ("2u", 2)),
                nmos("MNRC", "rn", "rst", "vss", "2u")]
    devices += inv("S", "rn", "rs", ("2u", 2), ("4u", 2))
    devices += [pmos("MPRK", "rn", "rs", "vdd", "0.3u", l="0.5u"), nmos("MNRK", "rn", "rs", "vss", "0.3u", l="0.5u")]
    pins = [Pin("rst", "in"), Pin("ckb", "in"), Pin("rs", "out"), Pin("vdd", "power"), Pin("vss", "ground")]
    return Cell("rsync", pins, devices)


def _master():
    """N-type DCVS master: evaluates while ck is high, from the phases fed back to its inputs.

    Its loads are cross-coupled inverters, the paper's semi-static form, so m and mb are driven
    while ck is low and a rising phase cannot couple into a floating node. rs holds it with m
    high, so the first phase after a release is phi1."""
    return [
        pmos("MPMA", "m", "mb", "vdd", "2u"), pmos("MPMB", "mb", "m", "vdd", "2u"),
        nmos("MNMA", "m", "phi1", "t", ("2u", 2)), nmos("MNMB", "mb", "phi2", "t", ("2u", 2)),
        nmos("MNT", "t", "ck", "vss", ("2u", 4)),
        nmos("MNKA", "m", "mb", "vss", "1u"), nmos("MNKB", "mb", "m", "vss", "1u"),
        nmos("MNRS", "mb", "rs", "vss", ("2u", 2)),
    ]


def _divided_outputs():
    return nor2("O2", "mb", "rs", "clk2", "1u", "2u") + inv("O2N", "clk2", "clk2_b", "1u", "2u")


def _ff_pins(inverted_clock):
    names = ("ck", "ckb") if inverted_clock else ("ck",)
    pins = [Pin(name, "in") for name in names + ("pd", "rs")]
    pins += [Pin(name, "out") for name in ("phi1", "phi2", "clk2", "clk2_b")]
    return pins + [Pin("vdd", "power"), Pin("vss", "ground")]


def dcvs_ff():
    """Negative-edge DCVS flip-flop wired as a divide-by-two (Karlsson paper, sections 3 and 3.1).

    The P-type slave pulls a phase up through a clocked stack while ck is low, and pd pulls both
    phases down, which gives the third state. ck is held high in reset, which stops the slave.
    """
    devices = _master()
    devices += inv("G1", "m", "g1", "2u", "4u") + inv("G2", "mb", "g2", "2u", "4u")
    devices += [
        pmos("MPD1", "u1", "g1", "vdd", ("4u", 8)), pmos("MPC1", "phi1", "ck", "u1", ("4u", 8)),
        pmos("MPD2", "u2", "g2", "vdd", ("4u", 8)), pmos("MPC2", "phi2", "ck", "u2", ("4u", 8)),
        nmos("MNP1", "phi1", "pd", "vss", ("1.75u", 8)), nmos("MNP2", "phi2", "pd", "vss", ("1.75u", 8)),
        nmos("MNR1", "phi1", "rs", "vss", "1u"), nmos("MNR2", "phi2", "rs", "vss", "1u"),
    ]
    devices += _divided_outputs()
    names = [device.name for device in devices]
    split = names.index("MPD2")
    return Cell("dcvs_ff", _ff_pins(False), devices, tiers=_tiers(devices, names[:split], names[split:]))


def _tiers(devices, *groups):
    """Rows of each tier from groups of device names, in order; P devices on the P side."""
    by_name = {device.name: device for device in devices}
    tiers = []
    for names in groups:
        units = [Unit(name, by_name[name].fingers) for name in names]
        tiers.append(Rows(tuple(unit for unit in units if by_name[unit.device].polarity != "p"),
                          tuple(unit for unit in units if by_name[unit.device].polarity == "p")))
    return tuple(tiers)


def dcvs_ff_out():
    """The same flip-flop with a small slave that drives one output PMOS a phase.

    The slave is a NAND of ckb and an enable, so only small devices are clocked and the phase's
    rise needs one device instead of a stack. The falling edge comes from pd through the output
    pull-down. A phase is enabled only while the other is low, and a clamp of two NMOS in series,
    on ckb and on the master's node that enables the other phase, pulls a phase to vss whenever
    the other phase's slave is open. A pd that comes late, as a runt or not at all, then ends the
    phase at the clock's fall instead of overlapping the phases. rs pulls both phases low.
    """
    devices = _master()
    for phase, node, other in (("1", "mb", "phi2"), ("2", "m", "phi1")):
        enable, clamped = "e" + phase, "c" + phase
        devices += nor3("E" + phase, other, "rs", node, enable, "1u", ("2u", 4))
        devices += nand2("S" + phase, "ckb", enable, "s%sb" % phase, ("2u", 2), ("2u", 2))
        devices += [pmos("MPO" + phase, "phi" + phase, "s%sb" % phase, "vdd", ("2u", 8)),
                    nmos("MNP" + phase, "phi" + phase, "pd", "vss", ("2u", 8)),
                    nmos("MNR" + phase, "phi" + phase, "rs", "vss", "1u"),
                    # the clamp: once the master has turned, the phase is pulled to vss while the
                    # other phase's slave is open, so a late or runt pd cannot leave it between the rails
                    nmos("MNC%sa" % phase, "phi" + phase, "ckb", clamped, ("2u", 2)),
                    nmos("MNC%sb" % phase, clamped, node, "vss", ("2u", 2))]
    devices += _divided_outputs()
    # the master's pull-downs and phase 1 in the lower tier; the master's loads, phase 2 and the
    # divided outputs in the upper, which balances the two
    names = [device.name for device in devices]
    split = names.index("MNE2a")
    upper = ["MPMA", "MPMB", "MNKA", "MNKB"]
    lower = [name for name in names[:split] if name not in upper]
    return Cell("dcvs_ff_out", _ff_pins(True), devices, tiers=_tiers(devices, lower, upper + names[split:]))


def clkgen(flipflop="dcvs_ff_out"):
    """The block. The flip-flop is the output-stage variant, which the flip-flop study chose
    (doc/flipflop.md); clkgen("dcvs_ff") builds the paper's slave for that study."""
    outputs = ("phi1", "phi2", "clk2", "clk2_b", "vdd", "vss")
    if flipflop == "dcvs_ff":
        clock = Instance("IN", clkin(), ("clk", "rs", "ckb", "ck", "vdd", "vss"))
        core = Instance("FF", dcvs_ff(), ("ck", "pd", "rs") + outputs)
    elif flipflop == "dcvs_ff_out":
        clock = Instance("IN", clkbuf(), ("clk", "ckb", "ck", "vdd", "vss"))
        core = Instance("FF", dcvs_ff_out(), ("ck", "ckb", "pd", "rs") + outputs)
    else:
        raise KeyError("no flip-flop named %r" % (flipflop,))
    instances = (
        clock,
        Instance("SYNC", rsync(), ("rst", "ckb", "rs", "vdd", "vss")),
        Instance("PATH", delay_path(), ("ckb", "sel0", "sel1", "pd", "vdd", "vss")),
        core,
    )
    pins = [Pin("clk", "in"), Pin("rst", "in"), Pin("sel0", "in"), Pin("sel1", "in"),
            Pin("phi1", "out"), Pin("phi2", "out"), Pin("clk2", "out"), Pin("clk2_b", "out"),
            Pin("vdd", "power"), Pin("vss", "ground")]
    # the ramp and the flip-flop take two rows each, the clock buffer between them
    floorplan = (("PATH/ST", "IN", "PATH/DEC", "FF"), ("PATH/ST", "PATH/RES", "FF"), ("PATH/BIAS", "SYNC"))
    return Cell("clkgen", pins, (), instances, floorplan=floorplan, rings=(GuardRing("substrate", "vss", "0.6u"),))

def library():
    """Every cell that the views are built for, in build order."""
    return [
        inverter("inv_min", nmos=[("0.15u", "0.13u", 1)], pmos=[("0.3u", "0.13u", 1)]),
        inverter("inv_out", nmos=[("1.75u", "0.13u", 8)], pmos=[("3.5u", "0.13u", 8)]),
        inverter("inv_stack2", nmos=[("1u", "0.13u", 1), ("1u", "0.13u", 1)],
                 pmos=[("2u", "0.13u", 1), ("2u", "0.13u", 1)]),
        matched_pair("pair_n", NMOS, "1u", "0.5u", 4, "common_centroid"),
        matched_pair("xpair_p", PMOS, "2u", "0.13u", 2, "interdigitated", cross_coupled=True),
        clkbuf(), decoder2(), chain(), source_mirror(), starved_stage(), bias(), restore(), decoder_onehot(),
        tap_select(), delay_path_taps(), ramp_stage(), delay_path(), clkin(), rsync(), dcvs_ff(), dcvs_ff_out(),
        clkgen(),
    ]


def by_name(name):
    for cell in library():
        if cell.name == name:
            return cell
    raise KeyError("no cell named %r" % name)
