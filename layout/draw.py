import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0), "MIM": (36, 0), "Vmim": (129, 0),
}
LABEL = 25
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2", ("Metal3", "Metal4"): "Via3",
        ("Metal4", "Metal5"): "Via4"}
ARRAY_VIA, ARRAY_PITCH, ARRAY_MARGIN = 0.19, 0.48, 0.06  # arrays over 3 x 3 need 0.29 space


class Drawing:
    """A top cell of kit PCells and drawn shapes, in um."""

    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)

    def layer(self, name, datatype=None):
        number, drawing = LAYERS[name]
        return self.layout.layer(number, drawing if datatype is None else datatype)

    def pcell(self, kind, x=0.0, y=0.0, rotation=0, mirror=False, **params):
        """Place one SG13_dev PCell with its origin at (x, y) and return its box as placed."""
        return self.place(kind, x, y, rotation, mirror, {key: str(value) for key, value in params.items()})

    def place(self, kind, x, y, rotation, mirror, params):
        """As pcell, with the parameters passed as they are."""
        cell = self.layout.create_cell(kind, "SG13_dev", params)
        if cell is None:
            raise SystemExit(f"the kit has no PCell {kind}")
        placed = pya.DTrans(rotation, mirror, pya.DVector(x, y))
        self.top.insert(pya.DCellInstArray(cell.cell_index(), placed))
        return cell.dbbox().transformed(placed)

    def size(self, kind, **params):
        """The box of a PCell at the origin, to plan a placement before it is made."""
        cell = self.layout.create_cell(kind, "SG13_dev", {key: str(value) for key, value in params.items()})
        box = cell.dbbox()
        self.layout.delete_cell(cell.cell_index())
        return box

    def box(self, layers, x1, y1, x2, y2):
        """A box on one layer, or the same box on each of a list of layers."""
        box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        for layer in [layers] if isinstance(layers, str) else layers:
            self.top.shapes(self.layer(layer)).insert(box)
        return box

    def cuts(self, bottom, top, x1, y1, x2, y2):
        """Via arrays on a grid fixed to the cell, so that overlapping areas share their vias."""
        first_x = -(-(x1 + ARRAY_MARGIN) // ARRAY_PITCH) * ARRAY_PITCH
        first_y = -(-(y1 + ARRAY_MARGIN) // ARRAY_PITCH) * ARRAY_PITCH
        for (lower, upper), cut in CUTS.items():
            if METALS.index(lower) < METALS.index(bottom) or METALS.index(upper) > METALS.index(top):
                continue
            x = first_x
            while x + ARRAY_VIA <= x2 - ARRAY_MARGIN + 1e-9:
                y = first_y
                while y + ARRAY_VIA <= y2 - ARRAY_MARGIN + 1e-9:
                    self.box(cut, x, y, x + ARRAY_VIA, y + ARRAY_VIA)
                    y += ARRAY_PITCH
                x += ARRAY_PITCH

    def poly_contact(self, x, y):
        """A contact from poly to Metal1 centred at (x, y)."""
        self.box("GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.box("Metal1", x - 0.13, y - 0.1, x + 0.13, y + 0.1)

    def via(self, bottom, top, x, y, columns=1, rows=1):
        """A via stack from bottom to top centred at (x, y)."""
        # via_stack takes its counts as integers.
        return self.place("via_stack", x, y, 0, False, {
            "b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows,
            "vt1_columns": max(1, columns // 2), "vt1_rows": max(1, rows // 2)})

    def instance(self, path, where):
        """Copy the top cell of a drawn block's GDS in as a cell of its own, place it, and return its labels by net."""
        source = pya.Layout()
        source.read(path)
        top = source.top_cell()
        block = self.layout.create_cell(top.name)
        block.copy_tree(top)
        self.top.insert(pya.DCellInstArray(block.cell_index(), where))
        labels = {}
        for index in source.layer_indexes():
            if source.get_info(index).datatype == LABEL:
                for shape in top.shapes(index).each():
                    offset = shape.dtext.trans.disp
                    labels.setdefault(shape.dtext.string, []).append(where * pya.DPoint(offset.x, offset.y))
        return labels

    def label(self, net, layer, x, y):
        """A port label on a metal, which LVS and the benches take as the net's name."""
        self.top.shapes(self.layer(layer, LABEL)).insert(pya.DText(net, x, y))

    def write(self, path):
        self.layout.write(path)
