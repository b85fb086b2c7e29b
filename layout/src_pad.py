import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Drawing

# PAD AND SHIELD
PAD_DIAMETER = 60.0
SHIELD_MARGIN = 7.5  # Pad.fR: metal that leaves the pad runs on for 7 um
SHIELD = PAD_DIAMETER + 2 * SHIELD_MARGIN
CENTRE = SHIELD / 2
STRAP_WIDTH = 21.0  # carries SRC's current; 1.9 um clear of the octagon's corners for TM1.b

# ESD STRIPE
# The junction is drawn as rfin_pad's PMOS drain: 0.8 x 28.5 um, 58.6 um around as the kit's 2 kV diodes.
GATE_WIDTH = 0.8
DRAIN_LENGTH = 28.5
GATE_LENGTH = 0.13
DRAIN_METAL = 0.5  # inside the stripe, so that its fringe ends on the drain itself

# GRID AND RULES
CONTACT, CONTACT_PITCH = 0.16, 0.36
VIA, VIA_PITCH, VIA_MARGIN = 0.19, 0.48, 0.06
TOP_VIA, TOP_VIA_PITCH = 0.9, 1.96
CUTS = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2", ("Metal3", "Metal4"): "Via3",
        ("Metal4", "Metal5"): "Via4"}
STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]

# FLOORPLAN
# The column keeps the recommended 11.2 um from the pad to any active (Pad.d1R). It is rfin_pad's with a
# substrate tie under the VSS rail in place of the NMOS.
COLUMN = CENTRE + PAD_DIAMETER / 2 + 11.5  # west edge of the ESD column
STRIPE = (COLUMN + 2.6, COLUMN + 2.6 + GATE_WIDTH)
MIDDLE = sum(STRIPE) / 2
EAST_BAR = (STRIPE[1] + 1.0, STRIPE[1] + 2.0)
EAST = EAST_BAR[0] + 6.0
WELL_BOTTOM = CENTRE + 0.25
PMOS_DRAIN = (CENTRE + 2.75, CENTRE + 2.75 + DRAIN_LENGTH)
PMOS_Y = PMOS_DRAIN[1] + 0.47  # north end of the PMOS source
NTAP_RING = (WELL_BOTTOM + 0.5, PMOS_Y + 1.0)
TOP = NTAP_RING[1] + 1.5
STRAP = (CENTRE - STRAP_WIDTH / 2, CENTRE + STRAP_WIDTH / 2)
VSS_RAIL = (CENTRE - 30.0, STRAP[0] - 5.0)
VDD_RAIL = (STRAP[1] + 5.0, NTAP_RING[1])

drawing = Drawing("src_pad")


def box(layers, x1, y1, x2, y2):
    for layer in [layers] if isinstance(layers, str) else layers:
        drawing.box(layer, x1, y1, x2, y2)


def cuts(bottom, top, x1, y1, x2, y2):
    """Via arrays on a grid fixed to the cell, so that overlapping areas share their vias."""
    for lower, upper in zip(STACK, STACK[1:]):
        if STACK.index(lower) < STACK.index(bottom) or STACK.index(upper) > STACK.index(top):
            continue
        first_x = -(-(x1 + VIA_MARGIN) // VIA_PITCH) * VIA_PITCH
        first_y = -(-(y1 + VIA_MARGIN) // VIA_PITCH) * VIA_PITCH
        x = first_x
        while x + VIA <= x2 - VIA_MARGIN + 1e-9:
            y = first_y
            while y + VIA <= y2 - VIA_MARGIN + 1e-9:
                drawing.box(CUTS[lower, upper], x, y, x + VIA, y + VIA)
                y += VIA_PITCH
            x += VIA_PITCH


def column(cut, size, pitch, x, y1, y2):
    """One column of cuts centred on x from y1 up to y2."""
    y = y1
    while y + size <= y2 + 1e-9:
        drawing.box(cut, x - size / 2, y, x + size / 2, y + size)
        y += pitch


def poly_contact(x, y):
    drawing.box("GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    drawing.box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    drawing.box("Metal1", x - 0.13, y - 0.1, x + 0.13, y + 0.1)


def ring(kind, x1, y1, x2, y2):
    """A tie ring of four 1 um bars with Metal1 over all of it."""
    span = f"{x2 - x1:.2f}u"
    side = f"{y2 - y1 - 2.0:.2f}u"
    drawing.pcell(kind, x1, y1, w=span, l="1u")
    drawing.pcell(kind, x1, y2 - 1.0, w=span, l="1u")
    drawing.pcell(kind, x1, y1 + 1.0, w="1u", l=side)
    drawing.pcell(kind, x2 - 1.0, y1 + 1.0, w="1u", l=side)
    for bar in ((x1, y1, x2, y1 + 1.0), (x1, y2 - 1.0, x2, y2), (x1, y1, x1 + 1.0, y2), (x2 - 1.0, y1, x2, y2)):
        drawing.box("Metal1", *bar)


def top_vias(x1, y1, x2, y2):
    """TopVia2 array joining the strap's two layers, 0.5 inside its edges."""
    x = x1 + 0.5
    while x + TOP_VIA <= x2 - 0.5 + 1e-9:
        y = y1 + 0.5
        while y + TOP_VIA <= y2 - 0.5 + 1e-9:
            drawing.box("TopVia2", x, y, x + TOP_VIA, y + TOP_VIA)
            y += TOP_VIA_PITCH
        x += TOP_VIA_PITCH


def drain(y1, y2):
    """One column of contacts along a drain stripe, under a Metal1 strip narrower than the stripe."""
    column("Cont", CONTACT, CONTACT_PITCH, MIDDLE, y1, y2)
    drawing.box("Metal1", MIDDLE - DRAIN_METAL / 2, y1 - 0.1, MIDDLE + DRAIN_METAL / 2, y2 + 0.1)


# PAD AND STRAP
drawing.pcell("bondpad", CENTRE, CENTRE, diameter=f"{PAD_DIAMETER:g}u", bottomMetal="TM1")
box(["TopMetal1", "TopMetal2"], CENTRE + PAD_DIAMETER / 2 - 2.0, STRAP[0], EAST, STRAP[1])
top_vias(CENTRE + PAD_DIAMETER / 2, STRAP[0], EAST, STRAP[1])

# SHIELD
# On Metal1, which put 4 fF less on PAD than Metal2 in the extraction.
drawing.box("Metal1", 0.0, 0.0, SHIELD, SHIELD)

# SUBSTRATE TIE
drawing.pcell("ptap1", EAST_BAR[0], VSS_RAIL[0], w="1u", l=f"{VSS_RAIL[1] - VSS_RAIL[0]:.2f}u")
drawing.box("Metal1", SHIELD - 0.5, VSS_RAIL[0], EAST_BAR[1], VSS_RAIL[1])

# PMOS TO VDD
drawing.pcell("pmos", STRIPE[0], PMOS_Y, rotation=3, w=f"{GATE_WIDTH}u", l=f"{GATE_LENGTH}u", ng=1)
drawing.box("Activ", STRIPE[0], PMOS_DRAIN[0], STRIPE[1], PMOS_DRAIN[1])
drawing.box("pSD", STRIPE[0] - 0.18, PMOS_DRAIN[0] - 0.3, STRIPE[1] + 0.18, PMOS_Y)
drain(PMOS_DRAIN[0] + 0.25, PMOS_DRAIN[1] - 0.6)
gate_y = PMOS_Y - 0.405
drawing.box("GatPoly", COLUMN + 1.5, gate_y - 0.065, STRIPE[0], gate_y + 0.065)
poly_contact(COLUMN + 1.65, gate_y)
drawing.box("Metal1", COLUMN + 0.5, gate_y - 0.1, COLUMN + 1.78, gate_y + 0.1)
drawing.box("Metal1", STRIPE[0], PMOS_Y - 0.23, STRIPE[1], NTAP_RING[1] + 0.5)
ring("ntap1", COLUMN, NTAP_RING[0], EAST_BAR[1], NTAP_RING[1] + 1.0)
drawing.box("NWell", COLUMN - 0.5, WELL_BOTTOM, EAST_BAR[1] + 0.5, TOP)

# PAD STACK
# PAD runs on Metal2 from the drain's south end, over the well's south bar, and up to TopMetal1 under the strap.
drawing.box("Metal2", MIDDLE - DRAIN_METAL / 2, CENTRE - 1.5, MIDDLE + DRAIN_METAL / 2, PMOS_DRAIN[0] + 1.5)
column("Via1", VIA, VIA_PITCH, MIDDLE, PMOS_DRAIN[0] + 0.3, PMOS_DRAIN[0] + 1.4)
drawing.via("Metal2", "TopMetal1", MIDDLE, CENTRE, 2, 6)

# RAILS
for (low, high) in (VSS_RAIL, VDD_RAIL):
    box(["Metal1", "Metal2", "Metal3"], EAST_BAR[0], low, EAST_BAR[1], high)
    cuts("Metal1", "Metal3", EAST_BAR[0] + 0.1, low, EAST_BAR[1] - 0.1, high)
    drawing.box("Metal3", EAST_BAR[0], low, EAST, high)

# PINS
drawing.label("PAD", "TopMetal2", EAST - 2.0, CENTRE)
drawing.label("VSS", "Metal3", EAST - 2.0, sum(VSS_RAIL) / 2)
drawing.label("VDD", "Metal3", EAST - 2.0, sum(VDD_RAIL) / 2)

drawing.write(output)

# WIRE RESISTANCE
# SRC's current runs from the bond wire on the pad into the strap and leaves at its east edge. Sheets in
# ohm/sq: TopMetal1 0.018, TopMetal2 0.011, both 0.0068 with the strap's TopVia2 array between them.
#
# route                           layers            width   length  squares  ohms
# pad, bond to its east edge      TopMetal2         60      30      0.5      0.006
# strap                           TopMetal1-2       21      21.9    1.04     0.007
# total                                                                      0.013
