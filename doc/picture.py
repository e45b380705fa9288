"""Run as: KLAYOUT_PATH=/opt/pdk/ihp-sg13g2/libs.tech/klayout klayout -zz -r doc/picture.py -rd gds=build/gds/clkgen.gds -rd png=doc/clkgen.png."""
import os
import sys

import pya

LONGEST_SIDE = 900
MOST_BYTES = 150 * 1024
HIDDEN_LAYERS = ("TEXT", "prBoundary")
HIDDEN_PURPOSES = ("text", "pin", "label")
SHOWN_LAYERS = ("Activ", "GatPoly", "NWell", "Cont",
                "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5")


def fail(message):
    # KLayout exits with status 0 on SystemExit with a message, so print and exit with a number
    sys.stderr.write("picture: %s\n" % message)
    sys.exit(1)


def kit_properties():
    folders = [folder for folder in os.environ.get("KLAYOUT_PATH", "").split(os.pathsep) if folder]
    for folder in folders:
        path = os.path.join(folder, "tech", "sg13g2.lyp")
        if os.path.isfile(path):
            return path
    fail("no tech/sg13g2.lyp under KLAYOUT_PATH=%r; set it to the ihp-sg13g2 kit's libs.tech/klayout"
         % os.environ.get("KLAYOUT_PATH", ""))


def top_cell(layout, path):
    tops = layout.top_cells()
    if not tops:
        fail("%s has no top cell" % path)
    if len(tops) > 1:
        fail("%s has %d top cells (%s); expected one" % (path, len(tops), ", ".join(top.name for top in tops)))
    return tops[0]


def set_visibility(view):
    found = set()
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        layer, _, purpose = node.name.partition(".")
        if layer in HIDDEN_LAYERS or purpose in HIDDEN_PURPOSES:
            node.visible = False
        elif layer in SHOWN_LAYERS and purpose == "drawing":
            node.visible = True
            found.add(layer)
        layers.next()
    missing = [layer for layer in SHOWN_LAYERS if layer not in found]
    if missing:
        fail("layer properties lack %s" % ", ".join(name + ".drawing" for name in missing))


def main(gds, png):
    if not gds or not png:
        fail("give -rd gds=<layout.gds> -rd png=<picture.png>")
    if not os.path.isfile(gds):
        fail("no layout at %s" % gds)
    properties = kit_properties()

    # Layout and top cell
    layout = pya.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        fail("cannot read %s: %s" % (gds, error))
    cell = top_cell(layout, gds)

    # Picture size
    box = cell.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        fail("top cell %s of %s is empty" % (cell.name, gds))
    scale = LONGEST_SIDE / max(box.width(), box.height())
    width = max(1, int(round(box.width() * scale)))
    height = max(1, int(round(box.height() * scale)))

    # View
    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    index = view.show_layout(layout, False)
    view.select_cell(cell.cell_index(), index)
    try:
        view.load_layer_props(properties)
    except RuntimeError as error:
        fail("cannot load layer properties from %s: %s" % (properties, error))
    set_visibility(view)
    view.max_hier()
    view.resize(width, height)
    view.zoom_fit()

    # Image
    if os.path.exists(png):
        os.remove(png)
    try:
        view.save_image(png, width, height)
    except RuntimeError as error:
        fail("cannot write %s: %s" % (png, error))
    if not os.path.isfile(png):
        fail("no picture written at %s" % png)
    size = os.path.getsize(png)
    if size >= MOST_BYTES:
        os.remove(png)
        fail("%s came out at %d bytes, over the %d byte limit; removed" % (png, size, MOST_BYTES))
    print("%s: %s, %d x %d pixels, %d bytes" % (png, cell.name, width, height, size))


main(globals().get("gds", ""), globals().get("png", ""))
