klaro-lna datasheet
===================

klaro-lna is a dual-band GNSS low-noise amplifier for IHP SG13G2. It amplifies GPS L2 (1.2276 GHz) or GPS L1
(1.57542 GHz), chosen by the static pin BAND, from one 1.2 V supply through one fixed off-chip input match, and
drives the transconductor of the next mixer. The IP is drawn as one cell with its own RFIN and SRC bond pads and
their ESD junctions, whose capacitance is part of the input match.

The core is an inductively degenerated cascode. With the device width, Ls, Lg and Cm shared by both bands, the
real-part match gm·Ls/Ctot = 50 Ω and the input resonance cannot both hold at one bias, because resonance makes Ctot
at L1 about 0.61 of Ctot at L2. Each band therefore has its own extra gate-source capacitance (Cext) and its own
bias current: a fixed Cext and 2.5 mA in M1 serve L1, and a switched Cext and 4.6 mA serve L2. The load tank's MIM
bank switches with the same pin.

Block diagram
-------------

::

    board                              klaro_lna                                  next stage
                              +------------------------------------------------+
    EMF -50R-Cm-Lg--bond--RFIN|--> rfin_pad: pad over a VSS shield, ESD        |
                              |    junctions to VSS and VDD                    |
                              |      --> lna_input: M1/M2 cascode, Cext bank,  |--- OUT ---+--- mixer Gm
                              |          switch, Rg from VG                    |           |
     GND --Ls--bond--------SRC|<-- src_pad: pad over a VSS shield, ESD         |   lna_tank: MIM bank
                              |    junction to VDD                             |   and switch
                              |    bias_mirror: two-branch cascode source,     |           |
                              |    low-voltage cascode mirror, replica         |       Lt to VDD
                              |      ^ IREF                                    |
                              |    bias_ref: beta multiplier with start-up     |
                              +------------------------------------------------+

Every block is drawn. lna_input, lna_tank and bias_mirror are placed together as lna_core, and lna_core, bias_ref and
the two pads as klaro_lna, which every bench of the sign-off simulates from its extraction.

Pins
----

RFIN and SRC are bond pads of the IP. The other pins are labelled on metal at the IP's edge for the chip's routing.

.. list-table::
   :header-rows: 1

   * - Pin
     - Kind
     - Direction
     - Function
   * - RFIN
     - bond pad, west edge
     - in
     - M1 gate, after the off-chip Lg, whose last 0.9 nH is the bond wire
   * - SRC
     - bond pad, south edge
     - inout
     - M1 source, to the bond wire Ls
   * - OUT
     - TopMetal1, east edge
     - out
     - cascode drain and tank node, to the tank inductor and the mixer
   * - BAND
     - Metal2
     - in
     - 0 selects L2, 1 selects L1, static CMOS levels
   * - VDD
     - Metal4
     - supply
     - 1.2 V
   * - VSS
     - Metal3
     - supply
     - ground, one net with the substrate

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - supply
     - 1.08 to 1.32 V, 1.2 V typical
   * - temperature
     - -40 to 85 C
   * - process corners simulated
     - tt at 1.2 V and 27 C, ss at 1.08 V and -40 C (ss_cold) and 85 C (ss_hot), ff at 1.32 V and -40 C (ff_cold),
       with the kit's resistor and MIM corners at their worst (ss) and best (ff) case
   * - source
     - 50 Ω
   * - board parts
     - Cm 47 pF, Lg 12.75 nH (with the 0.9 nH RFIN bond wire) and Ls 0.95 nH at Q 30, tank inductor Lt 4.0 nH at
       Q 8 from VDD to OUT
   * - bonding
     - the RFIN and SRC bond wires leave at right angles, uncoupled (see Bonding rule)
   * - load
     - the mixer's transconductor: 26 µm square MIM coupling, rppd gate bias, 20 µm NMOS

Pads and ESD
------------

Each pad is the kit's 60 µm bond pad on TopMetal2 and TopMetal1 alone, over a VSS shield plate on Metal1, so that
its capacitance goes to VSS through oxide rather than through the substrate. rfin_pad carries two ESD junctions,
the drains of a gate-grounded NMOS (PAD to VSS, in a substrate-tie ring) and of a gate-to-VDD PMOS (PAD to VDD, in
a tied NWell). src_pad carries the PMOS junction alone. Each junction is a drain stripe of 0.8 × 28.5 µm, with the
58.6 µm perimeter of the kit's 2 kV diodes on 23 µm² of area, because the full 35 µm² put RFIN over its 100 fF
budget. The shunt at RFIN is 84.5 fF at tt with a Q above 4·10⁵, and at SRC 60.4 fF (drawn blocks table below).

No model here covers snapback or forward conduction at discharge currents, so no HBM or CDM level is simulated or
claimed. A discharge from a pad to VDD relies on the chip's supply clamp. RFIN rests at VG (0.53 to 0.58 V at
tt), and the plan's estimate of its swing at the input 1 dB compression point, about ±0.13 V, keeps both junctions
in reverse bias. That swing was not simulated here.

Bonding rule
------------

The RFIN bond wire leaves the IP's west edge and the Ls bond wire its south edge, and the two must run at right
angles with no stretch side by side. Two parallel 1 mm wires 100 µm apart couple with k near 0.45, and the mutual
inductance M takes from Ls in the input's real part gm·(Ls - M)/Ctot. In doc/coupling.rst (``make coupling``,
whole extracted IP) S11 still meets its limits at k = 0.1 and misses them at k = 0.2 (-9.3 dB at tt, -7.8 dB at
ff_cold).

Results
-------

Every figure below comes from the run of ``.ci/run`` on a clean clone named in the generated table's first line,
in which every configuration ended SIGNOFF PASS. Every bench of the whole amplifier simulates one Magic extraction
of the whole IP (capacitance only, the kit's RF model restored on M1), pads and bias_ref included, at every corner
and over the mismatch samples. The only estimated load left is the chip's route from OUT to the mixer and Lt (60 fF),
which lies outside the IP and sits in the bench fixture. Each row's limit is the specification's.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
   * - gain from the source EMF to the mixer input at each band centre
     - at least 18 dB, every corner
   * - NF, worst across ±10.23 MHz of each centre
     - at most 3.5 dB, every corner (stretch 2.5 dB at tt)
   * - S11, worst across ±10.23 MHz of each centre
     - at most -10 dB at tt, -8 dB at every corner
   * - K and B1 from 0.1 to 10 GHz, mixer load in place
     - K above 1, B1 above 0
   * - bias current 20 µs after a 10 µs supply ramp
     - within 5% of its final value
   * - VG overshoot after a 2 µA step into VG
     - at most 10%
   * - supply power, worse band at tt
     - at most 7.2 mW
   * - model peak gain against the transistors
     - within 1 dB in each band, every corner
   * - IIP3 at tt (stretch)
     - at least -15 dBm

.. include:: results.rst

Main curves
-----------

The curves come from ``make records`` and ``make plots`` (doc/plots.py), on the model fitted at tt and ss_hot with
the transistors' points beside it. doc/records.rst holds their tables, the run's date and its misses.

.. image:: plot_gain.png

.. image:: plot_s11.png

.. image:: plot_nf.png

.. image:: plot_linearity.png

Linearity
---------

The figures below come from the records run of 2026-12-24 08:45 UTC (``make records``, tables in doc/records.rst),
on the whole extracted IP and the model fitted from it, with two tones 10.23 MHz either side of each band centre and
one tone at the centre.

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - L2
     - L1
     - Source
   * - IIP3 from the three lowest levels (-45 to -25 dBm per tone)
     - -4.9 dBm
     - -5.2 dBm
     - transistors, swept two-tone
   * - IM3 slope over those levels
     - 3.03
     - 2.90
     - transistors, swept two-tone
   * - IIP3 at -35 dBm per tone alone
     - -3.2 dBm
     - -6.1 dBm
     - transistors, iip3 bench of the sign-off run
   * - input 1 dB compression
     - -18.1 dBm
     - -17.5 dBm
     - transistors, one tone
   * - input 1 dB compression
     - -18.2 dBm
     - -17.9 dBm
     - model
   * - IIP3 from the three lowest levels
     - -9.4 dBm
     - -9.5 dBm
     - model

The IIP3 read at one level alone is not settled on the transistors: from -45 to -15 dBm per tone it moves between
-3.2 and -8.5 dBm (L2) and between -4.3 and -8.3 dBm (L1), so the datasheet gives the figure from the 3:1 line.
The model matches the transistors' 1 dB point within 0.4 dB, but its IIP3 is 4.5 dB (L2) and 4.3 dB (L1) lower. A
single tanh puts IIP3 about 9.6 dB above its 1 dB point, while the transistors' lie 13.2 dB (L2) and 12.3 dB (L1)
apart. The records list this as a miss. At ss_hot the model gives a 1 dB point of -18.3 dBm (L2) and -18.7 dBm (L1).

Behavioural model
-----------------

model/klaro_lna.va (compiled by OpenVAF) describes each band at the IP's own pins. Its parameters come from four
block runs of the whole extracted IP at the same corner, never from the whole-amplifier gain:

.. list-table::
   :header-rows: 1

   * - Part
     - Equation
     - Parameters, from
   * - series input
     - I(rfin, gate) = V/rin + white noise vn²/rin², I(gate, src) = d(cin·V)/dt
     - rin and cin from the impedance at RFIN with SRC on Ls, less the bond wire; vn from the noise referred to the
       EMF with the board's losses silenced
   * - transconductor
     - I(out) = isat·tanh(gm·V(gate, src)/isat)
     - gm from the short-circuit current into an AC-grounded OUT. isat/gm is set so that the tanh's large-signal
       transconductance falls 1 dB at the same drive as that of a sweep of RFIN with OUT on the tank's
       resistance at resonance
   * - output
     - I(out, vdd) = V/rout + d(cout·V)/dt
     - rout and cout from the admittance at OUT
   * - supply
     - I(vdd, vss) = idd
     - idd from the same sweep at the bias point

With the board's Lg and Ls the input is series-resonant, and with the board's Lt, rout and cout make the parallel RLC
tank. A single tanh ties its IIP3 to its 1 dB point (about 9.6 dB above it), so the model is fitted for
compression, and its IIP3 is pessimistic against the transistors (see Linearity).

Layout
------

klaro_lna measures 261 × 479 µm (125,050 µm², the pads included). rfin_pad sits on the west edge level with the
core's RFIN pin, and src_pad on the south edge under lna_input's SRC bus, so that the two bond wires leave at right
angles. A TopMetal1 and TopMetal2 strap 21 µm wide carries SRC from its pad to the bus and joins the bus along its
length, 0.07 Ω in all by the estimate in layout/klaro_lna.py. bias_ref lies north of the core with its IREF pin over
the mirror's. OUT leaves east on TopMetal1, away from both pads, and the supplies of the pads and bias_ref come down
two trunks between rfin_pad and the SRC strap. lna_core itself measures 135.6 × 286.3 µm, bias_ref 146.8 × 93.7 µm
and each pad cell 89.4 × 75 µm.

.. image:: layout_klaro_lna.png

.. image:: layout_lna_core.png

Supply power
------------

The supply power of each band at each corner is in the results table (from the end of the start-up transient, the
mixer on its own supply). The worse band is L2, with M1 at 4.6 mA.

What is not simulated
---------------------

- Wire resistance. Magic extracts capacitance only. The layout scripts estimate the series resistance from squares:
  0.066 Ω from the SRC pad to M1's sources, 0.114 Ω and 0.133 Ω on the Cext and tank switch returns, under 0.1 Ω on
  OUT.
- Inductance of the on-chip wiring. The bond wires, Lg and Lt are lumped board models at the band centre's Q.
- Discharge currents. The ESD junctions are simulated as the reverse-biased drains that the transistor models carry,
  with no snapback or forward conduction, so no HBM or CDM level is claimed (see Pads and ESD).
- The spread of bias_ref's current over the corners. Its current rests on the threshold difference between its 4 µm
  and 16 µm long NMOS devices, which the process corners move together (IREF 21.19 to 21.98 µA over the four
  corners). The kit's global statistical models do spread it: over 50 seeded draws at 27 C its mean is 21.92 µA with
  σ of 4.85%, so ±3σ spans 18.7 to 25.1 µA. With the whole amplifier held at those extremes no row fails, and supply
  power gives first (6.63 mW at tt +3σ against 7.2 mW). doc/spread.rst (``make spread``) names the run and holds
  the tables, with the textbook reference at equal L beside it.
- Gate resistance of M1 on the extraction. signoff gives each of M1's 120 extracted fingers the RF model's gate
  term, so the extracted gate-resistance share of the output noise at tt is 2.3% (L2) and 2.0% (L1) in the sign-off
  run, against 9.1% and 10.2% on the schematic (``signoff sim signoff/klaro_lna.toml noise --corner tt
  --schematic``, 2026-12-24 09:00 UTC). The extracted NF is therefore optimistic by about 0.31 dB (L2) and 0.38 dB
  (L1). We hold this as an NF margin: the worst extracted NF, 1.33 dB at ss_hot in L1, would read about 1.7 dB,
  within the 3.5 dB limit.
- Noise in transients. ngspice's devices are silent in a transient, so every NF comes from .noise.
