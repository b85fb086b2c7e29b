import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Drawing

# BLOCKS
# lna_input at the origin, lna_tank east of it on the OUT bridge, bias_mirror turned over north of it so that
# its VG pad sits over lna_input's and the VG and VCAS routes never cross. RFIN and SRC leave west, OUT east.
INPUT = pya.DTrans(pya.DVector(0, 0))
TANK = pya.DTrans(pya.DVector(60.0, 90.0))
MIRROR = pya.DTrans(pya.DTrans.M90, pya.DVector(48.0, 214.0))

drawing = Drawing("lna_core")
folder = os.path.dirname(output)


def place(cell, where):
    return drawing.instance(os.path.join(folder, f"{cell}.gds"), where)


def pad(where, x1, y1, x2, y2):
    """A block's pin box in core coordinates."""
    return where * pya.DBox(x1, y1, x2, y2)


def pin(labels, net):
    """The centre of a block's one pin pad of a net, where its label sits."""
    if len(labels.get(net, [])) != 1:
        raise SystemExit(f"expected one {net} label in a block, found {len(labels.get(net, []))}")
    return labels[net][0]


def north_pad(labels, net, width):
    """The pad of 3 um height under the block's northmost label of a net, which sits at the pad's centre."""
    point = max(labels[net], key=lambda point: point.y)
    return pya.DBox(point.x - width / 2, point.y - 1.5, point.x + width / 2, point.y + 1.5)


input_labels = place("lna_input", INPUT)
tank_labels = place("lna_tank", TANK)
mirror_labels = place("bias_mirror", MIRROR)

# OUT BRIDGE
drawing.box("TopMetal1", 53.0, 100.0, 61.0, 114.0)

# VG AND VCAS
# Metal4 carries these two alone, 8 um apart in the channel between lna_input and bias_mirror.
vg_input, vg_mirror = pad(INPUT, 42.05, 196.6, 45.05, 200.0), pad(MIRROR, 4.5, 0.0, 7.5, 3.0)
drawing.box("Metal4", vg_input.left, 199.0, vg_input.right, 207.0)
drawing.box("Metal4", vg_mirror.left, 205.0, vg_mirror.right, 215.0)
vcas_input, vcas_mirror = pad(INPUT, 8.0, 196.5, 11.0, 200.0), pad(MIRROR, 16.0, 0.0, 19.0, 3.0)
drawing.box("Metal4", vcas_input.left, 199.0, vcas_input.right, 210.0)
drawing.box("Metal4", vcas_input.left, 207.0, vcas_mirror.right, 210.0)
drawing.box("Metal4", vcas_mirror.left, 207.0, vcas_mirror.right, 215.0)

# VSS
vss_input, vss_mirror, vss_tank = pad(INPUT, 27.0, 183.2, 30.0, 200.0), pad(MIRROR, 10.0, 0.0, 13.0, 3.0), north_pad(tank_labels, "VSS", 12.0)
drawing.box("Metal3", vss_input.left, 199.0, vss_input.right, 212.0)
drawing.box("Metal3", vss_input.left, 209.0, vss_tank.right, 212.0)
drawing.box("Metal3", vss_mirror.left, 209.0, vss_mirror.right, 215.0)
drawing.box("Metal3", vss_tank.left, vss_tank.top - 1.0, vss_tank.right, 212.0)

# VDD
# A Metal5 rail at y 203 to 206 under the channel's other routes, reached from each pad by a via stack.
VDD_RAIL = (203.0, 206.0)
vdd_input, vdd_tank = pad(INPUT, 49.5, 168.8, 52.5, 200.0), north_pad(tank_labels, "VDD", 3.0)
vdd_mirror = [pad(MIRROR, 0.0, 0.0, 3.0, 3.0), pad(MIRROR, 42.4, 0.0, 45.4, 3.0)]
drawing.box("Metal5", vdd_mirror[1].left, VDD_RAIL[0], vdd_tank.right, VDD_RAIL[1])
for box in vdd_mirror:
    drawing.via("Metal3", "Metal5", box.center().x, box.bottom + 1.0, 2, 2)
    drawing.box("Metal5", box.left, VDD_RAIL[0], box.right, box.bottom + 1.5)
drawing.box("Metal3", vdd_input.left, 199.0, vdd_input.right, VDD_RAIL[1])
drawing.via("Metal3", "Metal5", vdd_input.center().x, sum(VDD_RAIL) / 2, 2, 2)
drawing.box("Metal3", vdd_tank.left, vdd_tank.top - 1.0, vdd_tank.right, VDD_RAIL[1])
drawing.via("Metal3", "Metal5", vdd_tank.center().x, sum(VDD_RAIL) / 2, 2, 2)

# BAND
# One Metal2 trunk east of lna_input, 2 um clear of it and of lna_tank.
band_input, band_tank, band_mirror = pad(INPUT, 45.5, 191.5, 48.5, 200.0), pad(TANK, 0.0, 0.3, 3.0, 3.3), pad(MIRROR, 0.0, 8.4, 3.0, 11.4)
TRUNK = (56.0, 58.0)
drawing.box("Metal2", TRUNK[0], band_tank.bottom, TRUNK[1], band_mirror.top)
drawing.box("Metal2", band_mirror.left, band_mirror.bottom, TRUNK[1], band_mirror.top)
drawing.box("Metal2", band_input.left, 199.0, TRUNK[1], 202.0)
drawing.box("Metal2", TRUNK[0], band_tank.bottom, band_tank.right, band_tank.top)

# L5
# A Metal4 trunk east of the BAND trunk, clear of every other route in the channel. lna_input's pin reaches it on
# Metal5 over the channel's Metal2, Metal3 and Metal4, north of lna_input and under the VDD rail.
l5_input, l5_tank, l5_mirror = pad(INPUT, 36.5, 191.5, 39.5, 200.0), pad(TANK, 0.0, 5.3, 3.0, 8.3), pad(MIRROR, 0.0, 16.4, 3.0, 19.4)
L5_TRUNK = (58.6, 59.6)
L5_BRIDGE = (200.6, 202.2)
L5_DROP = 50.5  # via stack down to the mirror's pin, east of bias_mirror
l5_x = sum(L5_TRUNK) / 2
drawing.box("Metal4", L5_TRUNK[0], l5_tank.bottom, L5_TRUNK[1], l5_mirror.top)
drawing.box("Metal2", L5_TRUNK[0], l5_tank.bottom, l5_tank.right, l5_tank.top)
drawing.via("Metal2", "Metal4", l5_x, l5_tank.center().y, 2, 2)
drawing.box("Metal2", l5_input.left, l5_input.bottom, l5_input.right, L5_BRIDGE[1])
drawing.via("Metal2", "Metal5", l5_input.center().x, sum(L5_BRIDGE) / 2, 2, 2)
drawing.box("Metal5", l5_input.left, L5_BRIDGE[0], L5_TRUNK[1], L5_BRIDGE[1])
drawing.via("Metal4", "Metal5", l5_x, sum(L5_BRIDGE) / 2, 2, 2)
drawing.box("Metal4", L5_DROP - 0.5, l5_mirror.bottom, L5_TRUNK[1], l5_mirror.top)
drawing.box("Metal2", l5_mirror.left, l5_mirror.bottom, L5_DROP + 0.5, l5_mirror.top)
drawing.via("Metal2", "Metal4", L5_DROP, l5_mirror.center().y, 2, 2)

# EN
# A Metal4 trunk from the tank's north pin up to the core's north edge, where klaro_lna takes it on to bias_ref.
# The mirror's pin comes east on Metal2 north of the BAND route, lna_input's on Metal3 over the channel's Metal2
# BAND trunk and under the Metal4 L5 trunk.
en_tank, en_mirror, en_input = (pin(labels, "EN") for labels in (tank_labels, mirror_labels, input_labels))
en_x = en_tank.x
EN_TRUNK = (en_x - 0.5, en_x + 0.5)
TOP = 286.3
drawing.box("Metal4", EN_TRUNK[0], en_tank.y - 1.0, EN_TRUNK[1], TOP)
drawing.via("Metal2", "Metal4", en_x, en_tank.y, 2, 2)
drawing.box("Metal2", en_mirror.x - 1.5, en_mirror.y - 1.5, en_x + 1.0, en_mirror.y + 1.5)
drawing.via("Metal2", "Metal4", en_x, en_mirror.y, 2, 2)
drawing.box("Metal3", en_input.x - 1.5, en_input.y - 1.5, en_x + 1.0, en_input.y + 1.5)
drawing.via("Metal3", "Metal4", en_x, en_input.y, 2, 2)

# TRIM
# Straight south on Metal2 from the tank's pins to the core's south edge.
for bit in range(3):
    trim = pin(tank_labels, f"TRIM{bit}")
    drawing.box("Metal2", trim.x - 1.5, 0.0, trim.x + 1.5, trim.y + 1.5)
    drawing.label(f"TRIM{bit}", "Metal2", trim.x, 1.5)

# PORTS
drawing.label("RFIN", "Metal3", 1.5, 195.0)
drawing.label("SRC", "Metal3", 1.5, 110.0)
drawing.label("OUT", "TopMetal1", 57.0, 107.0)  # on the bridge, where the tank and lna_input meet
iref = pad(MIRROR, 7.5, 69.3, 10.5, 72.3)
drawing.label("IREF", "Metal3", iref.center().x, iref.center().y)
drawing.label("BAND", "Metal2", sum(TRUNK) / 2, 150.0)
drawing.label("L5", "Metal4", l5_x, 150.0)
drawing.label("EN", "Metal4", en_x, TOP - 1.5)
drawing.label("VDD", "Metal5", 80.0, sum(VDD_RAIL) / 2)
drawing.label("VSS", "Metal3", 70.0, 210.5)

drawing.write(output)

# WIRE RESISTANCE
# Squares times sheet resistance (TopMetal1 0.018 ohm/sq). SRC and RFIN leave from lna_input's own pins, and the
# switch returns lie inside lna_input and lna_tank, whose scripts list them.
#   route                         layer        width   length  squares  ohms
#   OUT bridge, input to tank     TopMetal1    14      8       0.57     0.010
