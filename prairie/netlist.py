from .description import Cell, Res
from .errors import DescriptionError


def device_line(device):
    if isinstance(device, Res):
        return "X%s %s %s %s %s w=%s l=%s b=%d" % (device.name, device.a, device.b, device.bulk, device.model,
                                                    device.w.spice(), device.l.spice(), device.bends)
    return "X%s %s %s %s %s %s w=%s l=%s ng=%d" % (
        device.name, device.d, device.g, device.s, device.b, device.model,
        device.total_width.spice(), device.l.spice(), device.fingers)


def subckt(cell):
    lines = [".subckt %s %s" % (cell.name, " ".join(pin.name for pin in cell.pins))]
    lines += [device_line(device) for device in cell.devices]
    for instance in cell.instances:
        lines.append("X%s %s %s" % (instance.name, " ".join(instance.nets), instance.cell.name))
    lines.append(".ends %s" % cell.name)
    return "\n".join(lines) + "\n"


def spice(cell):
    """The cell with every subcell below it, leaves first."""
    if not isinstance(cell, Cell):
        raise TypeError("spice() takes a Cell, not %r" % (cell,))
    names = [sub.name for sub in cell.subcells()] + [cell.name]
    if len(set(names)) != len(names):
        raise DescriptionError("cell name", "two different cells below %s share a name" % cell.name)
    parts = ["* %s, written by prairie.netlist from its description\n" % cell.name]
    parts += [subckt(sub) for sub in cell.subcells()]
    parts.append(subckt(cell))
    return "\n".join(parts)


def merged(cells):
    written = {}
    parts = ["* prairie cells, written by prairie.netlist\n"]
    for cell in cells:
        for sub in cell.subcells() + [cell]:
            if sub.name in written:
                if written[sub.name] != sub:
                    raise DescriptionError("cell name", "two different cells are named %s" % sub.name)
                continue
            written[sub.name] = sub
            parts.append(subckt(sub))
    return "\n".join(parts)


def main(argv):
    import os
    from .cells import library

    out = argv[1] if len(argv) > 1 else "build"
    os.makedirs(os.path.join(out, "spice"), exist_ok=True)
    cells = library()
    for cell in cells:
        with open(os.path.join(out, "spice", cell.name + ".spice"), "w") as handle:
            handle.write(spice(cell))
    with open(os.path.join(out, "prairie.spice"), "w") as handle:
        handle.write(merged(cells))


if __name__ == "__main__":
    import sys
    main(sys.argv)
