import os
import sys
from collections import defaultdict

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Drawing

MARGIN = 2.0
GAP = 0.6  # between the PCells of a row
TRACK_WIDTH = 0.3
SPINE_WIDTH = 0.36
PIN = 3.0

# NMOS ARRAY
# Three rows between substrate-tie rows. The four MN2 units sit at the corners of a 2 x 2 square (rows T and B)
# and MN1 at its centre in row M, so MN1 and MN2 share their centroid in x and y although their lengths differ.
# MN3 copies MN1 from beside it, and a dummy of MN1's size on the far side keeps MN1's surroundings symmetric.
# Every row ends in a shorted dummy.
UNIT = (12.5, 16.0, 4)  # finger width, length, fingers of an MN2 unit
DIODE = (12.5, 4.0, 4)  # MN1, MN3 and their dummy
END_DUMMY = (12.5, 4.0, 1)
ROW_PITCH = 16.0
ARRAY_Y = 4.0  # bottom tie row, above the IREF pin
DEVICE_OFFSET = 2.0  # device row above its tie row


def span(length, fingers):
    return fingers * length + (fingers - 1) * 0.38 + 0.68


ARRAY_WIDTH = 2 * span(*END_DUMMY[1:]) + 2 * span(*UNIT[1:]) + 3 * GAP
CENTRE = MARGIN + ARRAY_WIDTH / 2
ROW_Y = [ARRAY_Y + DEVICE_OFFSET + ROW_PITCH * row for row in range(3)]  # B, M, T

# Metal3 spines in x
SPINE = {"VSS": MARGIN + 1.0, "VSS_EAST": MARGIN + ARRAY_WIDTH - 1.0, "VR": MARGIN + 30.0, "VN": CENTRE,
         "IREF": CENTRE - GAP - span(*DIODE[1:]), "SU": MARGIN + 125.0,
         "VP": MARGIN + 134.0}

# tracks above each row's base, Metal2
UNIT_TRACK = {"VR": 3.0, "VP": 9.5}
DIODE_TRACK = {"IREF": 6.0, "VN": 9.5}
GATE_TRACK = 12.9

# UPPER BLOCK
UPPER_Y = ARRAY_Y + 3 * ROW_PITCH + 2.5
RB_END = MARGIN + 107.5  # RB's contacts, at its east end
WELL_Y = UPPER_Y + 8.0
WELL_EAST = MARGIN + 110.0
PAIR_Y = WELL_Y + 2.3
PAIR = (5.0, 2.0, 2)  # MP1 and MP2 each as two halves of two fingers, ABBA; LVS merges the halves
PAIR_DUMMY = (5.0, 2.0, 1)
PAIR_TRACK = {"VN": 1.5, "VP": 3.5}
PULL_UP_Y = WELL_Y + 9.3  # MS3
PULL_UP_X = MARGIN + 22.0
WELL_TOP = WELL_Y + 12.8
MIM_SIDE = 30.0
MIM_X = MARGIN + ARRAY_WIDTH - MIM_SIDE - 0.6
MIM_Y = UPPER_Y + 0.6

# RAILS
VDD_RAIL = (MIM_Y + MIM_SIDE + 1.6, MIM_Y + MIM_SIDE + 4.6)
VSS_RAIL = (VDD_RAIL[1] + 1.0, VDD_RAIL[1] + 4.0)
WIDTH = ARRAY_WIDTH + 2 * MARGIN
HEIGHT = VSS_RAIL[1]

drawing = Drawing("bias_ref")
tracks = defaultdict(list)
spine_ends = defaultdict(list)


def strip_via(x, y):
    """Join a source or drain strip to the Metal2 track at y, which is drawn later over all its vias."""
    drawing.via("Metal1", "Metal2", x, y)
    tracks[round(y, 3)].append(x)


def drop(net, y):
    """Join a spine to the Metal2 track that crosses it at y."""
    drawing.via("Metal2", "Metal3", SPINE[net], y)
    spine_ends[net].append(y)
    tracks[round(y, 3)].append(SPINE[net])


def gate_line(x, y, width, length, fingers):
    """Poly bridge and contacts above a device; returns the contact centres."""
    top = y + width
    drawing.box("GatPoly", x + 0.34, top + 0.18, x + 0.34 + fingers * length + (fingers - 1) * 0.38, top + 0.62)
    centres = [x + 0.34 + length / 2 + finger * (length + 0.38) for finger in range(fingers)]
    for centre in centres:
        drawing.box("Cont", centre - 0.08, top + 0.32, centre + 0.08, top + 0.48)
    # A lone contact's Metal1 is widened to the kit's minimum area.
    reach = 0.13 if fingers > 1 else 0.25
    drawing.box("Metal1", centres[0] - reach, top + 0.30, centres[-1] + reach, top + 0.50)
    return centres


def strips(x, length, fingers):
    return [x + 0.15 + index * (length + 0.38) for index in range(fingers + 1)]


def device(kind, x, y, width, length, fingers):
    drawing.pcell(kind, x, y, w=f"{width * fingers:g}u", l=f"{length:g}u", ng=fingers)
    return strips(x, length, fingers)


def to_rail(xs, y, rail_top):
    """Metal1 from strips at the device edge y down to the tie row whose Metal1 ends at rail_top."""
    for x in xs:
        drawing.box("Metal1", x - 0.08, rail_top - 0.1, x + 0.08, y + 0.5)


def dummy(kind, x, y, size, rail_top):
    """A shorted dummy: gate and every strip on the tie row below."""
    width, length, fingers = size
    xs = device(kind, x, y, width, length, fingers)
    centres = gate_line(x, y, width, length, fingers)
    drawing.box("Metal1", xs[0] - 0.08, y + width - 0.5, centres[0], y + width + 0.50)
    to_rail(xs, y, rail_top)
    return x + span(length, fingers)


# SUBSTRATE TIES
for row in range(4):
    drawing.pcell("ptap1", MARGIN, ARRAY_Y + ROW_PITCH * row, w=f"{ARRAY_WIDTH:.2f}u", l="1u")
    for net in ("VSS", "VSS_EAST"):
        drawing.via("Metal1", "Metal3", SPINE[net], ARRAY_Y + ROW_PITCH * row + 0.5, 2, 2)
        spine_ends[net].append(ARRAY_Y + ROW_PITCH * row + 0.5)


def tie_top(y):
    return y - DEVICE_OFFSET + 0.97


# MN2 ROWS
for row in (0, 2):
    y = ROW_Y[row]
    x = dummy("nmos", MARGIN, y, END_DUMMY, tie_top(y)) + GAP
    for unit in range(2):
        width, length, fingers = UNIT
        xs = device("nmos", x, y, width, length, fingers)
        centres = gate_line(x, y, width, length, fingers)
        strip_via(centres[1], y + GATE_TRACK)
        for index, strip in enumerate(xs):
            strip_via(strip, y + UNIT_TRACK["VP" if index % 2 else "VR"])
        x += span(length, fingers) + GAP
    dummy("nmos", x, y, END_DUMMY, tie_top(y))
    for net in ("VR", "VP"):
        drop(net, y + UNIT_TRACK[net])
    drop("VN", y + GATE_TRACK)

# ROW M: MN3, MN1 and dummy
y = ROW_Y[1]
diode = span(*DIODE[1:])
x = CENTRE - diode / 2 - GAP - diode - GAP - span(*END_DUMMY[1:])
x = dummy("nmos", x, y, END_DUMMY, tie_top(y)) + GAP
for name in ("MN3", "MN1"):
    width, length, fingers = DIODE
    xs = device("nmos", x, y, width, length, fingers)
    centres = gate_line(x, y, width, length, fingers)
    strip_via(centres[1], y + GATE_TRACK)
    to_rail(xs[0::2], y, tie_top(y))
    for strip in xs[1::2]:
        strip_via(strip, y + DIODE_TRACK["IREF" if name == "MN3" else "VN"])
    x += diode + GAP
x = dummy("nmos", x, y, DIODE, tie_top(y)) + GAP
dummy("nmos", x, y, END_DUMMY, tie_top(y))
drop("IREF", y + DIODE_TRACK["IREF"])
drop("VN", y + DIODE_TRACK["VN"])
drop("VN", y + GATE_TRACK)

# R1 AND ITS DUMMIES
# R1 between two shorted dummy segments of its own size, west of row M.
R1_SIZE = (2.0, 9.5)  # width, length
r1_width, r1_length = R1_SIZE
r1_x, r1_y = MARGIN + 13.6, y + 1.0
pitch = r1_width + 1.6
for x in (r1_x - pitch, r1_x, r1_x + pitch):
    drawing.pcell("rppd", x, r1_y, w=f"{r1_width:g}u", l=f"{r1_length:g}u", b=0)
    drawing.box("Metal1", x + 0.02, tie_top(y) - 0.1, x + r1_width - 0.02, r1_y - 0.13)
    top = r1_y + r1_length + 0.28
    if x == r1_x:
        drawing.via("Metal1", "Metal2", x + r1_width / 2, top)
        drawing.box("Metal2", x + r1_width / 2 - 0.15, top - 0.15, SPINE["VR"] + 0.15, top + 0.15)
        drop("VR", top)
    else:
        side = x - 0.9 if x < r1_x else x + r1_width + 0.6
        drawing.box("Metal1", min(side, x + 0.02), top - 0.15, max(side + 0.3, x + r1_width - 0.02), top + 0.15)
        drawing.box("Metal1", side, tie_top(y) - 0.1, side + 0.3, top + 0.15)

# START-UP, NMOS
# MS2 sits high so that its gate joins row M's VN gate track, MS1 low beside it.
MS2_X, MS1_X = MARGIN + 108.0, MARGIN + 116.0
ms2_y = y + UNIT[0] - 5.0
xs = device("nmos", MS2_X, ms2_y, 5.0, 4.0, 1)
centres = gate_line(MS2_X, ms2_y, 5.0, 4.0, 1)
strip_via(centres[0], y + GATE_TRACK)
to_rail(xs[:1], ms2_y, tie_top(y))
strip_via(xs[1], ms2_y + 1.0)
drop("SU", ms2_y + 1.0)

xs = device("nmos", MS1_X, y, 1.0, 1.0, 1)
centres = gate_line(MS1_X, y, 1.0, 1.0, 1)
to_rail(xs[:1], y, tie_top(y))
drawing.via("Metal1", "Metal2", centres[0], y + 1.4)
drawing.box("Metal2", centres[0] - 0.15, y + 1.4, centres[0] + 0.15, y + 3.5)
tracks[round(y + 3.5, 3)].append(centres[0])
drop("SU", y + 3.5)
strip_via(xs[1], y + 0.5)
drop("VP", y + 0.5)

# RB
# Turned to lie along the array, both contacts at its east end.
drawing.pcell("rppd", RB_END, UPPER_Y + 0.2, rotation=1, w="0.5u", l="96u", b=9)
rb_low, rb_high = (RB_END + 0.3, UPPER_Y + 0.45), (RB_END + 0.33, UPPER_Y + 6.57)
drawing.via("Metal1", "Metal2", *rb_low)
tracks[round(rb_low[1], 3)].append(rb_low[0])
drop("VP", rb_low[1])

# POWER-DOWN
# Single-finger switches in row M east of the start-up devices, each with its gate tab west of it and its strips
# going straight up or down to Metal2 tracks. The NMOS sources sit on row M's lower tie row; the PMOS lie in a
# well of their own, whose tie takes VDD from the rail through a Metal3 riser east of the VP spine.
SWITCH_TOP = ROW_Y[1] + 2.0
EN_TRACK, ENB_TRACK = SWITCH_TOP + 3.5, SWITCH_TOP + 2.5
EN_RISER, VDD_RISER = SPINE["VP"] + 1.3, MARGIN + 139.2
SWITCH_WELL = (MARGIN + 135.0, SWITCH_TOP - 1.6, MARGIN + 140.2, SWITCH_TOP + 5.5)
SWITCH_TIE_Y = SWITCH_TOP + 4.0
EN_PAD_X = 80.0
EN_FEED = 1.5  # Metal2 from the pad east to the riser, under the lowest tie row


def switch(kind, x, width):
    """A switch of l 0.13 um whose active ends at SWITCH_TOP; returns its strips and its gate contact."""
    xs = device(kind, x, SWITCH_TOP - width, width, 0.13, 1)
    drawing.box("GatPoly", x - 0.55, SWITCH_TOP + 0.18, x + 0.47, SWITCH_TOP + 0.50)
    drawing.box("Cont", x - 0.48, SWITCH_TOP + 0.26, x - 0.32, SWITCH_TOP + 0.42)
    return xs, x - 0.40


def riser(x, low, high, track):
    """Metal1 from low to high at x, joined to the Metal2 track at its far end."""
    drawing.box("Metal1", x - 0.08, low, x + 0.08, high)
    strip_via(x, track)


# VN to VSS
xs, gate = switch("nmos", MARGIN + 126.6, 1.0)
riser(gate, SWITCH_TOP + 0.21, ENB_TRACK, ENB_TRACK)
to_rail(xs[:1], SWITCH_TOP - 1.0, tie_top(ROW_Y[1]))
riser(xs[1], SWITCH_TOP - 0.1, ROW_Y[1] + GATE_TRACK, ROW_Y[1] + GATE_TRACK)

# SU to VSS
xs, gate = switch("nmos", MARGIN + 128.4, 0.5)
riser(gate, SWITCH_TOP + 0.21, ENB_TRACK, ENB_TRACK)
to_rail(xs[:1], SWITCH_TOP - 0.5, tie_top(ROW_Y[1]))
riser(xs[1], SWITCH_TOP - 0.1, ROW_Y[1] + 3.5, ROW_Y[1] + 3.5)

# inverter NMOS
xs, gate = switch("nmos", MARGIN + 130.2, 0.5)
riser(gate, SWITCH_TOP + 0.21, EN_TRACK, EN_TRACK)
to_rail(xs[:1], SWITCH_TOP - 0.5, tie_top(ROW_Y[1]))
riser(xs[1], SWITCH_TOP - 0.1, ENB_TRACK, ENB_TRACK)

# inverter PMOS and VP to VDD
left, bottom, right, top = SWITCH_WELL
drawing.box("NWell", left, bottom, right, top)
drawing.pcell("ntap1", left + 0.7, SWITCH_TIE_Y, w=f"{right - left - 1.4:.2f}u", l="1u")
xs, gate = switch("pmos", MARGIN + 136.2, 1.0)
riser(gate, SWITCH_TOP + 0.21, EN_TRACK, EN_TRACK)
drawing.box("Metal1", xs[0] - 0.08, SWITCH_TOP - 0.1, xs[0] + 0.08, SWITCH_TIE_Y + 0.5)
riser(xs[1], SWITCH_TOP - 0.1, ENB_TRACK, ENB_TRACK)
pull_up = MARGIN + 138.0
xs, gate = switch("pmos", pull_up, 1.0)
riser(gate, SWITCH_TOP + 0.21, EN_TRACK, EN_TRACK)
drawing.box("Metal1", xs[0] - 0.08, SWITCH_TOP - 0.1, xs[0] + 0.08, SWITCH_TIE_Y + 0.5)
riser(xs[1], ROW_Y[1] + 0.5, SWITCH_TOP - 0.9, ROW_Y[1] + 0.5)
drawing.box("pSD", MARGIN + 135.45, SWITCH_TOP - 1.3, pull_up + 1.0, SWITCH_TOP + 0.65)

# VDD riser from the rail
drawing.via("Metal1", "Metal3", VDD_RISER, SWITCH_TIE_Y + 0.5, 2, 1)
drawing.box("Metal2", VDD_RISER - 0.45, SWITCH_TIE_Y + 0.3, VDD_RISER + 0.45, SWITCH_TIE_Y + 0.7)
drawing.box("Metal3", VDD_RISER - 0.35, SWITCH_TIE_Y + 0.2, VDD_RISER + 0.35, VDD_RAIL[0] + 0.5)

# EN from its pad
drawing.box("Metal2", EN_PAD_X + PIN / 2, EN_FEED - 0.15, EN_RISER + 0.3, EN_FEED + 0.15)
drawing.via("Metal2", "Metal3", EN_RISER, EN_FEED)
drawing.box("Metal3", EN_RISER - SPINE_WIDTH / 2, EN_FEED - 0.2, EN_RISER + SPINE_WIDTH / 2, EN_TRACK + 0.2)
drawing.via("Metal2", "Metal3", EN_RISER, EN_TRACK)
tracks[round(EN_TRACK, 3)].append(EN_RISER)

# NWELL BLOCK
drawing.box("NWell", MARGIN, WELL_Y, WELL_EAST, WELL_TOP)
for tie_y in (WELL_Y + 0.5, WELL_TOP - 1.5):
    drawing.pcell("ntap1", MARGIN + 0.5, tie_y, w=f"{WELL_EAST - MARGIN - 1.0:.2f}u", l="1u")
drawing.box("Metal1", MARGIN + 0.6, WELL_Y + 0.6, MARGIN + 1.4, WELL_TOP - 0.6)
drawing.box("Metal1", WELL_EAST - 1.4, WELL_Y + 0.6, WELL_EAST - 0.6, WELL_TOP - 0.6)
well_rail_top = WELL_Y + 1.47

# RB's VDD contact up to the lower well tie
drawing.box("Metal1", rb_high[0] - 0.15, rb_high[1] - 0.2, rb_high[0] + 0.15, well_rail_top)

# MP1 and MP2, ABBA between dummies
pair = span(*PAIR[1:])
x = CENTRE - 2 * pair - 1.5 * GAP - GAP - span(*PAIR_DUMMY[1:])
pair_west = x
x = dummy("pmos", x, PAIR_Y, PAIR_DUMMY, well_rail_top) + GAP
bridge = []
for name in ("MP1", "MP2", "MP2", "MP1"):
    width, length, fingers = PAIR
    xs = device("pmos", x, PAIR_Y, width, length, fingers)
    bridge += gate_line(x, PAIR_Y, width, length, fingers)
    to_rail(xs[0::2], PAIR_Y, well_rail_top)
    strip_via(xs[1], PAIR_Y + PAIR_TRACK["VN" if name == "MP1" else "VP"])
    x += pair + GAP
pair_east = dummy("pmos", x, PAIR_Y, PAIR_DUMMY, well_rail_top)
drawing.box("pSD", pair_west - 0.18, PAIR_Y - 0.3, pair_east + 0.18, PAIR_Y + PAIR[0] + 0.3)
drawing.box("GatPoly", bridge[0] - 0.6, PAIR_Y + PAIR[0] + 0.18, bridge[-1] + 0.6, PAIR_Y + PAIR[0] + 0.62)
drawing.box("Metal1", bridge[0] - 0.13, PAIR_Y + PAIR[0] + 0.30, bridge[-1] + 0.13, PAIR_Y + PAIR[0] + 0.50)

# gate to the VP track
gate_x = bridge[len(bridge) // 2]
drawing.via("Metal1", "Metal2", gate_x, PAIR_Y + PAIR[0] + 0.4)
drawing.box("Metal2", gate_x - 0.15, PAIR_Y + PAIR_TRACK["VP"], gate_x + 0.15, PAIR_Y + PAIR[0] + 0.4)
tracks[round(PAIR_Y + PAIR_TRACK["VP"], 3)].append(gate_x)
drop("VN", PAIR_Y + PAIR_TRACK["VN"])
drop("VP", PAIR_Y + PAIR_TRACK["VP"])

# START-UP, PMOS
# MS3: VDD strip at its west end, SU at its east end, gate tab to VSS.
drawing.pcell("pmos", PULL_UP_X, PULL_UP_Y, w="0.15u", l="80u", ng=1)
drawing.box("Metal1", PULL_UP_X + 0.07, PULL_UP_Y + 0.02, PULL_UP_X + 0.23, WELL_TOP - 1.4)
drawing.box("GatPoly", PULL_UP_X + 1.0, PULL_UP_Y + 0.3, PULL_UP_X + 1.44, PULL_UP_Y + 1.0)
drawing.box("Cont", PULL_UP_X + 1.14, PULL_UP_Y + 0.72, PULL_UP_X + 1.30, PULL_UP_Y + 0.88)
drawing.box("Metal1", PULL_UP_X + 0.97, PULL_UP_Y + 0.65, PULL_UP_X + 1.47, PULL_UP_Y + 0.95)
drawing.via("Metal1", "Metal2", PULL_UP_X + 1.22, PULL_UP_Y + 0.8)
tracks[round(PULL_UP_Y + 0.8, 3)].append(PULL_UP_X + 1.22)
drop("VSS", PULL_UP_Y + 0.8)
drawing.via("Metal1", "Metal2", PULL_UP_X + 80.59, PULL_UP_Y + 0.15)
drawing.box("Metal1", PULL_UP_X + 80.44, PULL_UP_Y - 0.05, PULL_UP_X + 80.74, PULL_UP_Y + 0.35)
tracks[round(PULL_UP_Y + 0.15, 3)].append(PULL_UP_X + 80.59)
drop("SU", PULL_UP_Y + 0.15)

# C1
# Bottom plate on VDD, top plate on VP through a TopMetal1 strap south of the plate to the VP spine.
drawing.pcell("cmim", MIM_X, MIM_Y, w=f"{MIM_SIDE:g}u", l=f"{MIM_SIDE:g}u")
strap_y = MIM_Y - 3.2
drawing.via("Metal3", "TopMetal1", SPINE["VP"], strap_y, 4, 4)
spine_ends["VP"].append(strap_y)
drawing.box("TopMetal1", SPINE["VP"] - 1.05, strap_y - 1.05, SPINE["VP"] + 1.05, MIM_Y + 1.5)
drawing.box("Metal5", MIM_X + 2.0, MIM_Y + MIM_SIDE, MIM_X + 6.0, VDD_RAIL[1])
drawing.via("Metal3", "Metal5", MIM_X + 4.0, sum(VDD_RAIL) / 2, 4, 4)

# RAILS
drawing.box("Metal3", 0, VDD_RAIL[0], WIDTH, VDD_RAIL[1])
drawing.box("Metal3", 0, VSS_RAIL[0], WIDTH, VSS_RAIL[1])

# well ties up to VDD
for x in (MARGIN + 5.0, CENTRE, WELL_EAST - 5.0):
    drawing.via("Metal1", "Metal3", x, WELL_TOP - 1.0, 2, 2)
    drawing.box("Metal3", x - 0.35, WELL_TOP - 1.3, x + 0.35, VDD_RAIL[0] + 0.5)

# VSS spine over the VDD rail on Metal4
west = SPINE["VSS"]
drawing.via("Metal3", "Metal4", west, VDD_RAIL[0] - 0.8, 2, 2)
drawing.via("Metal3", "Metal4", west, VSS_RAIL[0] + 0.8, 2, 2)
drawing.box("Metal4", west - 0.35, VDD_RAIL[0] - 1.1, west + 0.35, VSS_RAIL[0] + 1.1)
spine_ends["VSS"].append(VDD_RAIL[0] - 0.8)
drawing.box("Metal3", west - 0.35, VSS_RAIL[0], west + 0.35, VSS_RAIL[0] + 1.1)

# IREF down to its pin
spine_ends["IREF"].append(0.2)

# SPINES AND TRACKS
for net, ends in spine_ends.items():
    drawing.box("Metal3", SPINE[net] - SPINE_WIDTH / 2, min(ends) - 0.2, SPINE[net] + SPINE_WIDTH / 2, max(ends) + 0.2)

for y, xs in tracks.items():
    drawing.box("Metal2", min(xs) - 0.3, y - TRACK_WIDTH / 2, max(xs) + 0.3, y + TRACK_WIDTH / 2)

# PINS
iref = SPINE["IREF"]
drawing.box("Metal3", iref - PIN / 2, 0, iref + PIN / 2, PIN)
drawing.label("IREF", "Metal3", iref, PIN / 2)
drawing.box("Metal2", EN_PAD_X - PIN / 2, 0, EN_PAD_X + PIN / 2, PIN)
drawing.label("EN", "Metal2", EN_PAD_X, PIN / 2)
drawing.label("VDD", "Metal3", WIDTH / 2, sum(VDD_RAIL) / 2)
drawing.label("VSS", "Metal3", WIDTH / 2, sum(VSS_RAIL) / 2)

drawing.write(output)
