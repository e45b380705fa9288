DIRECTION = {"in": "INPUT", "out": "OUTPUT", "inout": "INOUT", "power": "INOUT", "ground": "INOUT"}
USE = {"power": "POWER", "ground": "GROUND"}


def _rect(box):
    return "      RECT %.3f %.3f %.3f %.3f ;" % tuple(value / 1000.0 for value in box)


def macro(name, width_nm, height_nm, pins, obstructions):
    """LEF text of one block.

    pins: (name, direction, [(layer, (x0, y0, x1, y1) in nm), ...]) in the subcircuit's order.
    obstructions: {layer: [(x0, y0, x1, y1), ...]}.
    """
    lines = ["MACRO %s" % name, "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", "  FOREIGN %s 0 0 ;" % name,
             "  SIZE %.3f BY %.3f ;" % (width_nm / 1000.0, height_nm / 1000.0), "  SYMMETRY X Y ;"]
    for pin_name, direction, shapes in pins:
        if not shapes:
            raise ValueError("pin %s of %s has no shape" % (pin_name, name))
        lines += ["  PIN %s" % pin_name, "    DIRECTION %s ;" % DIRECTION[direction],
                  "    USE %s ;" % USE.get(direction, "SIGNAL"), "    PORT"]
        for layer in sorted({layer for layer, _ in shapes}):
            lines.append("      LAYER %s ;" % layer)
            lines += [_rect(box) for shape_layer, box in shapes if shape_layer == layer]
        lines += ["    END", "  END %s" % pin_name]
    if obstructions:
        lines.append("  OBS")
        for layer in sorted(obstructions):
            lines.append("      LAYER %s ;" % layer)
            lines += [_rect(box) for box in obstructions[layer]]
        lines.append("  END")
    lines.append("END %s" % name)
    return "\n".join(lines) + "\n"


def library(macros):
    return "VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n" + "\n".join(macros) + "\nEND LIBRARY\n"
