import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import CUTS, METALS, Drawing

# PLATES
L5_SIDE = 16.6
FIXED_SIDE = 30.05
SWITCHED_SIDE = 33.6

# GRID AND RULES
VIA = 0.19
VIA_PITCH = 0.41  # single column, 0.22 space
WIDE_SPACE = 0.6  # beside lines wider than 10 um over a run above 10 um

# FLOORPLAN
# West to east: the L5 plate over its switch with the decoder north of it, the fixed plate over the VSS plane,
# and the switched plate over its switch. The north pins stay where lna_core meets them.
PLATE_MARGIN, PLATE_GAP = 0.6, 1.0  # the cmim PCell's Metal5 reaches 0.6 past the MIM
L5_EDGE = L5_SIDE + 2 * PLATE_MARGIN
FIXED_LEFT = L5_EDGE + PLATE_GAP
FIXED_EDGE = FIXED_LEFT + FIXED_SIDE + 2 * PLATE_MARGIN
SWITCHED_LEFT = FIXED_EDGE + PLATE_GAP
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
TRACK = 0.3  # decoder wires on Metal2 and the top band's SEL1
PULL_UP_L = 2.0  # long, so that an on pull-up loads its off bank less
PULL_UP_SOURCE = PULL_UP_L + 0.45  # west edge of the PCell's source stripe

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
# L5 -> L5B, NAND(BAND, L5B) -> SEL1 and L5B -> SEL5 in one row north of the L5 plate, NMOS sources on its top
# bus, PMOS under a VDD rail. Each inverter has its drains on the west and its source on the east, the NAND's
# NMOS runs SEL1, BAND, stack, L5B, VSS from west to east and its PMOS VDD, BAND, SEL1, L5B, VDD.
nmos_y = l5_buses[-1] + L5_BUS_HEIGHTS[-1] + 0.74
pmos_y = nmos_y + 4.8
rail = (pmos_y + 2.5, pmos_y + 3.0)
pull_up_x, sel5_x, l5_x, nand_x, tap_x = 2.6, 6.1, 8.1, 10.7, 13.1
riser_x = 15.0
band_y, l5b_y, l5_y, link_y = nmos_y + 2.55, nmos_y + 3.15, nmos_y + 3.7, nmos_y + 4.25

drawing.pcell("pmos", pull_up_x, pmos_y, w="2u", l=f"{PULL_UP_L:g}u", ng=1)
for x in (sel5_x, l5_x):
    drawing.pcell("nmos", x, nmos_y, w="1u", l="0.13u", ng=1)
    drawing.pcell("pmos", x, pmos_y, w="2u", l="0.13u", ng=1)
    drawing.box("GatPoly", x + 0.34, nmos_y + 1.18, x + 0.47, pmos_y - 0.18)
    drawing.box("Metal1", x + 0.07, nmos_y + 1.0, x + 0.23, pmos_y)
drawing.pcell("nmos", nand_x, nmos_y, w="4u", l="0.13u", ng=2)
drawing.pcell("pmos", nand_x, pmos_y, w="4u", l="0.13u", ng=2)
for x in (nand_x + 0.34, nand_x + 0.85):
    drawing.box("GatPoly", x, nmos_y + 2.18, x + 0.13, pmos_y - 0.18)
drawing.pcell("ntap1", tap_x, pmos_y, w="1u", l="2u")
drawing.box("NWell", pull_up_x - 0.31, pmos_y - 0.31, tap_x + 1.24, pmos_y + 2.31)

# NMOS sources down to the bus
for x in (sel5_x + 0.58, l5_x + 0.58, nand_x + 1.09):
    drawing.box("Metal1", x, l5_buses[-1] + 1.0, x + 0.16, nmos_y)

# PMOS sources and the tap up to the rail, which rises to the top band
drawing.box("Metal1", pull_up_x - 0.1, rail[0], riser_x + 0.3, rail[1])
for x in (pull_up_x + PULL_UP_SOURCE, sel5_x + 0.58, l5_x + 0.58, nand_x + 0.07, nand_x + 1.09):
    drawing.box("Metal1", x, pmos_y + 1.9, x + 0.16, rail[0] + 0.1)
drawing.box("Metal1", tap_x + 0.08, pmos_y + 1.7, tap_x + 0.92, rail[0] + 0.1)

# L5 from its pad to the first inverter
drawing.box("Metal2", 0.0, L5_PAD[0], 3.0, L5_PAD[1])
drawing.box("Metal2", L5_WIRE[0], L5_PAD[1], L5_WIRE[1], l5_y + TRACK / 2)
drawing.box("Metal2", L5_WIRE[0], l5_y - TRACK / 2, l5_x + 1.35, l5_y + TRACK / 2)
drawing.box("GatPoly", l5_x + 0.34, l5_y - 0.15, l5_x + 1.2, l5_y + 0.15)
gate_via(l5_x + 1.2, l5_y)

# BAND from its pad to the NAND
drawing.box("Metal2", 0.0, BAND_PAD[0], 3.0, BAND_PAD[1])
drawing.box("Metal2", 3.0, BAND_PAD[0], BAND_WIRE[1], BAND_PAD[0] + 0.5)
drawing.box("Metal2", BAND_WIRE[0], BAND_PAD[0], BAND_WIRE[1], band_y + TRACK / 2)
drawing.box("Metal2", BAND_WIRE[0], band_y - TRACK / 2, nand_x - 0.4, band_y + TRACK / 2)
drawing.box("GatPoly", nand_x - 0.55, band_y - 0.15, nand_x + 0.47, band_y + 0.15)
gate_via(nand_x - 0.55, band_y)

# L5B from the first inverter's drains to the SEL5 inverter on Metal1 and to the NAND on Metal2
drawing.box("GatPoly", sel5_x + 0.34, l5b_y - 0.15, sel5_x + 1.2, l5b_y + 0.15)
drawing.poly_contact(sel5_x + 1.2, l5b_y)
drawing.box("Metal1", sel5_x + 1.07, l5b_y - 0.1, l5_x + 0.23, l5b_y + 0.1)
drawing.via("Metal1", "Metal2", l5_x + 0.15, link_y)
drawing.box("Metal2", l5_x, link_y - TRACK / 2, nand_x + 1.8, link_y + TRACK / 2)
drawing.box("GatPoly", nand_x + 0.85, link_y - 0.15, nand_x + 1.65, link_y + 0.15)
gate_via(nand_x + 1.65, link_y)

# SEL1 from the NAND's NMOS drain and PMOS middle stripe up to the top band
drawing.box("Metal1", nand_x + 0.07, nmos_y + 2.0, nand_x + 0.23, nmos_y + 2.45)
drawing.box("Metal1", nand_x + 0.07, nmos_y + 2.25, nand_x + 0.74, nmos_y + 2.45)
drawing.box("Metal1", nand_x + 0.58, nmos_y + 2.25, nand_x + 0.74, pmos_y)
drawing.via("Metal1", "Metal2", nand_x + 0.66, pmos_y + 0.3)

# SEL5 to the L5 switch's gate strap and to its pull-up MPU5
drawing.box("Metal1", L5_STRAP[0], l5_gates[0] - 0.1, L5_STRAP[1], nmos_y + 1.5)
drawing.box("Metal1", L5_STRAP[0], nmos_y + 1.2, sel5_x + 0.23, nmos_y + 1.5)
drawing.box("GatPoly", pull_up_x + 0.34, link_y - 0.15, pull_up_x + 0.84, pmos_y - 0.18)
drawing.poly_contact(pull_up_x + 0.59, link_y)
drawing.box("Metal1", pull_up_x + 0.46, link_y - 0.1, sel5_x + 0.23, link_y + 0.1)

# MPU5 drain to X5 on a Metal5 tab from the L5 plate
column("Metal1", "Metal5", pull_up_x + 0.15, pmos_y, pmos_y + 2.0)
drawing.box("Metal5", pull_up_x - 0.3, L5_EDGE - 0.6, pull_up_x + 0.6, pmos_y + 2.3)

# TOP BAND
# SEL1 on Metal2 and VDD on Metal1 run east along the north edge, under both north pins.
band = (plane_top + WIDE_SPACE + 0.08, TOP - 0.3)
drawing.box("Metal2", nand_x + 0.51, pmos_y, nand_x + 0.81, band[0] + TRACK)
drawing.box("Metal2", nand_x + 0.51, band[0], STRAP[1], band[0] + TRACK)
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
drawing.pcell("pmos", mpu_x, pull_up_y, w="2u", l=f"{PULL_UP_L:g}u", ng=1)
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
drawing.box("Metal1", mpu_x + PULL_UP_SOURCE, pull_up_y + 1.9, mpu_x + PULL_UP_SOURCE + 0.16, supply[0] + 0.1)
drawing.box("Metal1", mpu_tap_x + 0.08, pull_up_y + 1.7, mpu_tap_x + 0.92, supply[0] + 0.1)
drawing.box("Metal1", mpu_x + PULL_UP_SOURCE - 0.05, supply[0], mpu_tap_x + 1.0, supply[1])
drawing.box("Metal2", mpu_tap_x, supply[0], mpu_tap_x + 1.0, supply[1])
drawing.box("Metal3", VDD_PIN[1], TOP - 1.6, mpu_tap_x + 1.0, TOP)
drawing.box("Metal3", mpu_tap_x, supply[0], mpu_tap_x + 1.0, TOP)
drawing.cuts("Metal1", "Metal3", mpu_tap_x, supply[0], mpu_tap_x + 1.0, supply[1])

# PINS
drawing.label("OUT", "TopMetal1", 1.5, 18.0)
drawing.label("BAND", "Metal2", 1.5, sum(BAND_PAD) / 2)
drawing.label("L5", "Metal2", 1.5, sum(L5_PAD) / 2)
drawing.label("VDD", "Metal3", sum(VDD_PIN) / 2, TOP - 1.5)
drawing.label("VSS", "Metal3", sum(VSS_PIN) / 2, TOP - 1.5)
drawing.label("VSS", "Metal3", sum(VSS_PIN) / 2, 1.5)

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
