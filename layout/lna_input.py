import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Drawing

# CUTS
# Name, size, space, lower and upper enclosure. Via1 to Via4 keep 0.29 um, the space that arrays
# larger than 3 x 3 need (Vn.b1).
CUTS = {
    ("Metal1", "Metal2"): ("Via1", 0.19, 0.29, 0.05, 0.05),
    ("Metal2", "Metal3"): ("Via2", 0.19, 0.29, 0.05, 0.05),
    ("Metal3", "Metal4"): ("Via3", 0.19, 0.29, 0.05, 0.05),
    ("Metal4", "Metal5"): ("Via4", 0.19, 0.29, 0.05, 0.05),
    ("Metal5", "TopMetal1"): ("TopVia1", 0.42, 0.42, 0.1, 0.42),
    ("TopMetal1", "TopMetal2"): ("TopVia2", 0.9, 1.06, 0.5, 0.5),
}
STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

d = Drawing("lna_input")


def cuts(layer, size, space, x1, y1, x2, y2):
    """Fill a box with an array of cuts, centred."""
    pitch = size + space
    columns = int((x2 - x1 - size) / pitch + 1e-6) + 1
    rows = int((y2 - y1 - size) / pitch + 1e-6) + 1
    if x2 - x1 < size - 1e-6 or y2 - y1 < size - 1e-6:
        raise SystemExit(f"no room for {layer} in {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f}")
    left = round((x1 + x2 - (columns - 1) * pitch - size) / 2 / 0.005) * 0.005
    bottom = round((y1 + y2 - (rows - 1) * pitch - size) / 2 / 0.005) * 0.005
    for i in range(columns):
        for j in range(rows):
            x = left + i * pitch
            y = bottom + j * pitch
            d.box(layer, x, y, x + size, y + size)


def join(bottom, top, x1, y1, x2, y2):
    """Metal on every layer from bottom to top over one box, with cuts between."""
    layers = STACK[STACK.index(bottom):STACK.index(top) + 1]
    for layer in layers:
        d.box(layer, x1, y1, x2, y2)
    for lower, upper in zip(layers, layers[1:]):
        cut, size, space, below, above = CUTS[(lower, upper)]
        margin = max(below, above)
        cuts(cut, size, space, x1 + margin, y1 + margin, x2 - margin, y2 - margin)


def via_row(lower, upper, x1, y1, x2, y2):
    """Cuts only, between two metals already drawn."""
    cut, size, space, below, above = CUTS[(lower, upper)]
    cuts(cut, size, space, x1, y1, x2, y2)


def contacts(x1, y1, x2, y2):
    cuts("Cont", 0.16, 0.18, x1, y1, x2, y2)


def gate_tap(x, y, stub_to, up=True):
    """A poly pad centred at (x, y), joined by a stub to a column's gate, with Metal1 and, if up, Metal2 over it."""
    d.box("GatPoly", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    d.box("GatPoly", x, y - 0.1, stub_to, y + 0.1)
    contacts(x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    d.box("Metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    if up:
        via_row("Metal1", "Metal2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        d.box("Metal2", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


# FLOORPLAN
WIDTH = 54.0
HEIGHT = 200.0
UNITS = 20
PITCH = 5.54                  # rfnmos guard rings of neighbours coincide
CCAS_SIDE = 50.0
COLUMN_Y = CCAS_SIDE + 4.0
M1_X = 4.0
M2_ACTIV_X = 9.6              # west edge of the rotated M2 diffusion
M2_X = M2_ACTIV_X + 2.5
SRC_EDGE = 3.3               # SRC bus from the west edge to here, kept away from the RFIN bus
RFIN_X = (M1_X + 1.5, M1_X + 3.3)
VCAS_X = (9.0, 9.5)
CASC_X = (9.75, 10.75)
CASC_END = 10.85              # CASC and OUT share the M2 strips' length to keep them apart
OUT_START = 11.1
OUT_BAR_X = (M2_X + 0.5, M2_X + 1.5)
OUT_X = (16.0, 26.0)          # beyond Magic's 8 um side halo from the RFIN bus
COLUMN_TOP = COLUMN_Y + (UNITS - 1) * PITCH + 5.92
OUT_TOP = COLUMN_TOP - 8.0

GATE_LINK = (4.84, 5.13)      # above the last source strip, below the guard ring row
GATE_TAP_TOP = 6.3
GATE_BARS = (M1_X + 0.76, M1_X + 3.82)
GATE_PADS = (M1_X + 0.385, M1_X + 3.775)

M1_STRIP = [1.40 + 0.52 * k for k in range(7)]
M2_STRIP = [1.28 + 0.15 + 0.51 * k for k in range(7)]

# INPUT PAIR
for unit in range(UNITS):
    y0 = COLUMN_Y + unit * PITCH
    # The PCell's gate ring and guard ring columns are left out: they ran 0.36 um apart all round the
    # unit and made most of the gate's capacitance to the substrate.
    d.pcell("rfnmos", M1_X, y0, w="15u", l="0.13u", ng=6, gat_ring="No", guard_ring="Top+Bottom")
    d.pcell("nmos", M2_X, y0 + 1.28, rotation=1, w="15u", l="0.13u", ng=6)

    # M1 sources west to SRC
    for k in (0, 2, 4, 6):
        d.box("Metal2", 0, y0 + M1_STRIP[k] - 0.1, M1_X + 1.3, y0 + M1_STRIP[k] + 0.1)

    # CASC from M1 drains to M2 sources
    for k in (1, 3, 5):
        low = min(M1_STRIP[k] - 0.1, M2_STRIP[k] - 0.11)
        high = max(M1_STRIP[k] + 0.1, M2_STRIP[k] + 0.11)
        d.box("Metal2", M1_X + 3.49, y0 + low, CASC_END, y0 + high)
        via_row("Metal2", "Metal3", CASC_X[0] + 0.05, y0 + M2_STRIP[k] - 0.095, CASC_X[1] - 0.05, y0 + M2_STRIP[k] + 0.095)

    # M2 strips up to Metal2, drains east to OUT
    for k in range(7):
        centre = y0 + M2_STRIP[k]
        west, east = (M2_ACTIV_X, CASC_END) if k % 2 else (OUT_START, M2_X)
        d.box("Metal1", west, centre - 0.11, east, centre + 0.11)
        via_row("Metal1", "Metal2", west + 0.06, centre - 0.095, east - 0.06, centre + 0.095)
        if k % 2 == 0:
            d.box("Metal2", OUT_START, centre - 0.11, OUT_BAR_X[1], centre + 0.11)

    # M2 gate fingers joined on their west ends
    d.box("GatPoly", M2_ACTIV_X - 0.6, y0 + 1.28 + 0.34, M2_ACTIV_X - 0.1, y0 + 1.28 + 3.02)
    contacts(M2_ACTIV_X - 0.46, y0 + 1.28 + 0.41, M2_ACTIV_X - 0.30, y0 + 1.28 + 2.95)

    # VCAS bar up to its Metal3 and Metal4 bus between units
    if unit < UNITS - 1:
        d.box("Metal2", 8.85, y0 + 4.9, 9.55, y0 + 6.56)
        via_row("Metal1", "Metal2", 9.125, y0 + 4.95, 9.315, y0 + 6.51)
        via_row("Metal2", "Metal3", VCAS_X[0] + 0.05, y0 + 4.95, VCAS_X[1] - 0.05, y0 + 6.51)

    # Guard ring rows joined on the east side only
    d.box("Metal1", M1_X + 4.59, y0 + 0.03, M1_X + 4.75, y0 + 5.89)

    # M1 gate bars up to a Metal3 bridge and the RFIN bus
    # Cuts here keep 0.22 um, as no array is larger than 3 x 3.
    for bar, pad in zip(GATE_BARS, GATE_PADS):
        d.box("Metal1", bar, y0 + 4.5, bar + 0.2, y0 + GATE_LINK[0])
        d.box("Metal1", pad, y0 + GATE_LINK[0], pad + 0.62, y0 + GATE_LINK[1])
        d.box("Metal2", pad, y0 + GATE_LINK[0], pad + 0.62, y0 + GATE_LINK[1])
        for cut in ("Via1", "Via2"):
            cuts(cut, 0.19, 0.22, pad + 0.01, y0 + GATE_LINK[0] + 0.05, pad + 0.61, y0 + GATE_LINK[1] - 0.05)
    d.box("Metal3", GATE_PADS[0], y0 + GATE_LINK[0], GATE_PADS[1] + 0.62, y0 + GATE_LINK[1])
    join("Metal3", "Metal5", RFIN_X[0], y0 + GATE_LINK[0], RFIN_X[1], y0 + GATE_TAP_TOP)
    via_row("Metal5", "TopMetal1", RFIN_X[0] + 0.42, y0 + GATE_LINK[0] + 0.1, RFIN_X[1] - 0.42, y0 + GATE_TAP_TOP - 0.1)

d.box("Metal1", M2_ACTIV_X - 0.51, COLUMN_Y + 1.28 + 0.34, M2_ACTIV_X - 0.25, COLUMN_TOP - 5.92 + 1.28 + 3.02)

# COLUMN BUSES
join("Metal2", "Metal5", 0, COLUMN_Y + 0.5, SRC_EDGE, COLUMN_TOP)
d.box("Metal2", 0, COLUMN_Y + 0.5, M1_X + 0.1, COLUMN_TOP)
d.box("TopMetal1", RFIN_X[0], COLUMN_Y + 4.4, RFIN_X[1], COLUMN_TOP - 0.71)
join("Metal3", "Metal4", VCAS_X[0], COLUMN_Y + 0.5, VCAS_X[1], COLUMN_TOP - 0.5)
d.box("Metal4", VCAS_X[0], COLUMN_Y + 0.5, 12.0, COLUMN_TOP - 0.5)
d.box("Metal3", CASC_X[0], COLUMN_Y + 1.5, CASC_X[1], COLUMN_TOP - 1.5)
join("Metal2", "Metal5", OUT_BAR_X[0], COLUMN_Y + 1.0, OUT_BAR_X[1], COLUMN_TOP - 1.0)
join("Metal3", "Metal5", OUT_BAR_X[1], COLUMN_Y + 1.0, OUT_BAR_X[1] + 1.0, COLUMN_TOP - 1.0)
d.box("Metal5", OUT_BAR_X[0], COLUMN_Y + 1.0, OUT_X[0] + 1.5, COLUMN_TOP - 1.0)
join("Metal5", "TopMetal1", OUT_X[0], COLUMN_Y + 2.0, OUT_X[0] + 1.5, OUT_TOP)
d.box("TopMetal1", OUT_X[0], COLUMN_Y + 2.0, OUT_X[1], OUT_TOP)
d.box("TopMetal1", OUT_BAR_X[0], 100.0, WIDTH, 114.0)

# CCAS
d.pcell("cmim", 1.6, 1.4, w="50u", l="50u")
d.box("Metal4", VCAS_X[0], 52.6, VCAS_X[1], COLUMN_Y + 1.0)
d.box("Metal4", VCAS_X[0], 52.6, 11.6, 54.0)
join("Metal4", "TopMetal1", 9.9, 52.6, 11.6, 54.0)
d.box("TopMetal1", 9.9, 51.0, 11.6, 54.0)

# Cover each MIM top plate with drawn TopMetal1: Magic leaves a plate that a wire only touches at its rim
# on a net of its own.
d.box("TopMetal1", 1.58, 1.38, 51.62, 51.42)

# CCAS bottom plate to the guard rings and the south VSS pin
d.box("Metal1", M1_X + 0.03, 52.6, 8.0, COLUMN_Y + 0.35)
join("Metal1", "Metal5", M1_X, 52.6, 7.9, 53.9)
d.box("Metal5", M1_X, 51.5, 7.9, 53.9)
join("Metal3", "Metal5", 22.0, 0, 32.0, 1.2)
d.box("Metal3", 22.0, 0, 32.0, 3.0)

# SWITCH
MSW_X = 10.0
MSW_Y = COLUMN_TOP + 0.82
XSW_BAR = (11.0, 12.5)
d.pcell("nmos", MSW_X, MSW_Y, rotation=1, w="160u", l="0.13u", ng=32)

# Sources are strapped over the west half of the fingers and drains over the east half, so that
# the straps of XSW and SRC never run side by side.
for k in range(33):
    centre = MSW_Y + 0.15 + 0.51 * k
    inner = (MSW_X - 5.0, MSW_X - 2.6) if k % 2 == 0 else (MSW_X - 2.35, MSW_X)
    d.box("Metal1", inner[0], centre - 0.11, inner[1], centre + 0.11)
    via_row("Metal1", "Metal2", inner[0] + 0.06, centre - 0.095, inner[1] - 0.06, centre + 0.095)
    via_row("Metal2", "Metal3", inner[0] + 0.06, centre - 0.095, inner[1] - 0.06, centre + 0.095)
    west, east = (0, inner[1]) if k % 2 == 0 else (inner[0], XSW_BAR[1])
    for layer in ("Metal2", "Metal3"):
        d.box(layer, west, centre - 0.14, east, centre + 0.14)
d.box("GatPoly", MSW_X - 5.6, MSW_Y + 0.34, MSW_X - 5.1, MSW_Y + 16.28)
contacts(MSW_X - 5.46, MSW_Y + 0.41, MSW_X - 5.30, MSW_Y + 16.21)
d.box("Metal1", MSW_X - 5.51, MSW_Y + 0.34, MSW_X - 5.25, 184.8)
join("Metal2", "Metal5", XSW_BAR[0], MSW_Y, XSW_BAR[1], MSW_Y + 16.62)
join("Metal2", "Metal3", 0, COLUMN_TOP, SRC_EDGE + 1.0, 185.0)
join("Metal3", "Metal5", 0, COLUMN_TOP, SRC_EDGE - 1.3, 185.0)
d.pcell("ptap1", MSW_X - 5.0, 183.25, w="5u", l="0.6u")

# CEXT BANK
CSW_X = 13.5
CSW_SIDE = 19.6
d.pcell("cmim", CSW_X, MSW_Y, w=f"{CSW_SIDE}u", l=f"{CSW_SIDE}u")
d.box("Metal5", XSW_BAR[0], MSW_Y, 13.0, MSW_Y + 16.62)

# RFIN
d.box("TopMetal1", RFIN_X[0], COLUMN_TOP - 1.5, RFIN_X[1] + 1.2, 192.0)
d.box("TopMetal1", RFIN_X[0], 172.0, 13.6, 176.0)
d.box("TopMetal1", CSW_X - 0.02, MSW_Y - 0.02, CSW_X + CSW_SIDE + 0.02, MSW_Y + CSW_SIDE + 0.02)
d.box("TopMetal1", 0, 191.5, RFIN_X[1] + 1.2, 193.8)
join("Metal3", "TopMetal1", 0, 192.0, 3.5, 193.8)
d.box("Metal3", 0, 192.0, 3.5, 198.0)
join("Metal1", "Metal3", 2.6, 196.8, 3.5, 197.7)

# GATE RESISTOR
d.pcell("rppd", 42.0, 197.0, rotation=1, w="0.5u", l="38u", b=0)
d.box("Metal1", 3.0, 197.0, 3.9, 197.5)
join("Metal1", "Metal4", 42.05, 196.6, 45.05, HEIGHT)

# VSS
d.box("Metal1", 8.6, COLUMN_TOP - 0.35, 11.2, COLUMN_TOP - 0.03)
d.box("Metal1", 10.6, COLUMN_TOP - 0.35, 11.2, 184.1)
d.box("Metal1", MSW_X - 5.0, 183.3, 47.0, 183.8)
join("Metal1", "Metal3", 27.0, 183.2, 30.0, 184.2)
d.box("Metal3", 27.0, 183.2, 30.0, HEIGHT)

# DECODER
# MPU and the ntap form the lowest row. The PMOS of the L5 inverter and of the NAND share the well on the row
# above, their NMOS lie on the next row, and each column shares one gate (L5, L5B, BAND, EN).
P_ROW = 172.5
N_ROW = 178.5
STACK_TOP = N_ROW + 3.0
L5_COLUMN, L5B_COLUMN, BAND_COLUMN, EN_COLUMN = 36.5, 39.0, 41.5, 44.0
d.box("NWell", 34.9, 167.5, 45.7, 175.5)
d.pcell("pmos", 35.6, 169.0, w="0.5u", l="2u", ng=1)
d.pcell("ntap1", 39.1, 169.0, w="1u", l="1u")
for column in (L5_COLUMN, L5B_COLUMN, BAND_COLUMN, EN_COLUMN):
    d.pcell("pmos", column, P_ROW, w="2u", l="0.13u", ng=1)
    d.box("GatPoly", column + 0.34, P_ROW + 2.18, column + 0.47, N_ROW - 0.18)
d.pcell("nmos", L5_COLUMN, N_ROW, w="1u", l="0.13u", ng=1)
for column in (L5B_COLUMN, BAND_COLUMN, EN_COLUMN):
    d.pcell("nmos", column, N_ROW, w="3u", l="0.13u", ng=1)
d.pcell("ptap1", 45.5, 179.0, w="1u", l="1u")

# XSW from the CSW bottom plate to MPU
join("Metal1", "Metal5", 33.7, 168.5, 35.0, 170.5)
d.box("Metal5", 33.0, 168.5, 35.0, 170.5)
d.box("Metal1", 34.9, 169.0, 35.83, 169.5)

# VDD to the PMOS sources
d.box("Metal1", 38.05, 169.03, 51.5, 169.5)
d.box("Metal1", 39.2, 169.5, 40.0, 171.9)
d.box("Metal1", L5_COLUMN + 0.07, 171.5, EN_COLUMN + 0.8, 171.9)
for x in (L5_COLUMN + 0.07, L5B_COLUMN + 0.07, BAND_COLUMN + 0.58, EN_COLUMN + 0.58):
    d.box("Metal1", x, 171.5, x + 0.16, P_ROW)
join("Metal1", "Metal3", 49.5, 168.8, 52.5, 171.0)
d.box("Metal3", 49.5, 168.8, 52.5, HEIGHT)

# VSS to the NMOS sources
for x in (L5_COLUMN + 0.07, EN_COLUMN + 0.58):
    d.box("Metal1", x, N_ROW + 0.5, x + 0.16, 183.3)
d.box("Metal1", 45.58, 179.0, 46.42, 183.3)

# L5
gate_tap(36.1, 176.3, L5_COLUMN + 0.4)
d.box("Metal2", 35.85, 176.05, 36.35, 192.0)
d.box("Metal2", 35.85, 191.5, 39.5, 192.0)
d.box("Metal2", 36.5, 191.5, 39.5, HEIGHT)

# L5B
d.box("Metal1", L5_COLUMN + 0.58, P_ROW + 2.0, L5_COLUMN + 0.74, N_ROW)
gate_tap(38.6, 177.1, L5B_COLUMN + 0.4, up=False)
d.box("Metal1", L5_COLUMN + 0.58, 176.95, 38.75, 177.25)

# BAND
gate_tap(42.85, 177.1, BAND_COLUMN + 0.4)
d.box("Metal2", 42.6, 176.85, 43.1, 192.0)
d.box("Metal2", 42.6, 191.5, 48.5, 192.0)
d.box("Metal2", 45.5, 191.5, 48.5, HEIGHT)

# EN from its pad on the east edge
gate_tap(45.35, 177.1, EN_COLUMN + 0.4)
d.box("Metal2", 45.1, 162.5, 45.6, 177.35)
d.box("Metal2", 45.1, 162.5, 51.0, 164.5)
join("Metal2", "Metal3", 51.0, 162.0, WIDTH, 165.0)

# NANDMID and NANDLOW
for x in (L5B_COLUMN + 0.58, BAND_COLUMN + 0.07, BAND_COLUMN + 0.58, EN_COLUMN + 0.07):
    d.box("Metal1", x, STACK_TOP - 0.1, x + 0.16, STACK_TOP + 0.7)
d.box("Metal1", L5B_COLUMN + 0.58, STACK_TOP + 0.4, BAND_COLUMN + 0.23, STACK_TOP + 0.7)
d.box("Metal1", BAND_COLUMN + 0.58, STACK_TOP + 0.4, EN_COLUMN + 0.23, STACK_TOP + 0.7)

# SEL1 to MPU, the NAND and the MSW gate strap
d.box("Metal1", L5B_COLUMN + 0.07, 174.9, L5B_COLUMN + 0.23, N_ROW)
for x in (L5B_COLUMN + 0.58, BAND_COLUMN + 0.07, EN_COLUMN + 0.07):
    d.box("Metal1", x, P_ROW + 2.0, x + 0.16, 175.2)
d.box("Metal1", L5B_COLUMN + 0.07, 174.9, EN_COLUMN + 0.23, 175.2)
via_row("Metal1", "Metal2", 40.5, 174.95, 40.7, 175.15)
d.box("Metal2", 34.0, 174.85, 40.9, 175.25)
d.box("GatPoly", 36.1, 169.68, 36.7, 170.5)
contacts(36.32, 170.22, 36.48, 170.38)
d.box("Metal1", 36.2, 170.1, 36.6, 170.5)
via_row("Metal1", "Metal2", 36.25, 170.15, 36.55, 170.45)
d.box("Metal2", 36.15, 170.1, 36.65, 175.25)
d.box("Metal2", 33.95, 174.85, 34.55, 184.9)
d.box("Metal1", 33.9, 184.4, 34.6, 184.9)
d.box("Metal1", MSW_X - 5.51, 184.5, 34.6, 184.8)
via_row("Metal1", "Metal2", 34.0, 184.45, 34.5, 184.85)

# VCAS to the north edge
d.box("Metal4", VCAS_X[0], COLUMN_TOP - 1.0, VCAS_X[1], HEIGHT)
d.box("Metal4", 8.0, 196.5, 11.0, HEIGHT)

# PORTS
d.label("RFIN", "Metal3", 0.5, 195.0)
d.label("SRC", "Metal3", 0.5, 110.0)
d.label("OUT", "TopMetal1", WIDTH - 0.5, 107.0)
d.label("VG", "Metal4", 43.5, HEIGHT - 0.5)
d.label("VCAS", "Metal4", 9.5, HEIGHT - 0.5)
d.label("BAND", "Metal2", 47.0, HEIGHT - 0.5)
d.label("L5", "Metal2", 38.0, HEIGHT - 0.5)
d.label("EN", "Metal3", 52.5, 163.5)
d.label("VDD", "Metal3", 51.0, HEIGHT - 0.5)
d.label("VSS", "Metal3", 28.5, HEIGHT - 0.5)
d.label("VSS", "Metal3", 27.0, 0.5)

d.write(output)

# WIRE RESISTANCE
# Squares times sheet resistance: Metal1 0.110, Metal2 to Metal5 0.088, TopMetal1 0.018, TopMetal2 0.011 ohm/sq,
# and 9 ohm a cut for Via1 to Via4, 2.2 ohm for TopVia1 (typical values of the kit's Magic extraction deck).
# Parallel layers and parallel strips divide; a strap that collects current along its length counts half of that
# length, a plate a third of a square.
#
# route / part                              layers                     width um   length um   squares     ohm
# SRC: M1 sources to the SRC pin
#   rfnmos source strips, 80               Metal1 | Metal2            0.28|0.20  1.2         4.3|6.0     0.0031
#   strip ends to the bus, 80              Metal2                     0.20       1.09        5.5         0.0060
#   bus across to the pin                  Metal2 | Metal3-Metal5     4.1|3.3    111 run     0.04|0.03   0.0007
#   total, pin joined along its edge                                                                     0.010
#   total, pin tapped 20 um at mid-height  bus along, 2 x 55 um                                          0.068
# Switch return: CSW bottom plate to MSW to SRC
#   CSW bottom plate                       Metal5                     20.2       20.2        1/3         0.029
#   XSW bar, across                        Metal2-Metal5              1.5        16.6 run    0.09        0.002
#   MSW drain straps, 16                   Metal2 | Metal3            0.28       2.2         7.9         0.022
#   MSW drain fingers past the straps, 16  Metal1, half the current   0.22       1.3         6.0         0.021
#   MSW source fingers past the straps, 17 Metal1, half the current   0.22       1.3         5.9         0.019
#   MSW source straps, 17                  Metal2 | Metal3            0.28       1.9         6.8         0.018
#   SRC bus across to the pin              Metal2-Metal3 | Metal4-5   4.3|2.0    16.6 run    0.26|0.12   0.004
#   total                                                                                                0.114
# RFIN gate feed
#   gate taps, 20 in parallel              Via1|2|3|4, TopVia1        4|4|12|12|2 cuts, 7.1 ohm a unit   0.36
#   gate bus over the row, fed at its top  TopMetal1                  1.8        106         59/3        0.35
#   column top to the pin stack            TopMetal1                  3.0|7.3    21|6        7.1|0.8     0.14
#   total                                                                                                0.85
# OUT
#   M2 drain strips, 80                    Metal2                     0.22       2.0         9.1         0.010
#   bar across to the TopVia1 column       Metal5                     2.5        101 run     0.025       0.002
#   bus, collected on both sides of exit   TopMetal1                  10.0       2 x 51      5.1/3       0.015
#   exit to the east edge                  TopMetal1                  14         28          2.0         0.036
#   total                                                                                                0.063
# VCAS, CCAS to the top unit               Metal4 | Metal3            3.0|0.5    111         37|222      2.8
