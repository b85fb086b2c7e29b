import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import CUTS, METALS, Drawing

# PLATES
FIXED_SIDE = 34.25
SWITCHED_SIDE = 35.9

# GRID AND RULES
VIA = 0.19
VIA_PITCH = 0.41  # single column, 0.22 space

# FLOORPLAN
PLATE_MARGIN, PLATE_GAP = 0.6, 1.0  # the cmim PCell's Metal5 reaches 0.6 past the MIM
FIXED_EDGE = FIXED_SIDE + 2 * PLATE_MARGIN
SWITCHED_LEFT = FIXED_EDGE + PLATE_GAP
SWITCHED_RIGHT = SWITCHED_LEFT + SWITCHED_SIDE + 2 * PLATE_MARGIN
SWITCHED_TOP = SWITCHED_SIDE + 2 * PLATE_MARGIN
TOP = max(FIXED_EDGE, SWITCHED_TOP)
SPINE = (FIXED_EDGE - 12.5, FIXED_EDGE - 0.5)
ROW_X, FINGERS, FINGER_PITCH = SWITCHED_LEFT + 0.8, 30, 0.51
ROW_RIGHT = ROW_X + FINGERS * FINGER_PITCH + 0.3
ACTIVE, GAP, BRIDGE = 5.0, 0.3, 0.66
DRAIN_STACK = (1.25, 3.75)  # along each drain stripe
BUS_HEIGHTS = [3.0, 4.5, 3.0]  # the middle bus takes two rows
STRAP = (ROW_RIGHT + 0.4, ROW_RIGHT + 0.7)
BAND_WIRE = (0.3, 0.8)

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


# CAPACITORS
drawing.pcell("cmim", PLATE_MARGIN, PLATE_MARGIN, w=f"{FIXED_SIDE:g}u", l=f"{FIXED_SIDE:g}u")
drawing.pcell("cmim", SWITCHED_LEFT + PLATE_MARGIN, PLATE_MARGIN, w=f"{SWITCHED_SIDE:g}u", l=f"{SWITCHED_SIDE:g}u")

# OUT sheet over both top plates
sheet_top = PLATE_MARGIN + min(FIXED_SIDE, SWITCHED_SIDE) - 0.38
drawing.box("TopMetal1", 0.0, PLATE_MARGIN + 0.38, SWITCHED_RIGHT - 0.98, sheet_top)

# SWITCH ROWS
# Two pairs of 30-finger rows share a gate bridge; each row's sources run into the bus on its far side.
# The source stripes stay on Metal1 alone, which keeps about 90 fF of Metal2 coupling off XT for 0.013 ohm,
# and at the PCell's 0.16 width, which keeps another 7 fF off XT. The drain stacks cover the middle half of
# each drain stripe and leave the PCell's 0.16 Metal1 on the rest: that keeps 10 fF off XT for about
# 0.05 ohm more in the cuts.
buses = [1.6]
gates = []
for pair in range(2):
    lower = buses[-1] + BUS_HEIGHTS[pair] + GAP
    upper = lower + ACTIVE + BRIDGE
    for y in (lower, upper):
        drawing.pcell("nmos", ROW_X, y, w="150u", l="0.13u", ng=FINGERS)

    bridge = lower + ACTIVE + 0.18
    gate = bridge + 0.15
    gates.append(gate)
    drawing.box("GatPoly", ROW_X + 0.34, bridge, ROW_X + 0.47 + (FINGERS - 1) * FINGER_PITCH, bridge + 0.3)
    for k in range(FINGERS):
        drawing.poly_contact(ROW_X + 0.405 + k * FINGER_PITCH, gate)
    drawing.box("Metal1", ROW_X, gate - 0.1, STRAP[1], gate + 0.1)

    for k in range(FINGERS + 1):
        x = ROW_X + 0.15 + k * FINGER_PITCH
        for y, bus_edge in ((lower, lower - GAP), (upper, upper + ACTIVE + GAP)):
            if k % 2:
                column("Metal1", "Metal5", x, y + DRAIN_STACK[0], y + DRAIN_STACK[1])
            else:
                drawing.box("Metal1", x - 0.08, min(y, bus_edge), x + 0.08, max(y + ACTIVE, bus_edge))
    buses.append(upper + ACTIVE + GAP)

if buses[-1] + BUS_HEIGHTS[-1] > SWITCHED_TOP - 1.0:
    raise SystemExit(f"the switch rows need a switched plate side of at least "
                     f"{buses[-1] + BUS_HEIGHTS[-1] + 1.0 - 2 * PLATE_MARGIN:.1f} um")

# VSS BUSES AND SPINE
# East of the spine the buses stay on Metal1 and Metal2: Metal3 and Metal4 under the switched plate added
# 17 fF from XT to VSS.
for y, height in zip(buses, BUS_HEIGHTS):
    drawing.box(["Metal1", "Metal2"], SPINE[0], y, ROW_RIGHT, y + height)
    drawing.cuts("Metal1", "Metal2", SPINE[0], y, ROW_RIGHT, y + height)
    drawing.pcell("ptap1", ROW_X, y + 0.5, w=f"{ROW_RIGHT - ROW_X:.2f}u", l=f"{height - 1.0:.2f}u")

# The spine's Metal2 stops 0.7 short of the BAND wire: the kit's deck asks 0.6 beside lines wider than
# 10 um over a run above 10 um.
drawing.box(["Metal1", "Metal3", "Metal4"], SPINE[0], 0.0, SPINE[1], TOP)
drawing.box("Metal2", SPINE[0], BAND_WIRE[1] + 0.7, SPINE[1], TOP)
drawing.cuts("Metal1", "Metal3", SPINE[0], BAND_WIRE[1] + 0.7, SPINE[1], TOP)
drawing.cuts("Metal3", "Metal4", SPINE[0], 0.0, SPINE[1], TOP)
drawing.cuts("Metal4", "Metal5", SPINE[0], 0.0, SPINE[1], FIXED_EDGE)

# INVERTER AND PULL-UP
inverter_x, pull_up_x, tap_x = ROW_RIGHT + 4.1, ROW_RIGHT + 1.6, ROW_RIGHT + 5.7
nmos_y, pmos_y = SWITCHED_TOP - 6.6, SWITCHED_TOP - 3.9
link_y = SWITCHED_TOP - 4.7
band_x = ROW_RIGHT + 6.25
rail = (SWITCHED_TOP - 1.6, SWITCHED_TOP - 0.6)
vdd_pin = (ROW_RIGHT + 3.1, ROW_RIGHT + 6.1)
drawing.pcell("nmos", inverter_x, nmos_y, w="1u", l="0.13u", ng=1)
drawing.pcell("pmos", inverter_x, pmos_y, w="2u", l="0.13u", ng=1)
drawing.pcell("pmos", pull_up_x, pmos_y, w="2u", l="0.5u", ng=1)
drawing.pcell("ntap1", tap_x, pmos_y, w="1u", l="2u")
drawing.pcell("ptap1", inverter_x - 0.2, nmos_y - 1.7, w="2u", l="1u")
drawing.box("NWell", pull_up_x - 0.31, pmos_y - 0.31, tap_x + 1.24, pmos_y + 2.31)

# inverter gate and BAND
drawing.box("GatPoly", inverter_x + 0.34, nmos_y + 1.18, inverter_x + 0.47, pmos_y - 0.18)
drawing.box("GatPoly", inverter_x + 0.34, link_y - 0.15, band_x + 0.15, link_y + 0.15)
drawing.poly_contact(band_x, link_y)
drawing.box(["Metal1", "Metal2"], band_x - 0.16, link_y - 0.16, band_x + 0.16, link_y + 0.16)
drawing.box("Via1", band_x - VIA / 2, link_y - VIA / 2, band_x + VIA / 2, link_y + VIA / 2)
drawing.box("Metal2", band_x - 0.15, BAND_WIRE[0], band_x + 0.15, link_y)
drawing.box("Metal2", 0.0, BAND_WIRE[0], band_x + 0.15, BAND_WIRE[1])
drawing.box("Metal2", 0.0, BAND_WIRE[0], 3.0, BAND_WIRE[0] + 3.0)

# BANDB from the inverter drains to the pull-up gate and the switch gates
drawing.box("Metal1", STRAP[0], gates[0] - 0.1, STRAP[1], link_y + 0.1)
drawing.box("Metal1", inverter_x + 0.07, nmos_y + 1.0, inverter_x + 0.23, pmos_y)
drawing.box("Metal1", STRAP[0], link_y - 0.1, inverter_x + 0.23, link_y + 0.1)
drawing.box("GatPoly", pull_up_x + 0.34, link_y - 0.15, pull_up_x + 0.84, pmos_y - 0.18)
drawing.poly_contact(pull_up_x + 0.59, link_y)

# pull-up drain to the switched plate
column("Metal1", "Metal5", pull_up_x + 0.15, pmos_y, pmos_y + 2.0)

# VDD rail and pin
drawing.box("Metal1", pull_up_x - 0.1, rail[0], tap_x + 1.1, rail[1])
for x in (pull_up_x + 0.95, inverter_x + 0.58):
    drawing.box("Metal1", x, pmos_y + 1.9, x + 0.16, rail[0] + 0.1)
drawing.box("Metal1", tap_x + 0.08, pmos_y + 1.7, tap_x + 0.92, rail[0] + 0.1)
drawing.box("Metal2", vdd_pin[0], rail[0], vdd_pin[1], rail[1])
drawing.box("Metal3", vdd_pin[0], min(rail[0], TOP - 3.2), vdd_pin[1], TOP)
drawing.cuts("Metal1", "Metal3", vdd_pin[0], rail[0], vdd_pin[1], rail[1])

# inverter source to VSS through the top bus
tie = (inverter_x - 0.1, nmos_y - 1.6, inverter_x + 1.7, nmos_y - 0.8)
drawing.box("Metal1", inverter_x + 0.58, tie[3] - 0.1, inverter_x + 0.74, nmos_y)
drawing.box(["Metal1", "Metal2"], *tie)
drawing.cuts("Metal1", "Metal3", *tie)
drawing.box("Metal3", ROW_RIGHT + 0.2, tie[1] - 0.1, tie[2] + 0.1, tie[3] + 0.1)
drawing.box("Metal3", ROW_RIGHT + 0.2, tie[1] - 0.1, ROW_RIGHT + 1.2, buses[-1] + 1.0)
drawing.box("Metal3", ROW_RIGHT - 2.0, buses[-1], ROW_RIGHT + 1.2, buses[-1] + 1.0)
drawing.cuts("Metal2", "Metal3", ROW_RIGHT - 2.0, buses[-1], ROW_RIGHT, buses[-1] + 1.0)

# PINS
drawing.label("OUT", "TopMetal1", 1.5, 18.0)
drawing.label("BAND", "Metal2", 1.5, BAND_WIRE[0] + 1.5)
drawing.label("VDD", "Metal3", sum(vdd_pin) / 2, TOP - 1.5)
drawing.label("VSS", "Metal3", sum(SPINE) / 2, TOP - 1.5)
drawing.label("VSS", "Metal3", sum(SPINE) / 2, 1.5)

drawing.write(output)

# WIRE RESISTANCE
# Switch return of the worst row, a middle one, from the switched plate's bottom node XT to the north VSS pin.
# Sheets in ohm/sq: Metal1 0.110, Metal2 to Metal5 0.088, TopMetal1 0.018; Metal1 and Metal2 stacked 0.0489,
# Metal1 to Metal4 stacked 0.0233. Evenly fed stretches count half their length. Share is the part of the
# switch current a route carries, and ohms are referred to the whole current. The Metal5 plate over the spine
# is left out.
#
# route                           layers            width   length  squares  share  ohms
# XT plate east of the rows       Metal5            36.0    10.0    0.28     0.56   0.014
# drain stacks                    Metal1-Metal4     0.21    0       0        1      0
# drain stripe beyond its stack   Metal1            0.16    0.63    3.9      1/240  0.002
# source stripe, worst finger     Metal1            0.16    2.8     17.5     1/60   0.032
# middle bus                      Metal1-Metal2     4.5     10.1    2.24     1/2    0.055
# spine, middle to top bus        Metal1-Metal4     12.0    15.0    1.25     3/4    0.022
# spine, top bus to VSS pin       Metal1-Metal4     12.0    3.9     0.32     1      0.008
# total                                                                             0.133
#
# A bottom row has 0.125 instead: bottom bus 3.0 wide, 3.37 squares at 1/4 (0.041), and the spine from the
# bottom to the middle bus, 1.25 squares at 1/4 (0.007), in place of the middle bus.
#
# OUT, west pin to switched plate TopMetal1         34.9    38.6    1.11     1      0.020
#
# Cuts add about 0.14 ohm: each drain stripe has 6 vias a level under its stack (9 ohm each) and 14 contacts
# (17 ohm each), 60 stripes in parallel, and the source stripes as many contacts. Squares and cuts put about
# 0.27 ohm in series with the switch.
