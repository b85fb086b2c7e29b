klaro-lna datasheet
===================

klaro-lna is a dual-band GNSS low-noise amplifier for IHP SG13G2. It amplifies GPS L2 (1.2276 GHz) or GPS L1
(1.57542 GHz), chosen by the static pin BAND, from one 1.2 V supply through one fixed off-chip input match, and
drives the transconductor of the next mixer.

The core is an inductively degenerated cascode. With the device width, Ls, Lg and Cm shared by both bands, the
real-part match gm·Ls/Ctot = 50 Ω and the input resonance cannot both hold at one bias, because resonance makes Ctot
at L1 about 0.61 of Ctot at L2. Each band therefore has its own extra gate-source capacitance (Cext) and its own
bias current: a fixed Cext and 2.5 mA in M1 serve L1, and a switched Cext and 4.6 mA serve L2. The load tank's MIM
bank switches with the same pin.

Block diagram
-------------

::

    board                                  klaro_lna                                       next stage
                                  +----------------------------------------------+
    EMF -50R-Cm-Lg-- RFIN --------|--> lna_input: M1/M2 cascode, Cext bank and   |--- OUT ---+--- mixer Gm
                      SRC --------|    switch, Rg from VG                        |           |
                       |          |      ^ VG           ^ VCAS                   |   lna_tank: MIM bank
                      Ls          |    bias_mirror: two-branch cascode source,   |   and switch
                       |          |    low-voltage cascode mirror, replica       |           |
                      GND         |      ^ IREF                                  |       Lt to VDD
                                  |    bias_ref: beta multiplier with start-up   |
                                  +----------------------------------------------+

lna_input, lna_tank and bias_mirror are drawn and placed together as lna_core. bias_ref is a schematic.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - RFIN
     - in
     - M1 gate, after the off-chip Lg
   * - SRC
     - inout
     - M1 source, to the bond wire Ls
   * - OUT
     - out
     - cascode drain and tank node, to the tank inductor and the mixer
   * - BAND
     - in
     - 0 selects L2, 1 selects L1, static CMOS levels
   * - VDD
     - supply
     - 1.2 V
   * - VSS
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
     - Cm 47 pF, Lg 14 nH and Ls 0.9 nH at Q 30, tank inductor Lt 3.8 nH at Q 8 from VDD to OUT
   * - load
     - the mixer's transconductor: 26 µm square MIM coupling, rppd gate bias, 20 µm NMOS

Results
-------

Every figure below comes from the run of ``.ci/run`` on a clean clone of commit e6ec561 (2026-12-24), in which every
configuration ended SIGNOFF PASS. In that run lna_core is simulated from its Magic extraction (capacitance only, the kit's RF model restored on M1) and bias_ref
from its schematic. signoff's own table calls these rows "met on the schematic", because bias_ref is a schematic.
The wires from the core to its pads and from bias_ref to IREF carry estimated loads (40 fF on RFIN and SRC, 60 fF on
OUT, 15 fF on IREF). Each row's limit is the specification's.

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

The figures below come from the records run of 2026-12-24 05:10 UTC (``make records``, tables in doc/records.rst),
with two tones 10.23 MHz either side of each band centre and one tone at the centre.

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - L2
     - L1
     - Source
   * - IIP3 from the three lowest levels (-45 to -25 dBm per tone)
     - -4.8 dBm
     - -5.8 dBm
     - transistors, swept two-tone
   * - IM3 slope over those levels
     - 3.04
     - 2.81
     - transistors, swept two-tone
   * - IIP3 at -35 dBm per tone alone
     - -3.1 dBm
     - -6.6 dBm
     - transistors, iip3 bench of the sign-off run
   * - input 1 dB compression
     - -18.0 dBm
     - -17.5 dBm
     - transistors, one tone
   * - input 1 dB compression
     - -18.1 dBm
     - -17.9 dBm
     - model
   * - IIP3 from the three lowest levels
     - -9.4 dBm
     - -9.4 dBm
     - model

The IIP3 read at one level alone is not settled on the transistors: from -45 to -15 dBm per tone it moves between
-3.1 and -8.5 dBm (L2) and between -4.5 and -8.3 dBm (L1), so the datasheet gives the figure from the 3:1 line.
The model matches the transistors' 1 dB point within 0.4 dB, but its IIP3 is 4.6 dB (L2) and 3.6 dB (L1) lower. A
single tanh puts IIP3 about 9.6 dB above its 1 dB point, while the transistors' lie 13.2 dB (L2) and 11.7 dB (L1) apart. The records
list this as a miss. At ss_hot the model gives a 1 dB point of -18.2 dBm (L2) and -18.7 dBm (L1).

Behavioural model
-----------------

model/klaro_lna.va (compiled by OpenVAF) describes each band at the IP's own pins. Its parameters come from four
block runs of the extracted core and bias_ref at the same corner, never from the whole-amplifier gain:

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

lna_core measures 135.6 × 286.3 µm (38,822 µm²). The OUT bridge runs on TopMetal1 on the east side, away from RFIN
and SRC on the west. VG and VCAS run alone on Metal4 from bias_mirror to lna_input.

.. image:: layout_lna_core.png

Supply power
------------

The supply power of each band at each corner is in the results table (from the end of the start-up transient, the
mixer on its own supply). The worse band is L2, with M1 at 4.6 mA.

What is not simulated
---------------------

- Wire resistance. Magic extracts capacitance only. The layout scripts estimate the series resistance from squares:
  0.068 Ω on the SRC bus, 0.114 Ω and 0.132 Ω on the Cext and tank switch returns, under 0.1 Ω on OUT.
- Inductance of the on-chip wiring. The bond wire, Lg and Lt are lumped board models at the band centre's Q.
- Pads and ESD. RFIN, SRC and OUT see estimated pad loads only, and there is no ESD device.
- The spread of bias_ref's current in silicon. Its current rests on the threshold difference between its 4 µm and
  16 µm long NMOS devices. The kit's process corners move both thresholds together, so that difference, and the
  current with it, is not spread by the corners.
- Gate resistance of M1 on the extraction. signoff gives each of M1's 120 extracted fingers the RF model's gate
  term, so the extracted gate-resistance share of the output noise at tt is 2.2% (L2) and 2.1% (L1) in the sign-off
  run, against 7.9% and 9.1% on the schematic (``signoff sim signoff/klaro_lna.toml noise --corner tt
  --schematic``, 2026-12-24). The extracted NF is therefore optimistic by about 0.26 dB (L2) and 0.32 dB (L1). We
  hold this as an NF margin: the worst extracted NF, 1.37 dB at ss_hot in L1, would read about 1.7 dB, within the
  3.5 dB limit.
- Noise in transients. ngspice's devices are silent in a transient, so every NF comes from .noise.
