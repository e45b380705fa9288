import os
import sys

from .errors import DescriptionError

LOADS = {"phi1": "50f", "phi2": "50f", "clk2": "10f", "clk2_b": "10f"}
LONE = "lone_"
LONE_SUPPLY = "vddl"
CODES_STOP = "47n"      # rst released at 2.42 ns, 12 ns of settling, 32 measured input cycles

CODES_HEAD = """\
* clkgen codes: duty of both phases at each code against equation (1), with D from a lone copy of the block's delay path
* Written by prairie.benches from clkgen's description (make views writes build/benches/codes.sp); do not edit.
.param code=0
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)}

VDD vdd 0 {vdd}
VSS vss 0 0
VCLK clk 0 PULSE(0 {vdd} 0.5n 333p 333p 167p 1n)
VRST rst 0 PWL(0 {vdd} 2.37n {vdd} 2.47n 0)
VSEL0 sel0 0 {vdd*bit0}
VSEL1 sel1 0 {vdd*bit1}
"""

CODES_CONTROL = """\
.tran 10p %(stop)s 0 10p
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
foreach step 0 1 2 3
  alterparam code=$step
  reset
  run
  wrdata codes_c{$step}.txt v(clk) v(xdut.%(ckb)s) v(xdut.%(pd)s) v(phi1) v(phi2) v(%(lone_ckb)s) v(%(lone_pd)s)
  destroy all
end
echo "codes_runs = 4"
.endc
.end
"""


# BLOCK AND ITS LONE PATH
def path_instance(block):
    """The instance of the block whose cell drives the pull-down gate node pd."""
    found = [instance for instance in block.instances
             if any(pin.name == "pd" and pin.direction == "out" for pin in instance.cell.pins)]
    if len(found) != 1:
        raise DescriptionError("instances", "%s has %d instances that drive pd, not one" % (block.name, len(found)))
    return found[0]


def _net_of(instance, pin_name):
    for pin, net in zip(instance.cell.pins, instance.nets):
        if pin.name == pin_name:
            return net
    raise DescriptionError("pins", "%s (%s) has no pin %s" % (instance.name, instance.cell.name, pin_name))


def lone_nets(block):
    """The lone copy's name for each of the block's nets: inputs and ground are shared, the supply
    is the copy's own, and outputs and inner nets get the copy's prefix."""
    shared = {pin.name: pin.name for pin in block.pins if pin.direction in ("in", "ground")}
    shared.update({pin.name: LONE_SUPPLY for pin in block.pins if pin.direction == "power"})
    return {net: shared.get(net, LONE + net) for net in block.nets}


def instance_lines(block, prefix, rename=None):
    rename = rename or {}
    return ["X%s%s %s %s" % (prefix, instance.name, " ".join(rename.get(net, net) for net in instance.nets),
                             instance.cell.name) for instance in block.instances]


def load_lines(block, prefix="", rename=None):
    rename = rename or {}
    outputs = [pin.name for pin in block.pins if pin.direction == "out"]
    missing = [name for name in outputs if name not in LOADS]
    if missing:
        raise DescriptionError("pins", "no bench load for output %s of %s" % (", ".join(missing), block.name))
    return ["C%s%s %s 0 %s" % (prefix, name.upper(), rename.get(name, name), LOADS[name]) for name in outputs]


def codes_deck(block):
    """The codes bench for the block: the block itself, and beside it a copy of every subcell that
    the block places, on nets of its own, so that the copy's delay path is driven by the block's
    own clock buffer and loaded by the block's own subcells. The copy's path is the path cell as
    drawn alone, whose routes between its cells stand in for the block's where the block opens the
    path into its own rows; the block's own D is measured beside it."""
    path = path_instance(block)
    rename = lone_nets(block)
    dut = "XDUT %s %s" % (" ".join(pin.name for pin in block.pins), block.name)
    lines = [CODES_HEAD, dut] + load_lines(block) + [""]
    lines += ["* LONE PATH",
              "* %s (%s) as drawn alone, with a copy of each other subcell around it on its own supply"
              % (path.name, path.cell.name),
              "VDDL %s 0 {vdd}" % LONE_SUPPLY]
    lines += instance_lines(block, LONE.upper(), rename) + load_lines(block, LONE.upper(), rename) + [""]
    clock, pd = _net_of(path, "clkb"), _net_of(path, "pd")
    control = CODES_CONTROL % {"stop": CODES_STOP, "ckb": clock, "pd": pd, "lone_ckb": rename[clock],
                               "lone_pd": rename[pd]}
    return "\n".join(lines) + "\n" + control


# WRITER
def main(argv):
    from .cells import clkgen

    out = argv[1] if len(argv) > 1 else "build"
    os.makedirs(os.path.join(out, "benches"), exist_ok=True)
    with open(os.path.join(out, "benches", "codes.sp"), "w") as handle:
        handle.write(codes_deck(clkgen()))


if __name__ == "__main__":
    main(sys.argv)
