"""Run as: klayout -zz -r prairie/views.py -rd out=build [-rd cells=a,b]."""
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from prairie import lef  # noqa: E402
from prairie.cells import library  # noqa: E402
from prairie.draw import Drawing  # noqa: E402

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")


def obstructions(drawing, cell):
    """One rectangle a metal over all that the cell draws on it, pins included, so that the
    LEF of a placed block stays small."""
    found = {}
    for name in METALS:
        box = pya.Region(cell.begin_shapes_rec(drawing.layer(name))).bbox()
        if not box.empty():
            found[name] = [(box.left, box.bottom, box.right, box.top)]
    return found


def save(layout, cell, path):
    options = pya.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    options.select_cell(cell.cell_index())
    layout.write(path, options)


def main(out, names):
    for folder in ("gds", "lef"):
        os.makedirs(os.path.join(out, folder), exist_ok=True)
    drawing = Drawing()
    macros = []
    cells = [cell for cell in library() if not names or cell.name in names]
    missing = set(names) - {cell.name for cell in cells}
    if missing:
        # SystemExit with a message leaves klayout -zz with status 0, so the error is printed
        # and the status set here
        sys.stderr.write("no description for %s\n" % ", ".join(sorted(missing)))
        sys.exit(1)
    for description in cells:
        generator = drawing.draw(description)
        cell = generator.cell
        box = getattr(generator, "outline", None) or cell.bbox()
        shift = pya.Trans(-box.left, -box.bottom)
        cell.transform(shift)
        pins = [(name, layer, shift * pin_box) for name, layer, pin_box in generator.pins]
        directions = {pin.name: pin.direction for pin in description.pins}
        # a pin drawn in several places, such as each rail of a supply, is one LEF pin
        shapes = {}
        for name, layer, b in pins:
            shapes.setdefault(name, []).append((layer, (b.left, b.bottom, b.right, b.top)))
        pin_shapes = [(name, directions[name], shapes[name]) for name in shapes]
        text = lef.macro(description.name, box.width(), box.height(), pin_shapes, obstructions(drawing, cell))
        with open(os.path.join(out, "lef", description.name + ".lef"), "w") as handle:
            handle.write(lef.library([text]))
        save(drawing.layout, cell, os.path.join(out, "gds", description.name + ".gds"))
        macros.append(text)
    if not names:
        options = pya.SaveLayoutOptions()
        options.write_context_info = False
        drawing.layout.write(os.path.join(out, "prairie.gds"), options)
        with open(os.path.join(out, "prairie.lef"), "w") as handle:
            handle.write(lef.library(macros))


main(globals().get("out", "build"), [name for name in globals().get("cells", "").split(",") if name])
