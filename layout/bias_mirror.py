import os
import sys
from collections import defaultdict

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Drawing

WIDTH = 45.4
HEIGHT = 72.3
CENTRE = WIDTH / 2
PAD = 3.0
ROW_PITCH = 5.0
TRACK_WIDTH = 0.28

# Metal3 spines
VDD_SPINES = (2.0, WIDTH - 2.0)
SPINE = {"VG": 6.0, "IREF": 9.0, "REFMID": 11.0, "MIDA": 13.0, "VCAS": 17.5, "NBIAS": 20.0,
         "VPCB": 24.5, "VPC": 27.0, "MIDB": 30.0, "MIDC": 32.5, "VPCC": 35.0}

# The 58 sources sit in 4 rows of 15 inside a ring of dummies. The top two rows repeat the
# bottom two turned through 180 degrees, so each group is point symmetric about the array
# centre: A and B alternate on the outer rows around the two C units in the centre column,
# and R with N and V beside it holds the middle. The inner rows end in one more dummy each.
SOURCE_OUTER = "ABABABACBABABAB"
SOURCE_INNER = "DABAVRRNRRVABAB"
SOURCE_PATTERN = ["D" * 17] + ["D" + row + "D" for row in
                               (SOURCE_OUTER, SOURCE_INNER, SOURCE_INNER[::-1], SOURCE_OUTER[::-1])] + ["D" * 17]
SOURCE_DRAIN = {"R": "REFMID", "A": "MIDA", "B": "MIDB", "C": "MIDC", "N": "NBIAS", "V": "VCAS"}
SOURCE_TRACK = {"VDD": 0.40, "MIDA": 1.10, "MIDB": 1.75, "REFMID": 2.40, "MIDC": 2.40, "NBIAS": 3.05,
                "VCAS": 3.70}  # REFMID and MIDC never share a row
SOURCE_PITCH = 2.1
SOURCE_Y = 40.1

# The 52 cascodes sit in 5 rows, each centred: A in the outer rows of 11, B in the rows of
# 10 beside them, and the middle row holds the eight reference cascodes between the two C
# units, so every centroid meets at the array centre. C's gate is cut from the middle row's
# gate line and reaches its spine through a Metal2 track under the row.
CASCODE_PATTERN = ["AAAAAAAAAAA", "BBBBBBBBBB", "CRRRRRRRRC", "BBBBBBBBBB", "AAAAAAAAAAA"]
CASCODE_NETS = {"A": ("MIDA", "VG", "VPC"), "B": ("MIDB", "VG", "VPCB"), "R": ("REFMID", "IREF", "VPC"),
                "C": ("MIDC", "VG", "VPCC")}
CASCODE_TRACK = {"VG": 0.40, "IREF": 1.10, "MIDA": 1.80, "MIDC": 1.80, "MIDB": 2.50, "VPCC": 2.50,
                 "REFMID": 3.20}  # MIDC and VPCC only in the middle row, which has no A or B
CASCODE_PITCH = 3.4
CASCODE_Y = 14.7

# Channel tracks under the cascodes, bottom up. Nets that share a track never overlap in x, and
# L5 keeps a free track between itself and the BAND pad because it turns down to its own pad.
CHANNEL = [("VG", "NBIAS"), ("REPMID", "VCASMID", "VPCC"), ("VCAS", "VPCB"), ("VPC",), ("BAND", "SEL1B"),
           ("SEL1",), ("L5B",), (), ("L5",)]
CHANNEL_Y = 7.5
DEVICE_TOP = 6.5
SUPPLY_RAIL = 1.5
VDD_RAIL = 13.4
NMOS_ROW = {
    "MREP1": (7.5, 0.13, 3, "VG", ["VSS", "REPMID", "VSS", "REPMID"]),
    "MREP2": (7.5, 0.13, 3, "VCAS", ["REPMID", "VG", "REPMID", "VG"]),
    "MDIOV1": (3.5, 2.0, 1, "VCAS", ["VCASMID", "VCAS"]),
    "MDIOV2": (3.5, 2.0, 1, "VCASMID", ["VSS", "VCASMID"]),
    "MDION": (4.0, 1.0, 1, "NBIAS", ["VSS", "NBIAS"]),
    "MSINK": (4.0, 1.0, 1, "NBIAS", ["VSS", "VPC"]),
    "MPASSN": (1.0, 0.5, 1, "SEL1", ["VPCB", "VPC"]),
    "MPASSCN": (1.0, 0.5, 1, "L5", ["VPCC", "VPC"]),
}
NMOS_X = 10.0
PMOS_ROW = {
    "MPASSP": (1.0, 0.5, 1, "SEL1B", ["VPCB", "VPC"]),
    "MOFF": (1.0, 0.5, 1, "SEL1", ["VDD", "VPCB"]),
    "MPASSCP": (1.0, 0.5, 1, "L5B", ["VPCC", "VPC"]),
    "MOFFC": (1.0, 0.5, 1, "L5", ["VDD", "VPCC"]),
    "MDIOP": (2.0, 2.0, 1, "VPC", ["VDD", "VPC"]),
}
PMOS_WELL = 31.5

# The decoder stands west of the row as CMOS columns: each PMOS sits in the device row in a
# well of its own, and its NMOS under it on the same gate poly.
LOGIC = [  # x, gate, PMOS strips, NMOS strips, NMOS width
    (3.2, "L5", ["VDD", "L5B"], ["VSS", "L5B"], 0.5),  # MINV5P, MINV5N
    (4.8, "L5B", ["VDD", "SEL1"], ["VSS", "NANDMID"], 1.0),  # MNANDPB, MNANDNB
    (6.4, "BAND", ["VDD", "SEL1"], ["NANDMID", "SEL1"], 1.0),  # MNANDPA, MNANDNA
    (8.0, "SEL1", ["VDD", "SEL1B"], ["VSS", "SEL1B"], 0.5),  # MSELP, MSELN
]
LOGIC_NMOS_TOP = 4.3
LOGIC_VDD_Y = 5.4  # Metal2 bar from the PMOS sources to the west spine
LOGIC_WELL = (0.76, 4.85, 9.2, DEVICE_TOP + 0.6)

# CVG clear of the active sources
MIM_BOX = (1.0, 3.5, 41.0, 43.5)
VSS_PAD_X = 11.5
VSS_NORTH_X = 36.75
BAND_PAD_Y = 8.4
L5_PAD_Y = 16.4
EN_PAD_Y = 24.4

drawing = Drawing("bias_mirror")
tracks = defaultdict(list)
spine_ends = defaultdict(list)


def strip_via(x, y, net, width=TRACK_WIDTH):
    """Join a Metal1 strip to the Metal2 track of a net at y, which is drawn later over all its vias."""
    drawing.via("Metal1", "Metal2", x, y)
    tracks[(round(y, 3), width, net)].append(x)


def drop(net, y, bottom="Metal2"):
    """Join a spine to the track or gate line that crosses it at y."""
    drawing.via(bottom, "Metal3", SPINE[net], y)
    spine_ends[net].append(y)
    if bottom == "Metal2":
        tracks[(round(y, 3), TRACK_WIDTH, net)].append(SPINE[net])
    else:
        # Widen the stack's Metal2, which alone is under the kit's minimum area.
        drawing.box("Metal2", SPINE[net] - 0.3, y - 0.15, SPINE[net] + 0.3, y + 0.15)


def gate_line(x, y, fingers):
    """Poly bridge and contacts above one array unit; returns the contact centres."""
    drawing.box("GatPoly", x + 0.34, y + 4.18, x + 1.34 + (fingers - 1) * 1.38, y + 4.62)
    centres = [x + 0.84 + finger * 1.38 for finger in range(fingers)]
    for centre in centres:
        drawing.box("Cont", centre - 0.08, y + 4.32, centre + 0.08, y + 4.48)
    return centres


# SOURCE ARRAY
columns = len(SOURCE_PATTERN[0])
source_x = CENTRE - ((columns - 1) * SOURCE_PITCH + 1.68) / 2
for row, pattern in enumerate(SOURCE_PATTERN):
    y = SOURCE_Y + row * ROW_PITCH
    supply = y + SOURCE_TRACK["VDD"]
    gates = []
    for column, group in enumerate(pattern):
        x = source_x + column * SOURCE_PITCH
        drawing.pcell("pmos", x, y, w="4u", l="1u", ng=1)
        centres = gate_line(x, y, 1)
        strip_via(x + 0.15, supply, "VDD", 0.5)
        if group == "D":
            strip_via(x + 1.53, supply, "VDD", 0.5)

            # gate to source
            drawing.box("Metal1", x + 0.07, y + 4.30, centres[0] + 0.13, y + 4.50)
            drawing.box("Metal1", x + 0.07, y + 3.90, x + 0.23, y + 4.50)
        else:
            net = SOURCE_DRAIN[group]
            strip_via(x + 1.53, y + SOURCE_TRACK[net], net)
            gates += centres
    tracks[(round(supply, 3), 0.5, "VDD")] += VDD_SPINES

    # IREF gate line and spines
    # A row that starts with an inner dummy reaches the IREF spine past it.
    if gates:
        drawing.box("Metal1", min(gates[0] - 0.13, SPINE["IREF"] - 0.2), y + 4.30, gates[-1] + 0.13, y + 4.50)
        drop("IREF", y + 4.40, "Metal1")
        for net in sorted({SOURCE_DRAIN[group] for group in pattern if group != "D"}):
            drop(net, y + SOURCE_TRACK[net])
drawing.box("pSD", source_x - 0.18, SOURCE_Y - 0.30, source_x + (columns - 1) * SOURCE_PITCH + 1.86,
            SOURCE_Y + 5 * ROW_PITCH + 4.70)

# CASCODE ARRAY
widest = max(len(pattern) for pattern in CASCODE_PATTERN)
for row, pattern in enumerate(CASCODE_PATTERN):
    y = CASCODE_Y + row * ROW_PITCH
    cascode_x = CENTRE - ((len(pattern) - 1) * CASCODE_PITCH + 3.06) / 2
    segments = []
    for column, group in enumerate(pattern):
        x = cascode_x + column * CASCODE_PITCH
        source, drain, gate = CASCODE_NETS[group]
        drawing.pcell("pmos", x, y, w="8u", l="1u", ng=2)
        centres = gate_line(x, y, 2)
        if segments and segments[-1][0] == gate:
            segments[-1][1] += centres
        else:
            segments.append([gate, centres])
        strip_via(x + 0.15, y + CASCODE_TRACK[source], source)
        strip_via(x + 2.91, y + CASCODE_TRACK[source], source)
        strip_via(x + 1.53, y + CASCODE_TRACK[drain], drain)

    # gate lines and spines
    # A segment clear of its spine turns down outside the row onto its gate track.
    nets = {name for group in pattern for name in CASCODE_NETS[group][:2]}
    for gate, centres in segments:
        left, right = centres[0] - 0.13, centres[-1] + 0.13
        drawing.box("Metal1", left, y + 4.30, right, y + 4.50)
        if left < SPINE[gate] < right:
            drop(gate, y + 4.40, "Metal1")
            continue
        turn = cascode_x - 0.6 if left < CENTRE else cascode_x + (len(pattern) - 1) * CASCODE_PITCH + 3.66
        drawing.box("Metal1", min(turn, left) - 0.08, y + 4.30, max(turn, right) + 0.08, y + 4.50)
        drawing.box("Metal1", turn - 0.08, y + CASCODE_TRACK[gate], turn + 0.08, y + 4.50)
        strip_via(turn, y + CASCODE_TRACK[gate], gate)
        nets.add(gate)
    for net in sorted(nets):
        drop(net, y + CASCODE_TRACK[net])
cascode_left = CENTRE - ((widest - 1) * CASCODE_PITCH + 3.06) / 2
drawing.box("pSD", cascode_left - 0.18, CASCODE_Y - 0.30, cascode_left + (widest - 1) * CASCODE_PITCH + 3.24,
            CASCODE_Y + 4 * ROW_PITCH + 4.70)

# DEVICE ROW
channel = {net: CHANNEL_Y + 0.6 * index for index, nets in enumerate(CHANNEL) for net in nets}


def stub(x, y, net):
    """A Metal1 line from a terminal at y up to its channel track, or down to the tie rail."""
    if net in ("VSS", "VDD"):
        drawing.box("Metal1", x - 0.08, SUPPLY_RAIL, x + 0.08, y)
    else:
        drawing.box("Metal1", x - 0.08, y, x + 0.08, channel[net])
        strip_via(x, channel[net], net)


def device(kind, x, width, length, fingers, gate, strips):
    """One device under the channel, its gate tab left of its first strip; returns its right edge."""
    finger = width / fingers
    pitch = length + 0.38
    drawing.pcell(kind, x, DEVICE_TOP - finger, w=f"{width}u", l=f"{length}u", ng=fingers)
    drawing.box("GatPoly", x - 0.55, DEVICE_TOP + 0.18, x + 0.34 + (fingers - 1) * pitch + length, DEVICE_TOP + 0.50)
    drawing.box("Cont", x - 0.48, DEVICE_TOP + 0.26, x - 0.32, DEVICE_TOP + 0.42)
    stub(x - 0.40, DEVICE_TOP + 0.21, gate)
    for index, net in enumerate(strips):
        end = DEVICE_TOP - finger + 0.1 if net in ("VSS", "VDD") else DEVICE_TOP - 0.1
        if net:
            stub(x + 0.15 + index * pitch, end, net)
    return x + 0.68 + fingers * length + (fingers - 1) * 0.38


x = NMOS_X
for width, length, fingers, gate, strips in NMOS_ROW.values():
    x = device("nmos", x, width, length, fingers, gate, strips) + 0.85
drawing.pcell("ptap1", 1.0, SUPPLY_RAIL - 0.5, w=f"{PMOS_WELL - 1.6:.2f}u", l="1u")

# PMOS well
x = PMOS_WELL + 1.0
for width, length, fingers, gate, strips in PMOS_ROW.values():
    x = device("pmos", x, width, length, fingers, gate, strips) + 0.85
drawing.box("pSD", PMOS_WELL + 0.3, DEVICE_TOP - 2.3, x - 0.6, DEVICE_TOP + 0.65)
drawing.box("NWell", PMOS_WELL, 0.76, WIDTH - 0.76, DEVICE_TOP + 0.6)
drawing.pcell("ntap1", PMOS_WELL + 0.4, SUPPLY_RAIL - 0.5, w=f"{WIDTH - PMOS_WELL - 1.4:.2f}u", l="1u")
drawing.via("Metal1", "Metal3", VDD_SPINES[1], SUPPLY_RAIL, 2, 2)

# decoder columns
mids = []
for x, gate, upper, lower, width in LOGIC:
    device("pmos", x, 1.0, 0.13, 1, gate, [None if net == "VDD" else net for net in upper])
    drawing.pcell("nmos", x, LOGIC_NMOS_TOP - width, w=f"{width}u", l="0.13u", ng=1)
    drawing.box("GatPoly", x + 0.34, LOGIC_NMOS_TOP + 0.18, x + 0.47, DEVICE_TOP - 1.18)
    for index, (top, bottom) in enumerate(zip(upper, lower)):
        strip = x + 0.15 + index * 0.51
        if top == "VDD":
            drawing.box("Metal1", strip - 0.08, LOGIC_VDD_Y - 0.1, strip + 0.08, DEVICE_TOP - 0.9)
            strip_via(strip, LOGIC_VDD_Y, "VDD")
        if bottom == top:
            drawing.box("Metal1", strip - 0.08, LOGIC_NMOS_TOP - 0.1, strip + 0.08, DEVICE_TOP - 0.9)
        elif bottom == "VSS":
            stub(strip, LOGIC_NMOS_TOP - width + 0.1, "VSS")
        else:
            mids.append((strip, LOGIC_NMOS_TOP - width))

# NAND stack middle, under the NMOS
link_y = min(bottom for _, bottom in mids) - 0.35
for strip, bottom in mids:
    drawing.box("Metal1", strip - 0.08, link_y - 0.1, strip + 0.08, bottom + 0.1)
drawing.box("Metal1", mids[0][0] - 0.08, link_y - 0.1, mids[-1][0] + 0.08, link_y + 0.1)

# decoder well, tie and supply
left, bottom, right, top = LOGIC_WELL
drawing.box("NWell", left, bottom, right, top)
drawing.box("pSD", LOGIC[0][0] - 0.55, DEVICE_TOP - 1.3, LOGIC[-1][0] + 1.11, DEVICE_TOP + 0.65)
drawing.pcell("ntap1", 1.3, bottom + 0.3, w="1u", l="1u")
drawing.via("Metal1", "Metal3", VDD_SPINES[0], LOGIC_VDD_Y, 2, 2)
tracks[(LOGIC_VDD_Y, TRACK_WIDTH, "VDD")].append(VDD_SPINES[0])

# channel to spines and pads
for net in ("VG", "VCAS", "NBIAS", "VPC", "VPCB", "VPCC"):
    drop(net, channel[net])
tracks[(round(channel["BAND"], 3), TRACK_WIDTH, "BAND")].append(PAD)
tracks[(round(channel["L5"], 3), TRACK_WIDTH, "L5")].append(0.45)
drawing.box("Metal2", 0.2, channel["L5"] - TRACK_WIDTH / 2, 0.7, L5_PAD_Y)

# POWER-DOWN
# A lower tier under the narrow switches of the device row. The VG and VCAS pull-downs share a source as one
# two-finger NMOS, and so do the inverter PMOS and the IREF pull-up in the well. One poly line carries EN across
# the inverter and the PMOS pair. VG and VCAS come west on Metal3 to their Metal4 drops, and EN and IREF come
# down on Metal4 under the capacitor from the west pad and from the IREF spine.
SWITCH_TOP = 3.9
PULL_DOWN_X, INVERTER_X, PAIR_X = 27.35, 29.6, 32.3
VG_LINE, VCAS_LINE, ENB_TRACK = 3.6, 4.5, 5.1
EN_DROP_X, EN_LINE = 31.0, EN_PAD_Y + 1.5
IREF_LINE = 27.2
gate_y = SWITCH_TOP + 0.34


def patch(layers, x, y):
    """Metal around a lone via, up to the kit's minimum area."""
    drawing.box(layers, x - 0.3, y - 0.15, x + 0.3, y + 0.15)


def rise(x, low, high):
    drawing.box("Metal1", x - 0.08, low, x + 0.08, high)


# VG and VCAS to VSS
drawing.pcell("nmos", PULL_DOWN_X, SWITCH_TOP - 1.0, w="2u", l="0.13u", ng=2)
vg_strip, vss_strip, vcas_strip = (PULL_DOWN_X + 0.15 + index * 0.51 for index in range(3))
drawing.box("GatPoly", PULL_DOWN_X - 0.55, SWITCH_TOP + 0.18, PULL_DOWN_X + 0.98, SWITCH_TOP + 0.50)
drawing.box("Cont", PULL_DOWN_X - 0.48, SWITCH_TOP + 0.26, PULL_DOWN_X - 0.32, SWITCH_TOP + 0.42)
rise(PULL_DOWN_X - 0.40, SWITCH_TOP + 0.21, ENB_TRACK)
strip_via(PULL_DOWN_X - 0.40, ENB_TRACK, "ENB")
rise(vss_strip, SUPPLY_RAIL, SWITCH_TOP - 0.9)
drawing.via("Metal1", "Metal3", vg_strip, VG_LINE)
patch("Metal2", vg_strip, VG_LINE)
rise(vcas_strip, SWITCH_TOP - 0.1, VCAS_LINE + 0.1)
drawing.via("Metal1", "Metal3", vcas_strip, VCAS_LINE)
patch("Metal2", vcas_strip, VCAS_LINE)

# Metal3 lines west to the VG and VCAS drops
drawing.box("Metal3", SPINE["VG"] - 0.15, VG_LINE - 0.15, vg_strip + 0.15, VG_LINE + 0.15)
drawing.via("Metal3", "Metal4", SPINE["VG"], VG_LINE)
drawing.box("Metal3", SPINE["VCAS"] - 0.15, VCAS_LINE - 0.15, vcas_strip + 0.15, VCAS_LINE + 0.15)
drawing.via("Metal3", "Metal4", SPINE["VCAS"], VCAS_LINE)

# inverter NMOS
drawing.pcell("nmos", INVERTER_X, SWITCH_TOP - 0.5, w="0.5u", l="0.13u", ng=1)
rise(INVERTER_X + 0.15, SUPPLY_RAIL, SWITCH_TOP - 0.4)
rise(INVERTER_X + 0.66, SWITCH_TOP - 0.1, ENB_TRACK)
strip_via(INVERTER_X + 0.66, ENB_TRACK, "ENB")

# inverter PMOS and IREF to VDD
drawing.pcell("pmos", PAIR_X, SWITCH_TOP - 1.0, w="2u", l="0.13u", ng=2)
enb_strip, vdd_strip, iref_strip = (PAIR_X + 0.15 + index * 0.51 for index in range(3))
drawing.box("pSD", PMOS_WELL + 0.15, SWITCH_TOP - 1.3, PAIR_X + 1.65, SWITCH_TOP + 0.65)
rise(enb_strip, SWITCH_TOP - 0.1, ENB_TRACK)
strip_via(enb_strip, ENB_TRACK, "ENB")
rise(vdd_strip, SUPPLY_RAIL, SWITCH_TOP - 0.9)
drawing.via("Metal1", "Metal4", iref_strip, SWITCH_TOP - 0.5)
patch(["Metal2", "Metal3"], iref_strip, SWITCH_TOP - 0.5)

# EN gate line
drawing.box("GatPoly", INVERTER_X + 0.34, SWITCH_TOP + 0.18, PAIR_X + 0.98, SWITCH_TOP + 0.50)
drawing.poly_contact(EN_DROP_X, gate_y)
drawing.via("Metal1", "Metal4", EN_DROP_X, gate_y)
patch(["Metal1", "Metal2", "Metal3"], EN_DROP_X, gate_y)

# EN and IREF on Metal4
drawing.via("Metal2", "Metal4", 0.7, EN_LINE, 2, 2)
drawing.box("Metal4", 0.35, EN_LINE - 0.15, EN_DROP_X + 0.15, EN_LINE + 0.15)
drawing.box("Metal4", EN_DROP_X - 0.15, gate_y - 0.15, EN_DROP_X + 0.15, EN_LINE + 0.15)
drawing.via("Metal3", "Metal4", SPINE["IREF"], IREF_LINE)
drawing.box("Metal4", SPINE["IREF"] - 0.15, IREF_LINE - 0.15, iref_strip + 0.15, IREF_LINE + 0.15)
drawing.box("Metal4", iref_strip - 0.15, SWITCH_TOP - 0.65, iref_strip + 0.15, IREF_LINE + 0.15)

# WELL AND TIES
drawing.box("NWell", 0.76, VDD_RAIL - 0.74, WIDTH - 0.76, HEIGHT - 0.76)
drawing.pcell("ntap1", 1.0, VDD_RAIL - 0.5, w=f"{WIDTH - 2:.2f}u", l="1u")
drawing.pcell("ntap1", 1.0, HEIGHT - 2.0, w=f"{WIDTH - 2:.2f}u", l="1u")
for spine in VDD_SPINES:
    # The tie columns stand 0.6 um inside their spines to keep the array centre within 20 um of a tie (LU.a).
    inside = 0.6 if spine < CENTRE else -0.6
    drawing.pcell("ntap1", spine + inside - 0.5, VDD_RAIL + 0.9, w="1u", l=f"{HEIGHT - 2.4 - VDD_RAIL - 0.9:.2f}u")
    # Column vias sit on the source rows' VDD tracks; elsewhere their Metal2 notches a track.
    for y in [VDD_RAIL, HEIGHT - 1.5] + [SOURCE_Y + SOURCE_TRACK["VDD"] + ROW_PITCH * step for step in range(-5, 6)]:
        # The EN pad lies over the west column.
        if spine < CENTRE and EN_PAD_Y < y < EN_PAD_Y + PAD:
            continue
        drawing.via("Metal1", "Metal3", spine, y, 2, 2)
    drawing.box("Metal3", spine - 0.6, 0, spine + 0.6, HEIGHT)

# CAPACITOR
left, bottom, right, top = MIM_BOX
drawing.pcell("cmim", left, bottom, w=f"{right - left}u", l=f"{top - bottom}u")

# top plate to VG pad
drawing.via("Metal4", "TopMetal1", SPINE["VG"], PAD / 2, 4, 4)
drawing.box("TopMetal1", SPINE["VG"] - 1.05, PAD / 2 - 1.05, SPINE["VG"] + 1.05, bottom + 1.0)

# bottom plate to VSS pad
drawing.via("Metal1", "Metal5", VSS_PAD_X, SUPPLY_RAIL, 2, 2)
drawing.box("Metal5", VSS_PAD_X - 0.6, SUPPLY_RAIL - 0.5, VSS_PAD_X + 0.6, bottom)

# bottom plate to north VSS pad, over the east dummies
drawing.via("Metal3", "Metal5", VSS_NORTH_X, HEIGHT - PAD / 2, 2, 2)
drawing.box("Metal5", VSS_NORTH_X - 0.6, top, VSS_NORTH_X + 0.6, HEIGHT - PAD / 2 + 0.4)

# SPINES AND TRACKS
for net, ends in spine_ends.items():
    high = HEIGHT if net == "IREF" else max(ends) + 0.2
    drawing.box("Metal3", SPINE[net] - 0.15, min(ends) - 0.2, SPINE[net] + 0.15, high)

for (y, width, net), xs in tracks.items():
    drawing.box("Metal2", min(xs) - 0.3, y - width / 2, max(xs) + 0.3, y + width / 2)

# VG and VCAS down to their pads
for net in ("VG", "VCAS"):
    drawing.via("Metal2", "Metal4", SPINE[net], channel[net])
    drawing.box("Metal4", SPINE[net] - 0.5, 0, SPINE[net] + 0.5, channel[net] + 0.3)

# PORTS
ports = [
    ("VG", "Metal4", SPINE["VG"] - PAD / 2, 0),
    ("VCAS", "Metal4", SPINE["VCAS"] - PAD / 2, 0),
    ("VSS", "Metal3", VSS_PAD_X - PAD / 2, 0),
    ("VSS", "Metal3", VSS_NORTH_X - PAD / 2, HEIGHT - PAD),
    ("VDD", "Metal3", 0, 0),
    ("VDD", "Metal3", WIDTH - PAD, 0),
    ("VDD", "Metal3", 0, HEIGHT - PAD),
    ("VDD", "Metal3", WIDTH - PAD, HEIGHT - PAD),
    ("IREF", "Metal3", SPINE["IREF"] - PAD / 2, HEIGHT - PAD),
    ("BAND", "Metal2", 0, BAND_PAD_Y),
    ("L5", "Metal2", 0, L5_PAD_Y),
    ("EN", "Metal2", 0, EN_PAD_Y),
]
for net, layer, x, y in ports:
    drawing.box(layer, x, y, x + PAD, y + PAD)
    drawing.label(net, layer, x + PAD / 2, y + PAD / 2)

drawing.write(output)
