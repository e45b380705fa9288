"""Run as: python3 studies/density.py [BUILD_DIR]"""
import argparse
import os
import re
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from prairie.cells import library  # noqa: E402
from prairie.description import Mos, Res  # noqa: E402
from prairie.errors import DescriptionError  # noqa: E402
from prairie.units import parse_si  # noqa: E402

PR_BOUNDARY = (189, 0)
NWELL = (31, 0)

# LIMITS
LARGE_DEVICE_UM = 4.0
LARGE_LIMIT = 1.8          # um2/um, for devices of LARGE_DEVICE_UM or more
SMALL_LIMIT = 2.9          # um2/um, for smaller devices

# KIT REFERENCE
STDCELL = os.path.join("ihp-sg13g2", "libs.ref", "sg13g2_stdcell")
STDCELL_GDS = os.path.join(STDCELL, "gds", "sg13g2_stdcell.gds")
STDCELL_CDL = os.path.join(STDCELL, "cdl", "sg13g2_stdcell.cdl")
KIT_CELLS = ("sg13g2_inv_8", "sg13g2_inv_16", "sg13g2_nand2_1", "sg13g2_nor3_1", "sg13g2_dfrbp_1")
# The kit's standard cells carry their outline on prBoundary's boundary datatype, not on 0.
KIT_OUTLINES = (PR_BOUNDARY, (189, 4))

HELP = """Area per um of gate width of every leaf cell of prairie.cells.library(), against its
target. A device of 4 um or more total width (w times fingers) is held to 1.8 um2/um and a smaller
one to 2.9 um2/um, which are 1.5 times the kit's standard cells. A cell with both kinds is held to
the mean of the two limits over its MOS devices, weighted by their total widths. Resistors are
counted apart and add no width. The outline is the cell's prBoundary (189/0) in BUILD_DIR/gds.
The kit's own figures are printed for reference, from the standard-cell GDS and CDL under
$PDK_ROOT (default /opt/pdk)."""


class DensityError(Exception):
    pass


# OUTLINES

def read_layout(path):
    if not os.path.isfile(path):
        raise DensityError("%s is missing" % path)
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise DensityError("%s does not parse: %s" % (path, str(error).strip())) from None
    return layout


def find_cell(layout, name, path):
    cell = layout.cell(name)
    if cell is None:
        raise DensityError("%s holds no cell %s" % (path, name))
    return cell


def layer_area(layout, cell, layer):
    """Area in um2 of the cell's own shapes on one layer, merged; 0 if there are none."""
    index = layout.find_layer(*layer)
    if index is None:
        return 0.0
    return db.Region(cell.shapes(index)).merged().area() * layout.dbu ** 2


def outline_area(path, name):
    layout = read_layout(path)
    cell = find_cell(layout, name, path)
    area = layer_area(layout, cell, PR_BOUNDARY)
    if area <= 0:
        raise DensityError("%s: cell %s has no prBoundary (%d/%d)" % ((path, name) + PR_BOUNDARY))
    return area


def kit_outline(layout, cell):
    """Area in um2 and where it was taken from."""
    for layer in KIT_OUTLINES:
        area = layer_area(layout, cell, layer)
        if area > 0:
            return area, "prBoundary %d/%d" % layer
    box = db.Box()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) != NWELL:
            box += db.Region(cell.begin_shapes_rec(index)).bbox()
    if box.empty():
        raise DensityError("kit cell %s draws nothing" % cell.name)
    return box.area() * layout.dbu ** 2, "bbox less NWell"


# DEVICES

def transistors(cell):
    return [device for device in cell.devices if isinstance(device, Mos)]


def resistors(cell):
    return [device for device in cell.devices if isinstance(device, Res)]


def device_width_um(device):
    return device.w.nm * device.fingers / 1000.0


def device_limit(width_um):
    return LARGE_LIMIT if width_um >= LARGE_DEVICE_UM else SMALL_LIMIT


def gate_width_um(cell):
    return sum(device_width_um(device) for device in transistors(cell))


def limit(cell):
    """Width-weighted mean of the device limits over the cell's MOS devices."""
    widths = [device_width_um(device) for device in transistors(cell)]
    if not widths:
        raise DensityError("cell %s has no MOS device" % cell.name)
    return sum(width * device_limit(width) for width in widths) / sum(widths)


def leaf_cells(cells):
    return [cell for cell in cells if cell.devices and not cell.instances]


def figures(cell, build):
    area = outline_area(os.path.join(build, "gds", cell.name + ".gds"), cell.name)
    width = gate_width_um(cell)
    target = limit(cell)
    density = area / width
    return {"cell": cell.name, "area": area, "mos": len(transistors(cell)), "res": len(resistors(cell)),
            "width": width, "density": density, "limit": target, "margin": target - density,
            "inside": density <= target}


# KIT FIGURES

def netlist_widths(path, names):
    """Total gate width in um and MOS count of each named subcircuit of a CDL netlist."""
    if not os.path.isfile(path):
        raise DensityError("%s is missing" % path)
    with open(path) as handle:
        text = handle.read()

    # join continuation lines
    text = re.sub(r"\n\+", " ", text)
    found = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            current = words[1] if words[1] in names else None
            if current:
                found[current] = (0.0, 0)
        elif keyword == ".ends":
            current = None
        elif current and keyword.startswith("m"):
            values = dict(re.findall(r"(\w+)=(\S+)", line.lower()))
            if "w" not in values:
                raise DensityError("%s: device %s of %s has no w" % (path, words[0], current))
            try:
                width = float(parse_si(values["w"], "m", "w")) * float(values.get("m", "1")) * 1e6
            except (DescriptionError, ValueError):
                raise DensityError("%s: cannot read the width of %s in %s" % (path, words[0], current)) from None
            total, count = found[current]
            found[current] = (total + width, count + 1)
    for name in names:
        if not found.get(name, (0, 0))[1]:
            raise DensityError("%s has no transistors for %s" % (path, name))
    return found


def kit_figures(pdk_root, names=KIT_CELLS):
    gds = os.path.join(pdk_root, STDCELL_GDS)
    layout = read_layout(gds)
    widths = netlist_widths(os.path.join(pdk_root, STDCELL_CDL), names)
    rows = []
    for name in names:
        area, source = kit_outline(layout, find_cell(layout, name, gds))
        width, count = widths[name]
        rows.append({"cell": name, "outline": source, "area": area, "mos": count, "width": width,
                     "density": area / width})
    return rows


# TABLES

def table(header, lines):
    columns = [header] + lines
    sizes = [max(len(line[index]) for line in columns) for index in range(len(header))]
    text = []
    for line in columns:
        cells = [line[0].ljust(sizes[0])] + [value.rjust(size) for value, size in zip(line[1:], sizes[1:])]
        text.append("  ".join(cells).rstrip())
    return "\n".join(text)


def cell_table(rows):
    header = ["cell", "area um2", "mos", "res", "width um", "um2/um", "limit", "margin", "state"]
    lines = [[row["cell"], "%.2f" % row["area"], str(row["mos"]), str(row["res"]), "%.2f" % row["width"],
              "%.2f" % row["density"], "%.2f" % row["limit"], "%+.2f" % row["margin"],
              "inside" if row["inside"] else "past"] for row in rows]
    return table(header, lines)


def kit_table(rows):
    header = ["kit cell", "outline", "area um2", "mos", "width um", "um2/um"]
    lines = [[row["cell"], row["outline"], "%.2f" % row["area"], str(row["mos"]), "%.2f" % row["width"],
              "%.2f" % row["density"]] for row in rows]
    return table(header, lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 studies/density.py", description=HELP,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("build", nargs="?", default="build", help="folder that make views wrote (default build)")
    arguments = parser.parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT") or "/opt/pdk"

    # Every figure is read before anything is printed, so a bad input leaves no partial table.
    try:
        rows = [figures(cell, arguments.build) for cell in leaf_cells(library())]
        reference = kit_figures(pdk_root)
    except DensityError as error:
        print("density: %s" % error, file=sys.stderr)
        return 1

    print("Leaf cells, outline from prBoundary in %s" % os.path.join(arguments.build, "gds"))
    print(cell_table(rows))
    print()
    print("Kit standard cells for reference, from %s" % os.path.join(pdk_root, STDCELL))
    print(kit_table(reference))
    return 0


if __name__ == "__main__":
    sys.exit(main())
