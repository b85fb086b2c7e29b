from draw import Drawing

# PAD AND SHIELD
# The shield is on Metal1, which put 4 fF less on PAD than Metal2 in the extraction.
PAD_DIAMETER = 60.0
SHIELD_MARGIN = 7.5  # Pad.fR: metal that leaves the pad runs on for 7 um
SHIELD = PAD_DIAMETER + 2 * SHIELD_MARGIN
CENTRE = SHIELD / 2

# ESD STRIPES
# Each junction is a drain stripe 0.8 x 28.5 um, 58.6 um around as the kit's 2 kV diodes, but 23 um2 of their
# 35 um2: the full area put rfin_pad's PAD at 109 fF at ss_hot, and the perimeter faces the tie ring that a
# forward discharge comes from. The gate sits across one end of the stripe, so that its overlap adds little to PAD.
GATE_WIDTH = 0.8
DRAIN_LENGTH = 28.5
GATE_LENGTH = 0.13
DRAIN_METAL = 0.5  # inside the stripe, so that its fringe ends on the drain itself

# GRID AND RULES
CONTACT, CONTACT_PITCH = 0.16, 0.36
VIA, VIA_PITCH = 0.19, 0.48
TOP_VIA, TOP_VIA_PITCH = 0.9, 1.96

# FLOORPLAN
# The column keeps the recommended 11.2 um from the pad to any active (Pad.d1R).
COLUMN = CENTRE + PAD_DIAMETER / 2 + 11.5  # west edge of the ESD column
STRIPE = (COLUMN + 2.6, COLUMN + 2.6 + GATE_WIDTH)
MIDDLE = sum(STRIPE) / 2
EAST_BAR = (STRIPE[1] + 1.0, STRIPE[1] + 2.0)
EAST = EAST_BAR[0] + 6.0
PMOS_DRAIN = (CENTRE + 2.75, CENTRE + 2.75 + DRAIN_LENGTH)
PMOS_Y = PMOS_DRAIN[1] + 0.47  # north end of the PMOS source


class Pad(Drawing):
    """A bond pad cell: the PAD strap, the PMOS from PAD to VDD in the ESD column, and the VSS and VDD rails."""

    def __init__(self, name, strap_width, well_bottom, vss_bottom):
        super().__init__(name)
        self.strap = (CENTRE - strap_width / 2, CENTRE + strap_width / 2)
        self.well_bottom = well_bottom
        self.ntap_ring = (well_bottom + 0.5, PMOS_Y + 1.0)
        self.vss_rail = (vss_bottom, self.strap[0] - 5.0)
        self.vdd_rail = (self.strap[1] + 5.0, self.ntap_ring[1])

    def column(self, cut, size, pitch, x, y1, y2):
        """One column of cuts centred on x from y1 up to y2."""
        y = y1
        while y + size <= y2 + 1e-9:
            self.box(cut, x - size / 2, y, x + size / 2, y + size)
            y += pitch

    def gate(self, y):
        """Poly from the stripe west to a contact, and Metal1 from the contact onto the ring's west bar."""
        self.box("GatPoly", COLUMN + 1.5, y - 0.065, STRIPE[0], y + 0.065)
        self.poly_contact(COLUMN + 1.65, y)
        self.box("Metal1", COLUMN + 0.5, y - 0.1, COLUMN + 1.78, y + 0.1)

    def ring(self, kind, x1, y1, x2, y2):
        """A tie ring of four 1 um bars with Metal1 over all of it."""
        span = f"{x2 - x1:.2f}u"
        side = f"{y2 - y1 - 2.0:.2f}u"
        self.pcell(kind, x1, y1, w=span, l="1u")
        self.pcell(kind, x1, y2 - 1.0, w=span, l="1u")
        self.pcell(kind, x1, y1 + 1.0, w="1u", l=side)
        self.pcell(kind, x2 - 1.0, y1 + 1.0, w="1u", l=side)
        for bar in ((x1, y1, x2, y1 + 1.0), (x1, y2 - 1.0, x2, y2), (x1, y1, x1 + 1.0, y2), (x2 - 1.0, y1, x2, y2)):
            self.box("Metal1", *bar)

    def drain(self, y1, y2):
        """One column of contacts along a drain stripe, under a Metal1 strip narrower than the stripe."""
        self.column("Cont", CONTACT, CONTACT_PITCH, MIDDLE, y1, y2)
        self.box("Metal1", MIDDLE - DRAIN_METAL / 2, y1 - 0.1, MIDDLE + DRAIN_METAL / 2, y2 + 0.1)

    def pad_strap(self):
        """TopMetal1 and TopMetal2 from the pad's east edge to the cell's, joined by TopVia2 0.5 inside the edges."""
        low, high = self.strap
        self.box(["TopMetal1", "TopMetal2"], CENTRE + PAD_DIAMETER / 2 - 2.0, low, EAST, high)
        x = CENTRE + PAD_DIAMETER / 2 + 0.5
        while x + TOP_VIA <= EAST - 0.5 + 1e-9:
            y = low + 0.5
            while y + TOP_VIA <= high - 0.5 + 1e-9:
                self.box("TopVia2", x, y, x + TOP_VIA, y + TOP_VIA)
                y += TOP_VIA_PITCH
            x += TOP_VIA_PITCH

    def pmos(self):
        """The PMOS from PAD to VDD with its gate, source and tie ring on VDD, in its well."""
        self.pcell("pmos", STRIPE[0], PMOS_Y, rotation=3, w=f"{GATE_WIDTH}u", l=f"{GATE_LENGTH}u", ng=1)
        self.box("Activ", STRIPE[0], PMOS_DRAIN[0], STRIPE[1], PMOS_DRAIN[1])
        self.box("pSD", STRIPE[0] - 0.18, PMOS_DRAIN[0] - 0.3, STRIPE[1] + 0.18, PMOS_Y)
        self.drain(PMOS_DRAIN[0] + 0.25, PMOS_DRAIN[1] - 0.6)
        self.gate(PMOS_Y - 0.405)
        self.box("Metal1", STRIPE[0], PMOS_Y - 0.23, STRIPE[1], self.ntap_ring[1] + 0.5)
        self.ring("ntap1", COLUMN, self.ntap_ring[0], EAST_BAR[1], self.ntap_ring[1] + 1.0)
        self.box("NWell", COLUMN - 0.5, self.well_bottom, EAST_BAR[1] + 0.5, self.ntap_ring[1] + 1.5)

    def pad_stack(self, nmos_drain_end=None):
        """PAD on Metal2 from the PMOS drain down to 1.5 below the strap's centre line, or as far into the NMOS
        drain if there is one, with Via1 on each drain end, and up to TopMetal1 under the strap."""
        south = CENTRE if nmos_drain_end is None else nmos_drain_end
        self.box("Metal2", MIDDLE - DRAIN_METAL / 2, south - 1.5, MIDDLE + DRAIN_METAL / 2, PMOS_DRAIN[0] + 1.5)
        if nmos_drain_end is not None:
            self.column("Via1", VIA, VIA_PITCH, MIDDLE, nmos_drain_end - 1.4, nmos_drain_end - 0.3)
        self.column("Via1", VIA, VIA_PITCH, MIDDLE, PMOS_DRAIN[0] + 0.3, PMOS_DRAIN[0] + 1.4)
        self.via("Metal2", "TopMetal1", MIDDLE, CENTRE, 2, 6)

    def rails(self):
        """The VSS and VDD rails on the east bar, out to the cell's east edge on Metal3, with the pins."""
        for (low, high) in (self.vss_rail, self.vdd_rail):
            self.box(["Metal1", "Metal2", "Metal3"], EAST_BAR[0], low, EAST_BAR[1], high)
            self.cuts("Metal1", "Metal3", EAST_BAR[0] + 0.1, low, EAST_BAR[1] - 0.1, high)
            self.box("Metal3", EAST_BAR[0], low, EAST, high)

        self.label("PAD", "TopMetal2", EAST - 2.0, CENTRE)
        self.label("VSS", "Metal3", EAST - 2.0, sum(self.vss_rail) / 2)
        self.label("VDD", "Metal3", EAST - 2.0, sum(self.vdd_rail) / 2)
