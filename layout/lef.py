import os
import sys

import klayout.db as db

# Routing metals by GDS layer number, with the names of the kit's technology LEF, and the least space of each.
METALS = {
    8: ("Metal1", 0.18), 10: ("Metal2", 0.21), 30: ("Metal3", 0.21), 50: ("Metal4", 0.21), 67: ("Metal5", 0.21),
    126: ("TopMetal1", 1.64), 134: ("TopMetal2", 2.0),
}
DRAWING = 0

PORTS = {
    "RFIN": ("INPUT", "SIGNAL"),
    "SRC": ("INOUT", "SIGNAL"),
    "OUT": ("OUTPUT", "SIGNAL"),
    "BAND": ("INPUT", "SIGNAL"),
    "L5": ("INPUT", "SIGNAL"),
    "EN": ("INPUT", "SIGNAL"),
    "TRIM0": ("INPUT", "SIGNAL"),
    "TRIM1": ("INPUT", "SIGNAL"),
    "TRIM2": ("INPUT", "SIGNAL"),
    "VDD": ("INOUT", "POWER"),
    "VSS": ("INOUT", "GROUND"),
}
OTHER_PORT = ("INOUT", "SIGNAL")

# Gaps under 1 um between obstructions are filled, which keeps the whole IP's abstract near 2,000 rectangles
# in place of 3,000 at 0.5 um.
CLOSE = 1.0


def top_cell(path):
    if not os.path.isfile(path):
        raise FileNotFoundError(f"no layout at {path}")
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path} holds {len(tops)} top cells, and an abstract needs exactly one")
    return layout, tops[0]


def metal_regions(layout, top):
    """The merged drawing of each routing metal, flattened, by LEF name."""
    regions = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer in METALS and info.datatype == DRAWING:
            regions[METALS[info.layer][0]] = db.Region(top.begin_shapes_rec(index)).merged()
    return regions


def port_labels(layout, top):
    """(net, LEF layer, point) for each text on a metal's layer number in the top cell alone."""
    labels = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer not in METALS:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels.append((shape.text.string, METALS[info.layer][0], shape.text.trans.disp.to_p()))
    return labels


def pin_shapes(labels, metals, dbu):
    """{net: [(LEF layer, Region)]}, one entry a port: the merged metal that holds the label's point."""
    pins = {}
    for net, layer, point in labels:
        probe = db.Region(db.Box(point, point).enlarged(1, 1))
        found = metals.get(layer, db.Region()).interacting(probe)
        if found.is_empty():
            raise ValueError(f"the label {net} at {point.to_dtype(dbu)} lies on no {layer} shape")
        ports = pins.setdefault(net, [])
        if not any(taken == layer and (found - region).is_empty() for taken, region in ports):
            ports.append((layer, found))
    return pins


def number(value, dbu):
    return f"{value * dbu:.4f}".rstrip("0").rstrip(".")


def geometry(region, dbu, indent):
    """RECT entries for Manhattan metal, POLYGON for a shape with slanted edges, such as a pad's corners."""
    lines = []
    for shape in region.each():
        if shape.is_rectilinear():
            pieces = [piece.bbox() for piece in shape.decompose_trapezoids(db.Polygon.TD_htrapezoids)]
            lines += [f"{indent}RECT {' '.join(number(value, dbu) for value in (box.left, box.bottom, box.right, box.top))} ;"
                      for box in pieces]
        else:
            pieces = [shape] if shape.holes() == 0 else map(db.Polygon, shape.decompose_trapezoids(db.Polygon.TD_htrapezoids))
            for piece in pieces:
                points = " ".join(f"{number(point.x, dbu)} {number(point.y, dbu)}" for point in piece.each_point_hull())
                lines.append(f"{indent}POLYGON {points} ;")
    return lines


def ordered(nets):
    known = [net for net in PORTS if net in nets]
    return known + sorted(net for net in nets if net not in PORTS)


def abstract(path):
    """The LEF text of the layout's top cell."""
    layout, top = top_cell(path)
    dbu = layout.dbu
    box = top.bbox()
    if box.empty():
        raise ValueError(f"{top.name} in {path} is empty")
    if box.left < 0 or box.bottom < 0:
        raise ValueError(f"{top.name} reaches below or left of its origin, to {box.p1.to_dtype(dbu)}, which ORIGIN 0 0 can't hold")

    metals = metal_regions(layout, top)
    labels = port_labels(layout, top)
    if not labels:
        raise ValueError(f"{top.name} in {path} has no port label on a metal")
    pins = pin_shapes(labels, metals, dbu)

    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {top.name}",
             "  CLASS BLOCK ;",
             f"  FOREIGN {top.name} 0 0 ;",
             "  ORIGIN 0 0 ;",
             f"  SIZE {number(box.right, dbu)} BY {number(box.top, dbu)} ;"]

    # PINS
    for net in ordered(pins):
        direction, use = PORTS.get(net, OTHER_PORT)
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        for layer, region in pins[net]:
            lines += ["    PORT", f"      LAYER {layer} ;", *geometry(region, dbu, "        "), "    END"]
        lines.append(f"  END {net}")

    # OBSTRUCTIONS
    # Each layer's obstruction stays one space clear of the pins on that layer, so that a router can reach them.
    close = round(CLOSE / 2 / dbu)
    obstruction = []
    for layer, space in METALS.values():
        if layer not in metals or metals[layer].is_empty():
            continue
        taken = db.Region()
        for ports in pins.values():
            for pin_layer, region in ports:
                if pin_layer == layer:
                    taken += region
        rest = (metals[layer] - taken).sized(close).sized(-close) - taken.sized(round(space / dbu))
        if not rest.is_empty():
            obstruction += [f"    LAYER {layer} ;", *geometry(rest.merged(), dbu, "      ")]
    if obstruction:
        lines += ["  OBS", *obstruction, "  END"]

    lines += [f"END {top.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit("usage: lef.py LAYOUT.gds ABSTRACT.lef")
    source, target = arguments
    try:
        text = abstract(source)
    except (OSError, ValueError, RuntimeError) as error:
        raise SystemExit(f"lef.py: {error}")
    os.makedirs(os.path.dirname(os.path.abspath(target)), exist_ok=True)
    with open(target, "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    main(sys.argv[1:])
