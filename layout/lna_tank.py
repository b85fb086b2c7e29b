import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import CUTS, METALS, Drawing

# PLATES
L5_SIDE = 16.6
FIXED_SIDE = 17.65
SWITCHED_SIDE = 33.6
UNIT_SIDE = 11.0  # trim unit plate

# GRID AND RULES
VIA = 0.19
VIA_PITCH = 0.41  # single column, 0.22 space
WIDE_SPACE = 0.6  # beside lines wider than 10 um over a run above 10 um

# FLOORPLAN
# West to east: the L5 plate over its switch with the decoder north of it, the fixed plate over the VSS plane,
# and the switched plate over its switch. The north pins stay where lna_core meets them. The trim bank and its
# decoder lie south of them, and EN and VDD reach it down the west edge.
PLATE_MARGIN, PLATE_GAP = 0.6, 1.0  # the cmim PCell's Metal5 reaches 0.6 past the MIM
L5_EDGE = L5_SIDE + 2 * PLATE_MARGIN
FIXED_LEFT = L5_EDGE + PLATE_GAP
FIXED_EDGE = FIXED_LEFT + FIXED_SIDE + 2 * PLATE_MARGIN
SWITCHED_LEFT = 51.05  # the fixed plate's old slot keeps the plane and everything east of it in place
SWITCHED_RIGHT = SWITCHED_LEFT + SWITCHED_SIDE + 2 * PLATE_MARGIN
SWITCHED_TOP = SWITCHED_SIDE + 2 * PLATE_MARGIN
TOP = 37.1
VSS_PIN = (22.95, 34.95)
VDD_PIN = (55.95, 58.95)

FINGER_PITCH, ACTIVE, GAP, BRIDGE = 0.51, 5.0, 0.3, 0.66
BUS_BOTTOM = 1.6
DRAIN_STACK = (1.25, 3.75)  # along each drain stripe
ROW_X, FINGERS = SWITCHED_LEFT + 0.8, 30
ROW_RIGHT = ROW_X + FINGERS * FINGER_PITCH + 0.3
BUS_HEIGHTS = [3.0, 4.5, 3.0]  # the middle bus takes two rows
STRAP = (ROW_RIGHT + 0.4, ROW_RIGHT + 0.7)
L5_ROW_X, L5_FINGERS = 4.2, 20
L5_ROW_RIGHT = L5_ROW_X + L5_FINGERS * FINGER_PITCH + 0.3
L5_BUS_HEIGHTS = [3.0, 3.0]
L5_STRAP = (3.6, 3.9)
CONDUIT = 15.0  # west edge of the L5 switch's return into the plane

BAND_WIRE, L5_WIRE = (3.3, 3.6), (1.2, 1.5)
BAND_PAD, L5_PAD = (0.3, 3.3), (5.3, 8.3)
EN_PAD = (1.5, 4.5)  # along the north edge
EN_TRUNK, VDD_TRUNK = (0.3, 0.8), (1.1, 1.6)  # Metal3, down the west edge
TRACK = 0.3  # decoder wires on Metal2 and the top band's SEL1
PULL_UP_L, PULL_UP_W = 2.0, 0.3  # narrow, so that an on pull-up loads its off bank less
PULL_UP_SOURCE = PULL_UP_L + 0.45  # west edge of the PCell's source stripe
TRIM_PULL_UP_L = 4.0

# TRIM BANK
# Unit plates side by side, one for TRIM0, two for TRIM1 and four for TRIM2, each over its own row of 20 fingers
# of 3.5 um. Plates of one weight touch and share their bottom node. The row's VSS bus runs along the top edge
# and meets the plane and the south buses of both band switches.
TRIM_LEFT, TRIM_GAP = 2.2, 1.0
UNIT = UNIT_SIDE + 2 * PLATE_MARGIN
WEIGHTS = (1, 2, 4)
TRIM_FINGERS, TRIM_ACTIVE = 20, 3.5
TRIM_ROW = TRIM_FINGERS * FINGER_PITCH + 0.3
TRIM_STACK = (0.875, 2.625)  # along each drain stripe
TRIM_BUS = (-3.0, 0.0)
TRIM_ROW_Y = TRIM_BUS[0] - GAP - TRIM_ACTIVE
TRIM_GATE = TRIM_ROW_Y - 0.33
PLATE_TOP = -2.4
PLATE_BOTTOM = PLATE_TOP - UNIT
BOTTOM = -19.0

drawing = Drawing("lna_tank")


def column(bottom, top, x, y1, y2):
    """A stripe 0.21 wide from bottom to top metal with one column of vias."""
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    drawing.box(levels[:-1] if top == "Metal5" else levels, x - 0.105, y1, x + 0.105, y2)
    count = int((y2 - y1 - 0.1 + 0.22) // VIA_PITCH)
    start = (y1 + y2) / 2 - (count * VIA_PITCH - 0.22) / 2
    for lower, upper in zip(levels, levels[1:]):
        for i in range(count):
            y = start + i * VIA_PITCH
            drawing.box(CUTS[lower, upper], x - VIA / 2, y, x + VIA / 2, y + VIA)


def gate_via(x, y):
    """A poly contact with a via up to Metal2, its Metal1 grown to the least area (M1.d)."""
    drawing.poly_contact(x, y)
    drawing.box("Metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    drawing.via("Metal1", "Metal2", x, y)


def switch(row_x, fingers, bus_heights, gate_line):
    """Pairs of rows of 5 um fingers sharing a gate bridge. Returns the bus bottoms and the gate heights."""
    buses, gates = [BUS_BOTTOM], []
    for pair in range(len(bus_heights) - 1):
        lower = buses[-1] + bus_heights[pair] + GAP
        upper = lower + ACTIVE + BRIDGE
        for y in (lower, upper):
            drawing.pcell("nmos", row_x, y, w=f"{fingers * ACTIVE:g}u", l="0.13u", ng=fingers)

        bridge = lower + ACTIVE + 0.18
        gate = bridge + 0.15
        gates.append(gate)
        drawing.box("GatPoly", row_x + 0.34, bridge, row_x + 0.47 + (fingers - 1) * FINGER_PITCH, bridge + 0.3)
        for k in range(fingers):
            drawing.poly_contact(row_x + 0.405 + k * FINGER_PITCH, gate)
        drawing.box("Metal1", gate_line[0], gate - 0.1, gate_line[1], gate + 0.1)

        for k in range(fingers + 1):
            x = row_x + 0.15 + k * FINGER_PITCH
            for y, bus_edge in ((lower, lower - GAP), (upper, upper + ACTIVE + GAP)):
                if k % 2:
                    column("Metal1", "Metal5", x, y + DRAIN_STACK[0], y + DRAIN_STACK[1])
                else:
                    drawing.box("Metal1", x - 0.08, min(y, bus_edge), x + 0.08, max(y + ACTIVE, bus_edge))
        buses.append(upper + ACTIVE + GAP)

    row_right = row_x + fingers * FINGER_PITCH + 0.3
    for y, height in zip(buses, bus_heights):
        drawing.pcell("ptap1", row_x, y + 0.5, w=f"{row_right - row_x:.2f}u", l=f"{height - 1.0:.2f}u")
    return buses, gates


# CAPACITORS
drawing.pcell("cmim", PLATE_MARGIN, PLATE_MARGIN, w=f"{L5_SIDE:g}u", l=f"{L5_SIDE:g}u")
drawing.pcell("cmim", FIXED_LEFT + PLATE_MARGIN, PLATE_MARGIN, w=f"{FIXED_SIDE:g}u", l=f"{FIXED_SIDE:g}u")
drawing.pcell("cmim", SWITCHED_LEFT + PLATE_MARGIN, PLATE_MARGIN, w=f"{SWITCHED_SIDE:g}u", l=f"{SWITCHED_SIDE:g}u")

# OUT sheet over the three top plates, with the west pin
inset = PLATE_MARGIN + 0.38
drawing.box("TopMetal1", 0.0, inset, SWITCHED_RIGHT - inset, L5_EDGE - inset)
drawing.box("TopMetal1", FIXED_LEFT + inset, inset, FIXED_EDGE - inset, FIXED_EDGE - FIXED_LEFT - inset)
drawing.box("TopMetal1", SWITCHED_LEFT + inset, inset, SWITCHED_RIGHT - inset, SWITCHED_TOP - inset)
drawing.box("TopMetal1", 0.0, inset, 2.0, 24.0)

# SWITCH ROWS
# Two pairs of 30-finger rows under the switched plate and one pair of 20-finger rows under the L5 plate. The
# source stripes stay on Metal1 alone, which keeps about 90 fF of Metal2 coupling off XT for 0.013 ohm, and at
# the PCell's 0.16 width, which keeps another 7 fF off XT. The drain stacks cover the middle half of each drain
# stripe and leave the PCell's 0.16 Metal1 on the rest: that keeps 10 fF off XT for about 0.05 ohm more in the
# cuts. The L5 rows are drawn the same way for X5.
buses, gates = switch(ROW_X, FINGERS, BUS_HEIGHTS, (ROW_X, STRAP[1]))
l5_buses, l5_gates = switch(L5_ROW_X, L5_FINGERS, L5_BUS_HEIGHTS, (L5_STRAP[0], L5_ROW_RIGHT))
for bus_bottoms, plate_top in ((buses, SWITCHED_TOP), (l5_buses, L5_EDGE)):
    if bus_bottoms[-1] - GAP - ACTIVE + DRAIN_STACK[1] > plate_top - 1.0:
        raise SystemExit("a drain stack reaches past its plate")

# VSS PLANE
# Under the fixed plate, whose bottom plate is VSS, Metal1 to Metal4 cost no capacitance, so they make one plane
# from the L5 switch to the switched plate's buses. Metal1 and Metal2 stop 0.6 short of the top band, and Metal3
# and Metal4 go on up to the north VSS pin.
# A notch up from its south edge keeps it under the 30 um width that would need slits (Slt.c), where only the
# bottom bus's quarter of the L2 current has to go round it.
plane_top = buses[-1] + BUS_HEIGHTS[-1]
notch = (39.8, 40.8, 14.0)
for x1, x2, y1 in ((L5_EDGE, notch[0], 0.0), (notch[0], notch[1], notch[2]), (notch[1], SWITCHED_LEFT, 0.0)):
    drawing.box(["Metal1", "Metal2", "Metal3", "Metal4"], x1, y1, x2, plane_top)
    drawing.cuts("Metal1", "Metal4", x1, y1, x2, plane_top)
drawing.cuts("Metal4", "Metal5", VSS_PIN[0], 0.0, VSS_PIN[1], FIXED_EDGE - FIXED_LEFT)
drawing.box(["Metal3", "Metal4"], VSS_PIN[0], TOP - 3.0, VSS_PIN[1], TOP)
drawing.cuts("Metal3", "Metal4", VSS_PIN[0], plane_top, VSS_PIN[1], TOP)

# Switched plate's buses on Metal1 and Metal2 alone: Metal3 and Metal4 under the plate added 17 fF from XT to VSS.
for y, height in zip(buses, BUS_HEIGHTS):
    drawing.box(["Metal1", "Metal2"], SWITCHED_LEFT - 1.0, y, ROW_RIGHT, y + height)
    drawing.cuts("Metal1", "Metal2", SWITCHED_LEFT, y, ROW_RIGHT, y + height)

# The L5 switch's buses and the conduit east of its rows take Metal3 as well. Under X5 that costs under 2 fF.
for y, height in zip(l5_buses, L5_BUS_HEIGHTS):
    drawing.box(["Metal1", "Metal2", "Metal3"], L5_ROW_X, y, L5_EDGE, y + height)
    drawing.cuts("Metal1", "Metal3", L5_ROW_X, y, L5_EDGE, y + height)
conduit = (CONDUIT, l5_buses[0], L5_EDGE, l5_buses[-1] + L5_BUS_HEIGHTS[-1])
drawing.box(["Metal1", "Metal2", "Metal3"], *conduit)
drawing.cuts("Metal1", "Metal3", *conduit)

# DECODER
# One row north of the L5 plate: MPU5, then NAND(L5B, EN) -> SEL5, L5 -> L5B and NAND3(BAND, L5B, EN) -> SEL1.
# NMOS sources go down to the L5 switch's top bus and PMOS sources up to a VDD rail. Inputs run east on Metal1
# tracks between the rows and outputs rise on Metal2, so that no track crosses an output.
nmos_y = l5_buses[-1] + L5_BUS_HEIGHTS[-1] + 0.74
pmos_y = nmos_y + 6.4
rail = (pmos_y + 2.6, pmos_y + 3.1)
pull_up_x, nand2_x, l5_x, nand3_x, tap_x = 2.0, 7.6, 9.7, 11.3, 14.0
riser_x = 15.0
en_y, band_y, l5b_y, l5_y = nmos_y + 3.5, nmos_y + 4.1, nmos_y + 4.7, nmos_y + 5.3
link_y = pmos_y + 1.0  # SEL5 from the NAND's PMOS drain to MPU5's gate

drawing.pcell("pmos", pull_up_x, pmos_y, w=f"{PULL_UP_W:g}u", l=f"{TRIM_PULL_UP_L:g}u", ng=1)
gates_at = {}
for x, nmos_w, fingers in ((nand2_x, 2, 2), (l5_x, 1, 1), (nand3_x, 3, 3)):
    drawing.pcell("nmos", x, nmos_y, w=f"{nmos_w * fingers:g}u", l="0.13u", ng=fingers)
    drawing.pcell("pmos", x, pmos_y, w=f"{2 * fingers:g}u", l="0.13u", ng=fingers)
    for k in range(fingers):
        drawing.box("GatPoly", x + 0.34 + k * FINGER_PITCH, nmos_y + nmos_w + 0.18, x + 0.47 + k * FINGER_PITCH, pmos_y - 0.18)
drawing.pcell("ntap1", tap_x, pmos_y, w="1u", l="2u")
drawing.box("NWell", pull_up_x - 0.31, pmos_y - 0.31, tap_x + 1.24, pmos_y + 2.31)


def stripe(x, k):
    return x + 0.15 + k * FINGER_PITCH


def finger(x, k):
    return x + 0.405 + k * FINGER_PITCH


# NMOS sources down to the bus, PMOS sources and the tap up to the rail, which rises to the top band
for x in (stripe(nand2_x, 2), stripe(l5_x, 1), stripe(nand3_x, 3)):
    drawing.box("Metal1", x - 0.08, l5_buses[-1] + 1.0, x + 0.08, nmos_y)
drawing.box("Metal1", VDD_TRUNK[0], rail[0], riser_x + 0.3, rail[1])
for x in (stripe(nand2_x, 0), stripe(nand2_x, 2), stripe(l5_x, 1), stripe(nand3_x, 0), stripe(nand3_x, 2)):
    drawing.box("Metal1", x - 0.08, pmos_y + 1.9, x + 0.08, rail[0] + 0.1)
drawing.box("Metal1", pull_up_x + TRIM_PULL_UP_L + 0.45, pmos_y, pull_up_x + TRIM_PULL_UP_L + 0.61, rail[0] + 0.1)
drawing.box("Metal1", tap_x + 0.08, pmos_y + 1.7, tap_x + 0.92, rail[0] + 0.1)

# Outputs: NMOS drain to the PMOS drains on Metal2
drawing.via("Metal1", "Metal2", stripe(nand2_x, 0), nmos_y + 1.0)
drawing.box("Metal2", stripe(nand2_x, 0) - 0.15, nmos_y + 1.0, stripe(nand2_x, 0) + 0.15, nmos_y + 2.95)
drawing.box("Metal2", stripe(nand2_x, 0) - 0.15, nmos_y + 2.65, stripe(nand2_x, 1) + 0.15, nmos_y + 2.95)
drawing.box("Metal2", stripe(nand2_x, 1) - 0.15, nmos_y + 2.65, stripe(nand2_x, 1) + 0.15, link_y + 0.15)
drawing.via("Metal1", "Metal2", stripe(nand2_x, 1), link_y)
drawing.via("Metal1", "Metal2", stripe(l5_x, 0), nmos_y + 0.5)
drawing.via("Metal1", "Metal2", stripe(l5_x, 0), link_y)
drawing.box("Metal2", stripe(l5_x, 0) - 0.15, nmos_y + 0.5, stripe(l5_x, 0) + 0.15, link_y)
drawing.via("Metal1", "Metal2", stripe(nand3_x, 0), nmos_y + 1.5)
drawing.box("Metal2", stripe(nand3_x, 0) - 0.15, nmos_y + 1.5, stripe(nand3_x, 0) + 0.15, nmos_y + 5.85)
drawing.box("Metal2", stripe(nand3_x, 0) - 0.15, nmos_y + 5.55, stripe(nand3_x, 1) + 0.15, nmos_y + 5.85)
for k in (1, 3):
    drawing.via("Metal1", "Metal2", stripe(nand3_x, k), link_y)
drawing.box("Metal2", stripe(nand3_x, 1) - 0.15, nmos_y + 5.55, stripe(nand3_x, 1) + 0.15, link_y + 0.15)
drawing.box("Metal2", stripe(nand3_x, 1) - 0.15, link_y - 0.15, stripe(nand3_x, 3) + 0.15, link_y + 0.15)

# L5 from its pad to the inverter
drawing.box("Metal2", 0.0, L5_PAD[0], 3.0, L5_PAD[1])
drawing.box("Metal2", L5_WIRE[0], L5_PAD[1], L5_WIRE[1], l5_y + 0.15)
drawing.via("Metal1", "Metal2", sum(L5_WIRE) / 2, l5_y)
drawing.box("Metal1", sum(L5_WIRE) / 2, l5_y - 0.1, finger(l5_x, 0), l5_y + 0.1)
drawing.poly_contact(finger(l5_x, 0), l5_y)

# BAND from its pad to the NAND3
drawing.box("Metal2", 0.0, BAND_PAD[0], 3.0, BAND_PAD[1])
drawing.box("Metal2", 3.0, BAND_PAD[0], BAND_WIRE[1], BAND_PAD[0] + 0.5)
drawing.box("Metal2", BAND_WIRE[0], BAND_PAD[0], BAND_WIRE[1], band_y + 0.15)
drawing.via("Metal1", "Metal2", sum(BAND_WIRE) / 2, band_y)
drawing.box("Metal1", sum(BAND_WIRE) / 2, band_y - 0.1, finger(nand3_x, 0), band_y + 0.1)
drawing.poly_contact(finger(nand3_x, 0), band_y)

# L5B from the inverter to both NANDs
drawing.via("Metal1", "Metal2", stripe(l5_x, 0), l5b_y)
drawing.box("Metal1", finger(nand2_x, 0), l5b_y - 0.1, finger(nand3_x, 1), l5b_y + 0.1)
drawing.poly_contact(finger(nand2_x, 0), l5b_y)
drawing.poly_contact(finger(nand3_x, 1), l5b_y)

# EN from the trunk to both NANDs
drawing.box("Metal1", sum(EN_TRUNK) / 2, en_y - 0.1, finger(nand3_x, 2), en_y + 0.1)
drawing.poly_contact(finger(nand2_x, 1), en_y)
drawing.poly_contact(finger(nand3_x, 2), en_y)

# SEL5 to the L5 switch's gate strap on Metal1, and to MPU5's gate on Metal2
sel5 = stripe(nand2_x, 0)
drawing.box("Metal1", sel5 - 0.08, nmos_y + 2.0, sel5 + 0.08, nmos_y + 2.5)
drawing.box("Metal1", L5_STRAP[0], l5_gates[0] - 0.1, L5_STRAP[1], nmos_y + 2.5)
drawing.box("Metal1", L5_STRAP[0], nmos_y + 2.2, sel5 + 0.08, nmos_y + 2.5)
drawing.box("GatPoly", pull_up_x + 2.2, pmos_y + 0.48, pull_up_x + 2.5, link_y + 0.15)
gate_via(pull_up_x + 2.35, link_y)
drawing.box("Metal2", pull_up_x + 2.2, link_y - 0.15, stripe(nand2_x, 1), link_y + 0.15)

# MPU5 drain to X5 on a Metal5 tab from the L5 plate
column("Metal1", "Metal5", pull_up_x + 0.15, pmos_y - 0.1, pmos_y + 1.0)
drawing.box("Metal5", pull_up_x - 0.2, L5_EDGE - 0.6, pull_up_x + 0.5, pmos_y + 1.3)

# TOP BAND
# SEL1 on Metal2 and VDD on Metal1 run east along the north edge, under both north pins.
band = (plane_top + WIDE_SPACE + 0.08, TOP - 0.3)
sel1 = stripe(nand3_x, 1)
drawing.box("Metal2", sel1 - 0.15, link_y, sel1 + 0.15, band[0] + TRACK)
drawing.box("Metal2", sel1 - 0.15, band[0], STRAP[1], band[0] + TRACK)
drawing.box("Metal1", riser_x, rail[0], riser_x + 0.3, band[1])
drawing.box("Metal1", riser_x, band[0], VDD_PIN[1], band[1])

# VDD pin
drawing.box("Metal3", VDD_PIN[0], TOP - 3.0, VDD_PIN[1], TOP)
drawing.box("Metal2", VDD_PIN[0], band[1] - 0.9, VDD_PIN[1], band[1])
drawing.cuts("Metal1", "Metal3", VDD_PIN[0], band[1] - 0.9, VDD_PIN[1], band[1])

# PULL-UP MPU
# On XT east of the L2 switch's gate strap, gated by SEL1.
pull_up_y = SWITCHED_TOP - 3.7
mpu_x = STRAP[1] + 0.45
mpu_tap_x = mpu_x + PULL_UP_L + 1.2
drawing.pcell("pmos", mpu_x, pull_up_y, w=f"{PULL_UP_W:g}u", l=f"{PULL_UP_L:g}u", ng=1)
drawing.pcell("ntap1", mpu_tap_x, pull_up_y, w="1u", l="2u")
drawing.box("NWell", mpu_x - 0.31, pull_up_y - 0.31, mpu_tap_x + 1.24, pull_up_y + 2.31)
column("Metal1", "Metal5", mpu_x + 0.15, pull_up_y, pull_up_y + 2.0)

# SEL1 to both pairs' gate lines and to the MPU gate
drawing.box("Metal1", STRAP[0], gates[0] - 0.1, STRAP[1], band[0] + TRACK)
drawing.via("Metal1", "Metal2", sum(STRAP) / 2, band[0] + TRACK / 2)
drawing.box("GatPoly", mpu_x + 0.34, pull_up_y - 0.6, mpu_x + 0.84, pull_up_y - 0.18)
drawing.poly_contact(mpu_x + 0.59, pull_up_y - 0.45)
drawing.box("Metal1", STRAP[0], pull_up_y - 0.55, mpu_x + 0.72, pull_up_y - 0.35)

# VDD on Metal3 from the pin to the MPU source and its tap
supply = (pull_up_y + 2.5, pull_up_y + 3.5)
drawing.box("Metal1", mpu_x + PULL_UP_SOURCE, pull_up_y, mpu_x + PULL_UP_SOURCE + 0.16, supply[0] + 0.1)
drawing.box("Metal1", mpu_tap_x + 0.08, pull_up_y + 1.7, mpu_tap_x + 0.92, supply[0] + 0.1)
drawing.box("Metal1", mpu_x + PULL_UP_SOURCE - 0.05, supply[0], mpu_tap_x + 1.0, supply[1])
drawing.box("Metal2", mpu_tap_x, supply[0], mpu_tap_x + 1.0, supply[1])
drawing.box("Metal3", VDD_PIN[1], TOP - 1.6, mpu_tap_x + 1.0, TOP)
drawing.box("Metal3", mpu_tap_x, supply[0], mpu_tap_x + 1.0, TOP)
drawing.cuts("Metal1", "Metal3", mpu_tap_x, supply[0], mpu_tap_x + 1.0, supply[1])

# TRIM BANK
def trim_row(row_x):
    """One unit's row of fingers with its gate bridge below. Drain stacks up to the plate, sources up to the bus."""
    drawing.pcell("nmos", row_x, TRIM_ROW_Y, w=f"{TRIM_FINGERS * TRIM_ACTIVE:g}u", l="0.13u", ng=TRIM_FINGERS)
    bridge = TRIM_ROW_Y - 0.18
    drawing.box("GatPoly", row_x + 0.34, bridge - 0.3, row_x + 0.47 + (TRIM_FINGERS - 1) * FINGER_PITCH, bridge)
    for k in range(TRIM_FINGERS):
        drawing.poly_contact(finger(row_x, k), TRIM_GATE)
    for k in range(TRIM_FINGERS + 1):
        if k % 2:
            column("Metal1", "Metal5", stripe(row_x, k), TRIM_ROW_Y + TRIM_STACK[0], TRIM_ROW_Y + TRIM_STACK[1])
        else:
            column("Metal1", "Metal2", stripe(row_x, k), TRIM_ROW_Y + 0.3, TRIM_BUS[0] - 0.1)
            drawing.box(["Metal1", "Metal2"], stripe(row_x, k) - 0.105, TRIM_BUS[0] - 0.1, stripe(row_x, k) + 0.105, TRIM_BUS[0])
    drawing.pcell("ptap1", row_x, TRIM_BUS[0] + 0.5, w=f"{TRIM_ROW:.2f}u", l=f"{TRIM_BUS[1] - TRIM_BUS[0] - 1.0:.2f}u")


# Plates west to east by weight, each weight's gate line under its rows
groups, left = [], TRIM_LEFT
for count in WEIGHTS:
    rows = [left + n * UNIT + (UNIT - TRIM_ROW) / 2 for n in range(count)]
    for n in range(count):
        drawing.pcell("cmim", left + n * UNIT + PLATE_MARGIN, PLATE_BOTTOM + PLATE_MARGIN, w=f"{UNIT_SIDE:g}u", l=f"{UNIT_SIDE:g}u")
    for row_x in rows:
        trim_row(row_x)
    drawing.box("Metal1", rows[0] + 0.3, TRIM_GATE - 0.1, rows[-1] + TRIM_ROW - 0.3, TRIM_GATE + 0.1)
    groups.append((left, left + count * UNIT, rows))
    left += count * UNIT + TRIM_GAP
trim_right = groups[-1][1]
if TRIM_ROW_Y + TRIM_STACK[1] > PLATE_TOP - 1.0 or TRIM_ROW_Y + TRIM_STACK[0] < PLATE_BOTTOM + 1.0:
    raise SystemExit("a trim drain stack reaches past its plate")
if TRIM_ROW > UNIT - 1.0:
    raise SystemExit("a trim row is wider than its plate")

# VSS bus along the top of the rows, joined to the plane and to the south buses of both band switches. Under the
# plates' edge its Metal3 and Metal4 cost each unit about 0.3 fF.
drawing.box(["Metal1", "Metal2", "Metal3", "Metal4"], TRIM_LEFT, TRIM_BUS[0], trim_right, TRIM_BUS[1])
drawing.cuts("Metal1", "Metal4", TRIM_LEFT, TRIM_BUS[0], trim_right, TRIM_BUS[1])
for x1, x2 in ((L5_ROW_X, L5_EDGE), (SWITCHED_LEFT, ROW_RIGHT)):
    drawing.box(["Metal1", "Metal2"], x1, TRIM_BUS[1], x2, BUS_BOTTOM)
    drawing.cuts("Metal1", "Metal2", x1, TRIM_BUS[0], x2, BUS_BOTTOM)

# OUT sheet over the trim plates, bridged to the band plates' sheet once a unit. Bridges, not one sheet, keep
# TopMetal1 under the 30 um width that would need slits.
drawing.box("TopMetal1", TRIM_LEFT + inset, PLATE_BOTTOM + inset, trim_right - inset, PLATE_TOP - inset)
for start, end, rows in groups:
    for row_x in rows:
        centre = row_x + TRIM_ROW / 2
        drawing.box("TopMetal1", centre - 2.0, PLATE_TOP - inset, centre + 2.0, inset + 1.0)

# TRIM DECODER
# Under each weight's plates: its pull-up, NAND(TRIMkB, EN) -> SELTk and TRIMk -> TRIMkB, PMOS under a VDD rail
# below the gate lines and NMOS over a VSS rail. Inputs run on Metal1 tracks between the rows and outputs rise on
# Metal2. SELTk rises on to its weight's gate line.
t_pmos_y = TRIM_GATE - 3.3  # bottom of the 2 um PMOS
t_nmos_top = t_pmos_y - 3.0
t_rail = (TRIM_GATE - 0.77, TRIM_GATE - 0.37)
t_vss = (t_nmos_top - 2.9, t_nmos_top - 2.3)
t_en_y, t_bar_y, t_in_y = t_nmos_top + 0.65, t_nmos_top + 1.25, t_nmos_top + 1.85
t_link_y = t_pmos_y + 1.1  # SELTk from the NAND's PMOS drain to the pull-up's gate
PULL_UP_OFFSET, NAND_OFFSET, INVERTER_OFFSET = 0.8, 6.4, 8.7  # from each weight's west plate edge

drawing.box("Metal1", VDD_TRUNK[0], t_rail[0], groups[-1][0] + INVERTER_OFFSET + 2.8, t_rail[1])
drawing.box("Metal1", TRIM_LEFT, t_vss[0], groups[-1][0] + INVERTER_OFFSET + 1.0, t_vss[1])
drawing.box("NWell", groups[0][0] + PULL_UP_OFFSET - 0.31, t_pmos_y - 0.31,
            groups[-1][0] + INVERTER_OFFSET + 2.84, t_pmos_y + 2.31)
drawing.box("Metal1", sum(EN_TRUNK) / 2, t_en_y - 0.1, groups[-1][0] + NAND_OFFSET + 0.915, t_en_y + 0.1)

trim_pads = []
for bit, (start, end, rows) in enumerate(groups):
    pull_up, nand, inverter = start + PULL_UP_OFFSET, start + NAND_OFFSET, start + INVERTER_OFFSET
    tap, line = inverter + 1.6, inverter + 1.3
    pull_up_y = t_pmos_y + 2.0 - PULL_UP_W
    drawing.pcell("pmos", pull_up, pull_up_y, w=f"{PULL_UP_W:g}u", l=f"{TRIM_PULL_UP_L:g}u", ng=1)
    drawing.pcell("nmos", nand, t_nmos_top - 2.0, w="4u", l="0.13u", ng=2)
    drawing.pcell("pmos", nand, t_pmos_y, w="4u", l="0.13u", ng=2)
    drawing.pcell("nmos", inverter, t_nmos_top - 1.0, w="1u", l="0.13u", ng=1)
    drawing.pcell("pmos", inverter, t_pmos_y, w="2u", l="0.13u", ng=1)
    drawing.pcell("ntap1", tap, t_pmos_y, w="1u", l="2u")
    for x in (finger(nand, 0), finger(nand, 1), finger(inverter, 0)):
        drawing.box("GatPoly", x - 0.065, t_nmos_top + 0.18, x + 0.065, t_pmos_y - 0.18)

    # Sources and the tap to the rails
    for x in (stripe(nand, 2), stripe(inverter, 1)):
        drawing.box("Metal1", x - 0.08, t_vss[1] - 0.1, x + 0.08, t_nmos_top - 0.8)
    for x in (stripe(nand, 0), stripe(nand, 2), stripe(inverter, 1)):
        drawing.box("Metal1", x - 0.08, t_pmos_y + 1.9, x + 0.08, t_rail[0] + 0.1)
    drawing.box("Metal1", pull_up + TRIM_PULL_UP_L + 0.45, pull_up_y, pull_up + TRIM_PULL_UP_L + 0.61, t_rail[0] + 0.1)
    drawing.box("Metal1", tap + 0.08, t_pmos_y + 1.7, tap + 0.92, t_rail[0] + 0.1)

    # SELTk: NAND drains, the pull-up's gate and the weight's gate line
    drawing.via("Metal1", "Metal2", stripe(nand, 0), t_nmos_top - 0.5)
    drawing.box("Metal2", stripe(nand, 0) - 0.15, t_nmos_top - 0.5, stripe(nand, 0) + 0.15, t_nmos_top + 0.45)
    drawing.box("Metal2", stripe(nand, 0) - 0.15, t_nmos_top + 0.15, stripe(nand, 1) + 0.15, t_nmos_top + 0.45)
    drawing.box("Metal2", stripe(nand, 1) - 0.15, t_nmos_top + 0.15, stripe(nand, 1) + 0.15, TRIM_GATE)
    drawing.via("Metal1", "Metal2", stripe(nand, 1), t_link_y)
    drawing.via("Metal1", "Metal2", stripe(nand, 1), TRIM_GATE)
    drawing.box("GatPoly", pull_up + 2.2, pull_up_y - 0.65, pull_up + 2.5, pull_up_y - 0.18)
    gate_via(pull_up + 2.35, t_link_y)
    drawing.box("Metal2", pull_up + 2.2, t_link_y - 0.15, stripe(nand, 1), t_link_y + 0.15)

    # TRIMkB from the inverter to the NAND
    drawing.via("Metal1", "Metal2", stripe(inverter, 0), t_nmos_top - 0.5)
    drawing.via("Metal1", "Metal2", stripe(inverter, 0), t_pmos_y + 1.0)
    drawing.box("Metal2", stripe(inverter, 0) - 0.15, t_nmos_top - 0.5, stripe(inverter, 0) + 0.15, t_pmos_y + 1.0)
    drawing.via("Metal1", "Metal2", stripe(inverter, 0), t_bar_y)
    drawing.box("Metal1", finger(nand, 0), t_bar_y - 0.1, stripe(inverter, 0), t_bar_y + 0.1)
    drawing.poly_contact(finger(nand, 0), t_bar_y)

    # EN and TRIMk
    drawing.poly_contact(finger(nand, 1), t_en_y)
    drawing.box("Metal2", line - 0.15, BOTTOM + 3.0, line + 0.15, t_in_y + 0.15)
    drawing.via("Metal1", "Metal2", line, t_in_y)
    drawing.box("Metal1", finger(inverter, 0), t_in_y - 0.1, line, t_in_y + 0.1)
    drawing.poly_contact(finger(inverter, 0), t_in_y)
    pad = (line - 1.5, line + 1.5)
    drawing.box("Metal2", pad[0], BOTTOM, pad[1], BOTTOM + 3.0)
    trim_pads.append(pad)

    # Pull-up drain to the plate
    column("Metal1", "Metal5", pull_up + 0.15, pull_up_y - 0.8, pull_up_y + PULL_UP_W)

# VSS rail to the bus in the gaps between weights
for (_, west_end, _), (east_start, _, _) in zip(groups, groups[1:]):
    x = (west_end + east_start) / 2
    drawing.box("Metal2", x - 0.2, t_vss[0], x + 0.2, TRIM_BUS[0] + 0.3)
    drawing.via("Metal1", "Metal2", x, sum(t_vss) / 2)

# EN AND VDD DOWN THE WEST EDGE
# EN leaves its pad on Metal2 and drops to Metal3 outside the area that lna_core's via stack needs.
drawing.box("Metal2", EN_PAD[0], TOP - 3.0, EN_PAD[1], TOP)
drawing.box("Metal2", EN_PAD[0], TOP - 5.1, EN_PAD[0] + 0.4, TOP - 3.0)
drawing.box("Metal2", EN_TRUNK[0], TOP - 5.1, EN_PAD[0] + 0.4, TOP - 4.7)
drawing.box("Metal3", EN_TRUNK[0], t_en_y - 0.3, EN_TRUNK[1], TOP - 4.6)
drawing.box("Metal3", VDD_TRUNK[0], t_rail[0], VDD_TRUNK[1], rail[1])


def landing(bottom, top, x, y):
    """A via stack with pads on every level, grown past the least metal areas."""
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    drawing.box(levels, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    for lower, upper in zip(levels, levels[1:]):
        drawing.box(CUTS[lower, upper], x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


landing("Metal2", "Metal3", sum(EN_TRUNK) / 2, TOP - 4.9)
landing("Metal1", "Metal3", sum(EN_TRUNK) / 2, en_y)
landing("Metal1", "Metal3", sum(EN_TRUNK) / 2, t_en_y)
landing("Metal1", "Metal3", sum(VDD_TRUNK) / 2, sum(rail) / 2)
landing("Metal1", "Metal3", sum(VDD_TRUNK) / 2, sum(t_rail) / 2)

# PINS
drawing.label("OUT", "TopMetal1", 1.5, 18.0)
drawing.label("BAND", "Metal2", 1.5, sum(BAND_PAD) / 2)
drawing.label("L5", "Metal2", 1.5, sum(L5_PAD) / 2)
drawing.label("VDD", "Metal3", sum(VDD_PIN) / 2, TOP - 1.5)
drawing.label("VSS", "Metal3", sum(VSS_PIN) / 2, TOP - 1.5)
drawing.label("VSS", "Metal3", sum(VSS_PIN) / 2, 1.5)
drawing.label("EN", "Metal2", sum(EN_PAD) / 2, TOP - 1.5)
for bit, pad in enumerate(trim_pads):
    drawing.label(f"TRIM{bit}", "Metal2", sum(pad) / 2, BOTTOM + 1.5)

drawing.write(output)

# WIRE RESISTANCE
# Switch return of the worst row of each switch, from the plate's bottom node to the north VSS pin. Sheets in
# ohm/sq: Metal1 0.110, Metal2 to Metal5 0.088, TopMetal1 0.018; Metal1 and Metal2 stacked 0.0489, Metal1 to
# Metal3 stacked 0.0314, Metal1 to Metal4 stacked 0.0232, Metal3 and Metal4 stacked 0.044. Evenly fed stretches
# count half their length. Share is the part of the switch current a route carries, and ohms are referred to the
# whole current. The plane's squares come from a grid solve of its sheets fed by every row of the switch at
# once, with the pin taken where lna_core's Metal3 lands (y 36.1 to 37.1). The fixed plate's Metal5 is left out.
#
# L2 switch, a middle row
# route                           layers            width   length  squares  share  ohms
# XT plate east of the rows       Metal5            35.1    9.4     0.27     0.53   0.012
# drain stacks                    Metal1-Metal4     0.21    0       0        1      0
# drain stripe beyond its stack   Metal1            0.16    0.63    3.9      1/240  0.002
# source stripe, worst finger     Metal1            0.16    2.8     17.5     1/60   0.032
# middle bus                      Metal1-Metal2     4.5     8.6     1.91     1/2    0.047
# plane to the VSS pin            Metal1-Metal4                     1.71     1      0.040
# total                                                                             0.133
#
# L5 switch, the bottom row
# route                           layers            width   length  squares  share  ohms
# X5 plate east of the rows       Metal5            17.2    1.25    0.07     0.15   0.001
# drain stacks                    Metal1-Metal4     0.21    0       0        1      0
# drain stripe beyond its stack   Metal1            0.16    0.63    3.9      1/80   0.005
# source stripe, worst finger     Metal1            0.16    2.8     17.5     1/20   0.096
# bottom bus                      Metal1-Metal3     3.0     5.55    1.85     1/2    0.029
# conduit and plane to the pin    Metal1-Metal4                     2.10     1      0.049
# total                                                                             0.180
#
# In L5 the L2 switch's current crosses the same plane and lifts the L5 switch's return by 0.019 ohm times that
# current, which is about four times its own.
#
# OUT, west pin to switched plate TopMetal1         15-29   51.4    2.45     1      0.044
#
# Cuts add about 0.14 ohm to the L2 switch: each drain stripe has 6 vias a level under its stack (9 ohm each) and
# 14 contacts (17 ohm each), 60 stripes in parallel, and the source stripes as many contacts. The L5 switch has 20
# such stripes, so its cuts add about 0.42 ohm. Squares and cuts put about 0.27 ohm in series with the L2 switch
# (Ron about 1 ohm) and 0.60 ohm with the L5 switch (Ron about 3 ohm).
