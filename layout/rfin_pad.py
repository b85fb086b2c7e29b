import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from pad import CENTRE, COLUMN, DRAIN_LENGTH, EAST_BAR, GATE_LENGTH, GATE_WIDTH, PAD_DIAMETER, SHIELD, STRIPE, Pad

# FLOORPLAN
# Between the two drain ends lie the NMOS ring's north bar and the well's south bar, 5.5 um in all, centred on
# the strap.
STRAP_WIDTH = 12.0
NMOS_DRAIN = (CENTRE - 2.75 - DRAIN_LENGTH, CENTRE - 2.75)
NMOS_Y = NMOS_DRAIN[0] - 0.47  # south end of the NMOS source
NMOS_RING = (NMOS_Y - 2.0, NMOS_DRAIN[1] + 1.0)  # south edges of the ring's south and north bars

drawing = Pad("rfin_pad", STRAP_WIDTH, well_bottom=NMOS_RING[1] + 2.0, vss_bottom=NMOS_RING[0] + 1.0)

# PAD AND STRAP
drawing.pcell("bondpad", CENTRE, CENTRE, diameter=f"{PAD_DIAMETER:g}u", bottomMetal="TM1")
drawing.pad_strap()

# SHIELD
drawing.box("Metal1", 0.0, 0.0, SHIELD, SHIELD)

# NMOS TO VSS
# Gate, source and ring are VSS, so their Metal1 runs into one piece with the shield.
drawing.pcell("nmos", STRIPE[1], NMOS_Y, rotation=1, w=f"{GATE_WIDTH}u", l=f"{GATE_LENGTH}u", ng=1)
drawing.box("Activ", STRIPE[0], NMOS_DRAIN[0], STRIPE[1], NMOS_DRAIN[1])
drawing.drain(NMOS_DRAIN[0] + 0.6, NMOS_DRAIN[1] - 0.25)
drawing.gate(NMOS_Y + 0.405)
drawing.box("Metal1", STRIPE[0], NMOS_RING[0] + 0.5, STRIPE[1], NMOS_Y + 0.23)
drawing.ring("ptap1", COLUMN, NMOS_RING[0], EAST_BAR[1], NMOS_RING[1] + 1.0)
drawing.box("Metal1", SHIELD - 0.5, NMOS_RING[0], COLUMN + 0.9, NMOS_RING[1] + 1.0)

# PMOS TO VDD
drawing.pmos()

# PAD STACK
# PAD runs on Metal2 from one drain end to the other, over the tie bars between them, and up to TopMetal1 under
# the strap.
drawing.pad_stack(NMOS_DRAIN[1])

# RAILS AND PINS
drawing.rails()

drawing.write(output)
