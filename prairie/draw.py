import pya

from .kit import kit as find_kit


class DrawError(RuntimeError):
    pass


def _snap(value, grid=5):
    return int(round(value / grid)) * grid


class Drawing:
    """One layout holding every drawn cell, their PCell variants and via cells."""

    def __init__(self, kit_name="ihp-sg13g2"):
        self.kit = find_kit(kit_name)
        if self.kit.pcell_library not in pya.Library.library_names():
            raise DrawError("PCell library %s is not loaded; set KLAYOUT_PATH to the kit's klayout folder"
                            % self.kit.pcell_library)
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = self.kit.technology
        self.pcells = {}
        self.vias = {}
        self.stacks = {}
        self.cells = {}            # small cells of the row generator: strips and fingers
        self.drawn = {}

    # LAYERS

    def layer(self, name, datatype=None):
        number, default = self.kit.layer(name).pair()
        return self.layout.layer(number, default if datatype is None else datatype)

    def box(self, cell, name, x0, y0, x1, y1, datatype=None):
        cell.shapes(self.layer(name, datatype)).insert(
            pya.Box(_snap(min(x0, x1)), _snap(min(y0, y1)), _snap(max(x0, x1)), _snap(max(y0, y1))))

    # CELLS FROM THE KIT

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, self.kit.pcell_library, params)
            if cell is None:
                raise DrawError("PCell %s of %s could not be made with %s" % (name, self.kit.pcell_library, params))
            self.pcells[key] = cell
        return self.pcells[key]

    def via(self, name):
        """A one-cut cell, placed alone or as an array."""
        if name not in self.vias:
            size = self.cut_size(name)
            cell = self.layout.create_cell("p_%s" % name.lower())
            half = size // 2
            self.box(cell, name, -half, -half, size - half, size - half)
            self.vias[name] = cell
        return self.vias[name]

    def place(self, parent, child, x, y):
        parent.insert(pya.CellInstArray(child.cell_index(), pya.Trans(pya.Point(_snap(x), _snap(y)))))

    def pin(self, cell, name, layer, box):
        """Pin shape and label of a port, both on the metal's own layer."""
        number = self.kit.layer(layer).number
        cell.shapes(self.layout.layer(number, self.kit.pin_datatype)).insert(box)
        cell.shapes(self.layout.layer(number, self.kit.text_datatype)).insert(
            pya.Text(name, pya.Trans(box.center().x, box.center().y)))

    def cut_size(self, name):
        return {"Cont": self.kit.rule("Cnt.a"), "Via1": self.kit.rule("V1.a")}.get(name, self.kit.rule("Vn.a"))

    def cut_space(self, name):
        return {"Cont": self.kit.rule("Cnt.b"), "Via1": self.kit.rule("V1.b")}.get(name, self.kit.rule("Vn.b"))

    def cut_row(self, cell, name, x, y, count=1, pitch=None):
        """A row of one cut cell along x, centred on (x, y), as one array instance."""
        return self._cut_array(cell, name, x, y, count, pitch, vertical=False)

    def cut_column(self, cell, name, x, y, count=1, pitch=None):
        """A column of one cut cell along y, centred on (x, y), as one array instance."""
        return self._cut_array(cell, name, x, y, count, pitch, vertical=True)

    def _cut_array(self, cell, name, x, y, count, pitch, vertical):
        """Returns the first and last cut's centre along the array."""
        pitch = pitch or self.cut_size(name) + self.cut_space(name)
        first = (y if vertical else x) - (count - 1) * pitch // 2
        start = (x, first) if vertical else (first, y)
        if count == 1:
            self.place(cell, self.via(name), *start)
        else:
            step = pya.Vector(0, pitch) if vertical else pya.Vector(pitch, 0)
            cell.insert(pya.CellInstArray(self.via(name).cell_index(), pya.Trans(pya.Point(_snap(start[0]), _snap(start[1]))),
                                          step, pya.Vector(0, 0), count, 1))
        return first, first + (count - 1) * pitch

    def contact_row(self, cell, x0, x1, y):
        """As many contacts as fit between x0 and x1, kept Cnt.c inside both ends."""
        size, pitch = self.cut_size("Cont"), self.cut_size("Cont") + self.cut_space("Cont")
        room = x1 - x0 - 2 * self.kit.rule("Cnt.c") - size
        if room < 0:
            raise DrawError("no room for a contact between %d and %d" % (x0, x1))
        count = room // pitch + 1
        return self.cut_row(cell, "Cont", (x0 + x1) // 2, y, count, pitch)

    STACK = (("Metal1", "Via1", "Metal2"), ("Metal2", "Via2", "Metal3"), ("Metal3", "Via3", "Metal4"),
             ("Metal4", "Via4", "Metal5"))
    PAD_LENGTH = 720       # a lone pad on Metal2 to Metal4 keeps Mn.d at 200 nm wide

    def via_stack(self, cell, x, y, lower, upper, count=1, away=0, rows=1):
        """Cuts from one metal up to another at (x, y), with a pad on each metal between.

        A pad runs up (away=1), down (away=-1) or both ways (away=0) from the cut, so it can be
        kept off nearby tracks. Each kind of stack is one cell, placed once a use, or as one
        array of rows upwards from y.
        """
        names = [level[0] for level in self.STACK] + [self.STACK[-1][2]]
        if lower not in names or upper not in names or names.index(lower) >= names.index(upper):
            raise DrawError("no via stack from %s to %s" % (lower, upper))
        key = (lower, upper, count, away)
        if key not in self.stacks:
            stack = self.layout.create_cell("p_stack_%s_%s_%d_%s" % (lower[-1], upper[-1], count,
                                                                            {1: "up", -1: "down", 0: "mid"}[away]))
            for bottom, cut, top in self.STACK[names.index(lower):names.index(upper)]:
                first, last = self.cut_row(stack, cut, 0, 0, count)
                if top == upper:
                    continue
                reach = self.PAD_LENGTH - 145
                low = -145 if away > 0 else -(reach if away < 0 else self.PAD_LENGTH // 2)
                high = 145 if away < 0 else (reach if away > 0 else self.PAD_LENGTH // 2)
                self.box(stack, top, first - 100, low, last + 100, high)
            self.stacks[key] = stack
        if rows == 1:
            self.place(cell, self.stacks[key], x, y)
        else:
            pitch = self.cut_size("Via1") + self.cut_space("Via1")
            cell.insert(pya.CellInstArray(self.stacks[key].cell_index(), pya.Trans(pya.Point(_snap(x), _snap(y))),
                                          pya.Vector(0, 0), pya.Vector(0, pitch), 1, rows))

    def strap(self, cell, layer, box, rails):
        """A rail on an upper metal over box, with a via array down to every rail (layer, box)
        that it crosses, filling the crossing. Returns how many rails it reached."""
        names = [level[0] for level in self.STACK] + [self.STACK[-1][2]]
        if layer not in names[1:]:
            raise DrawError("no strap on %s" % layer)
        self.box(cell, layer, box.left, box.bottom, box.right, box.top)
        reached = 0
        pitch = self.cut_size("Via1") + self.cut_space("Via1")
        margin = 100 + self.kit.rule("Mn.c1")
        for rail_layer, rail in rails:
            if rail_layer not in names or names.index(rail_layer) >= names.index(layer):
                raise DrawError("a strap on %s cannot reach a rail on %s" % (layer, rail_layer))
            cross = box & rail
            if cross.empty():
                continue
            columns = (cross.width() - 2 * margin) // pitch + 1
            rows = (cross.height() - 2 * margin) // pitch + 1
            if columns < 1 or rows < 1:
                raise DrawError("a strap on %s crosses a rail on %s too narrowly for a cut" % (layer, rail_layer))
            first_y = cross.center().y - (rows - 1) * pitch // 2
            self.via_stack(cell, cross.center().x, first_y, rail_layer, layer, count=columns, rows=rows)
            reached += 1
        return reached

    def shapes_of(self, cell, name):
        region = pya.Region(cell.begin_shapes_rec(self.layer(name)))
        region.merge()
        return sorted((polygon.bbox() for polygon in region.each()), key=lambda box: (box.left, box.bottom))

    # CELL FROM ITS DESCRIPTION

    def draw(self, description):
        """Draw a cell once, its outline's lower left corner at the origin."""
        if description.name in self.drawn:
            return self.drawn[description.name]
        from .rowcell import RowCell
        if description.floorplan is not None:
            from .place import PlacedCell
            generator = PlacedCell(self, description)
        elif description.rings:
            raise DrawError("cell %s declares a guard ring but no floorplan; only placed blocks draw rings" % description.name)
        else:
            # a cell of instances without a floorplan is drawn flat, as one row cell
            generator = RowCell(self, description.flattened())
        generator.draw()
        # a row cell is placed by its outline, past which only its N-well reaches
        box = getattr(generator, "outline", None) or generator.cell.bbox()
        shift = pya.Trans(-box.left, -box.bottom)
        generator.cell.transform(shift)
        generator.outline = shift * box
        generator.cell_height = box.height()
        generator.pins = [(name, layer, shift * pin_box) for name, layer, pin_box in generator.pins]
        generator.taps = [(net, layer, shift * tap_box) for net, layer, tap_box in generator.taps]
        generator.quiet_boxes = [shift * quiet for quiet in getattr(generator, "quiet_boxes", ())]
        self.drawn[description.name] = generator
        return generator
