import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from pad import CENTRE, EAST_BAR, PAD_DIAMETER, SHIELD, Pad

# FLOORPLAN
# The ESD column is rfin_pad's with a substrate tie under the VSS rail in place of the NMOS.
STRAP_WIDTH = 21.0  # carries SRC's current; 1.9 um clear of the octagon's corners for TM1.b

drawing = Pad("src_pad", STRAP_WIDTH, well_bottom=CENTRE + 0.25, vss_bottom=CENTRE - 30.0)

# PAD AND STRAP
drawing.pcell("bondpad", CENTRE, CENTRE, diameter=f"{PAD_DIAMETER:g}u", bottomMetal="TM1")
drawing.pad_strap()

# SHIELD
drawing.box("Metal1", 0.0, 0.0, SHIELD, SHIELD)

# SUBSTRATE TIE
low, high = drawing.vss_rail
drawing.pcell("ptap1", EAST_BAR[0], low, w="1u", l=f"{high - low:.2f}u")
drawing.box("Metal1", SHIELD - 0.5, low, EAST_BAR[1], high)

# PMOS TO VDD
drawing.pmos()

# PAD STACK
# PAD runs on Metal2 from the drain's south end, over the well's south bar, and up to TopMetal1 under the strap.
drawing.pad_stack()

# RAILS AND PINS
drawing.rails()

drawing.write(output)

# WIRE RESISTANCE
# SRC's current runs from the bond wire on the pad into the strap and leaves at its east edge. Sheets in
# ohm/sq: TopMetal1 0.018, TopMetal2 0.011, both 0.0068 with the strap's TopVia2 array between them.
#
# route                           layers            width   length  squares  ohms
# pad, bond to its east edge      TopMetal2         60      30      0.5      0.006
# strap                           TopMetal1-2       21      21.9    1.04     0.007
# total                                                                      0.013
