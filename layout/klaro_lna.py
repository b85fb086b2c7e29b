import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Drawing

# FLOORPLAN
# lna_core in the middle. rfin_pad on the west edge level with the core's RFIN pin, and src_pad turned to face
# north on the south edge under lna_input's SRC bus, so that the two bond wires leave at right angles. bias_ref
# north of the core with its IREF pin over the mirror's. The supplies of the pads and bias_ref come down two
# trunks in the channel between rfin_pad and the SRC strap.
PAD = (89.4, 75.0)                 # both pad cells, PAD strap on their east edge at mid-height
CORE = pya.DVector(PAD[0] + 36.0, 96.4)
RFIN_PIN = (191.5, 193.5)          # the core's RFIN TopMetal1 pin in y
RFIN_PAD = pya.DTrans(pya.DVector(0.0, CORE.y + sum(RFIN_PIN) / 2 - PAD[1] / 2))
SRC_STRAP = (CORE.x - 21.0, CORE.x)
SRC_PAD = pya.DTrans(pya.DTrans.R90, pya.DVector(sum(SRC_STRAP) / 2 + PAD[1] / 2, CORE.y - 6.0 - PAD[0]))
REF = pya.DTrans(pya.DVector(CORE.x - 16.0, CORE.y + 290.0))
VDD_TRUNK = (PAD[0] + 2.0, PAD[0] + 5.0)     # Metal4
VSS_TRUNK = (PAD[0] + 6.0, PAD[0] + 9.0)     # Metal3
RAIL = 1.5                                   # half height of bias_ref's rails about their labels

drawing = Drawing("klaro_lna")
folder = os.path.dirname(output)


def place(cell, where):
    return drawing.instance(os.path.join(folder, f"{cell}.gds"), where)


def core(x1, y1, x2, y2):
    """A box given in the core's own coordinates."""
    return pya.DBox(x1, y1, x2, y2).moved(CORE)


def via_columns(layer, x1, y1, x2, y2, size, pitch, enclosure):
    """A regular array of square cuts inside a box, at least enclosure from its edges."""
    x = x1 + enclosure
    while x + size <= x2 - enclosure + 1e-9:
        y = y1 + enclosure
        while y + size <= y2 - enclosure + 1e-9:
            drawing.box(layer, x, y, x + size, y + size)
            y += pitch
        x += pitch


core_labels = place("lna_core", pya.DTrans(CORE))
rfin_labels = place("rfin_pad", RFIN_PAD)
src_labels = place("src_pad", SRC_PAD)
ref_labels = place("bias_ref", REF)

# RFIN
# TopMetal2 and TopMetal1 from the pad strap to the core's pin, 8 um wide where they meet the core.
strap = RFIN_PAD * pya.DBox(65.5, 31.5, PAD[0], 43.5)
drawing.box(["TopMetal1", "TopMetal2"], strap.left, strap.bottom, CORE.x - 4.0, strap.top)
drawing.box(["TopMetal1", "TopMetal2"], CORE.x - 6.0, CORE.y + RFIN_PIN[0], CORE.x + 3.5, CORE.y + RFIN_PIN[1])
via_columns("TopVia2", strap.right, strap.bottom, CORE.x - 4.0, strap.top, 0.9, 1.96, 0.5)

# SRC
# The strap runs north from the pad to lna_input's SRC bus (Metal2 to Metal5, 3.3 um wide on the core's west
# edge) and joins it along the bus's whole length through TopVia1, so the bus's own resistance is not in series.
src = SRC_PAD * pya.DBox(65.5, 27.0, PAD[0], 48.0)
top_of_strap = CORE.y + 180.0
# Its east edge stops 0.5 um short of the core, 2.1 um from the TopMetal1 over lna_input's CCAS plate.
drawing.box(["TopMetal1", "TopMetal2"], SRC_STRAP[0], src.top - 1.0, SRC_STRAP[1] - 0.5, top_of_strap)
via_columns("TopVia2", SRC_STRAP[0], src.top, SRC_STRAP[1] - 0.5, top_of_strap, 0.9, 1.96, 0.5)
drawing.box("TopMetal1", SRC_STRAP[1] - 1.0, CORE.y + 54.5, CORE.x + 3.56, CORE.y + 164.5)
via_columns("TopVia1", CORE.x, CORE.y + 54.92, CORE.x + 3.3, CORE.y + 164.08, 0.42, 0.84, 0.1)

# OUT
# East from the tank's TopMetal1 sheet to the IP's edge.
out = core(124.0, 100.0, 147.6, 114.0)
drawing.box("TopMetal1", out.left, out.bottom, out.right, out.top)

# IREF
iref = core_labels["IREF"][0]
ref_iref = ref_labels["IREF"][0]
drawing.box("Metal3", iref.x - 1.5, iref.y - 1.5, ref_iref.x + 1.5, ref_iref.y + 1.5)

# VSS
# Trunk on Metal3 from rfin_pad's rail up to bias_ref's, with the core's channel rail (Metal3, y 209 to 212)
# brought west to it. src_pad's rail joins lna_input's south VSS pin.
rfin_vss = RFIN_PAD * pya.DBox(83.4, 4.78, PAD[0], 26.5)
ref_vss = max(ref_labels["VSS"], key=lambda point: point.y).y
drawing.box("Metal3", VSS_TRUNK[0], rfin_vss.bottom, VSS_TRUNK[1], ref_vss + RAIL)
drawing.box("Metal3", rfin_vss.left, rfin_vss.bottom, VSS_TRUNK[1], rfin_vss.top)
channel = core(0.0, 209.0, 30.0, 212.0)
drawing.box("Metal3", VSS_TRUNK[0], channel.bottom, channel.right, channel.top)
drawing.box("Metal3", VSS_TRUNK[0], ref_vss - RAIL, REF.disp.x + 1.0, ref_vss + RAIL)
src_vss = SRC_PAD * pya.DBox(83.4, 7.5, PAD[0], 22.0)
south = core(22.0, 0.0, 32.0, 3.0)
drawing.box("Metal3", src_vss.left, src_vss.bottom, south.right, src_vss.top)
drawing.box("Metal3", south.left, src_vss.bottom, south.right, south.top)

# VDD
# Trunk on Metal4 from src_pad's rail up to bias_ref's. rfin_pad's rail and bias_ref's come across on Metal3 and
# Metal4, and the core's channel rail (Metal5, y 203 to 206) on Metal5, each over the VSS trunk where it must cross.
src_vdd = SRC_PAD * pya.DBox(83.4, 53.0, PAD[0], 70.22)
ref_vdd = max(ref_labels["VDD"], key=lambda point: point.y).y
drawing.box("Metal4", VDD_TRUNK[0], src_vdd.bottom, VDD_TRUNK[1], ref_vdd + RAIL)
via_columns("Via3", VDD_TRUNK[0], src_vdd.bottom, VDD_TRUNK[1], src_vdd.top, 0.19, 0.48, 0.1)

rfin_vdd = RFIN_PAD * pya.DBox(83.4, 48.5, PAD[0], 70.22)
drawing.box("Metal3", rfin_vdd.left, rfin_vdd.bottom, VDD_TRUNK[1], rfin_vdd.top)
via_columns("Via3", VDD_TRUNK[0], rfin_vdd.bottom, VDD_TRUNK[1], rfin_vdd.top, 0.19, 0.48, 0.1)

rail = core(6.0, 203.0, 9.0, 206.0)
drawing.box("Metal5", VDD_TRUNK[0], rail.bottom, rail.right, rail.top)
via_columns("Via4", VDD_TRUNK[0], rail.bottom, VDD_TRUNK[1], rail.top, 0.19, 0.48, 0.1)

step = VSS_TRUNK[1] + 2.0
drawing.box("Metal3", step, ref_vdd - RAIL, REF.disp.x + 1.0, ref_vdd + RAIL)
via_columns("Via3", step, ref_vdd - RAIL, step + 3.0, ref_vdd + RAIL, 0.19, 0.48, 0.1)
drawing.box("Metal4", VDD_TRUNK[0], ref_vdd - RAIL, step + 3.0, ref_vdd + RAIL)

# EN
# lna_core's Metal4 trunk continues north to bias_ref's pin on its south edge.
en = core_labels["EN"][0]
ref_en = ref_labels["EN"][0]
drawing.box("Metal4", en.x - 0.5, en.y - 1.0, en.x + 0.5, ref_en.y)
drawing.box("Metal4", min(en.x, ref_en.x) - 0.5, ref_en.y - 0.5, max(en.x, ref_en.x) + 0.5, ref_en.y + 0.5)
drawing.via("Metal2", "Metal4", ref_en.x, ref_en.y, 2, 2)

# TRIM
# lna_core's Metal2 lines run on to the IP's south edge, clear east of src_pad.
south_edge = SRC_PAD.disp.y
for bit in range(3):
    trim = core_labels[f"TRIM{bit}"][0]
    drawing.box("Metal2", trim.x - 1.5, south_edge, trim.x + 1.5, CORE.y + 3.0)
    drawing.label(f"TRIM{bit}", "Metal2", trim.x, south_edge + 1.5)

# PORTS
rfin_centre = RFIN_PAD * pya.DPoint(37.5, 37.5)
src_centre = SRC_PAD * pya.DPoint(37.5, 37.5)
drawing.label("RFIN", "TopMetal2", rfin_centre.x, rfin_centre.y)
drawing.label("SRC", "TopMetal2", src_centre.x, src_centre.y)
drawing.label("OUT", "TopMetal1", out.right - 1.0, out.center().y)
band = core_labels["BAND"][0]
drawing.label("BAND", "Metal2", band.x, band.y)
l5 = core_labels["L5"][0]
drawing.label("L5", "Metal4", l5.x, l5.y)
drawing.label("EN", "Metal4", en.x, (en.y + ref_en.y) / 2)
drawing.label("VDD", "Metal4", sum(VDD_TRUNK) / 2, CORE.y + 100.0)
drawing.label("VSS", "Metal3", sum(VSS_TRUNK) / 2, CORE.y + 240.0)

drawing.write(output)

# WIRE RESISTANCE
# Squares times sheet resistance: TopMetal1 0.018, TopMetal2 0.011, both 0.0068 ohm/sq with the TopVia2 array
# between them, and 2.2 ohm a TopVia1 cut. A strap that collects current along its length counts half of it.
#
# route / part                              layers                 width um  length um  squares  ohm
# SRC: bond on src_pad to lna_input's M1 sources
#   pad and its strap (src_pad's table)     TopMetal1-2                                            0.013
#   strap, pad to the bus's south end       TopMetal1-2            20.5      60.5       2.95     0.020
#   strap beside the bus, collected         TopMetal1-2            20.5      110 / 2    2.68     0.018
#   across onto the bus                     TopMetal1              110       4.6        0.04     0.001
#   TopVia1 onto the bus, 520 cuts                                                                 0.004
#   bus and source strips (lna_input's table, joined along its edge)                               0.010
#   total                                                                                          0.066
# RFIN: pad strap to the core's pin, TopMetal1-2, 12 um by 36 um, 0.02 ohm, ahead of lna_input's 0.85 ohm feed.
