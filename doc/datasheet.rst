klaro-lna datasheet
===================

klaro-lna is a multi-band GNSS low-noise amplifier for IHP SG13G2. It amplifies GPS L5 (1176.45 MHz, shared with
Galileo E5a and BeiDou B2a), GPS L2 (1.2276 GHz) or GPS L1 (1.57542 GHz), chosen by the static pins BAND and L5, from
one 1.2 V supply through one fixed off-chip input match, and drives the transconductor of the next mixer. The IP is
drawn as one cell with its own RFIN and SRC bond pads and their ESD junctions, whose capacitance is part of the input
match.

The core is an inductively degenerated cascode. With the device width, Ls, Lg and Cm shared by every band, the
real-part match gm·Ls/Ctot and the input resonance cannot both hold at one bias, because resonance makes Ctot at L1
about 0.61 of Ctot at L2. Each band therefore has its own Cext and its own bias current. L2 and L5 switch in the
input's Cext plate, L1 leaves it off and runs 2.5 mA in M1 against 4.6 mA in L2 and 4.85 mA in L5. L5 lies 4.2% below
L2, and its slightly higher current keeps its match on L2's Cext (see Band states). The load tank's MIM bank has a
plate for L2 and L5, a second one for L5 alone, and three binary-weighted trim plates on TRIM0 to TRIM2 that take up
the MIM corner. EN powers the IP down.

Block diagram
-------------

::

    board                              klaro_lna                                  next stage
                              +------------------------------------------------+
    EMF -50R-Cm-Lg--bond--RFIN|--> rfin_pad: pad over a VSS shield, ESD        |
                              |    junctions to VSS and VDD                    |
                              |      --> lna_input: M1/M2 cascode, Cext plate, |--- OUT ---+--- mixer Gm
                              |          switch, Rg from VG                    |           |
     GND --Ls--bond--------SRC|<-- src_pad: pad over a VSS shield, ESD         |   lna_tank: MIM bank,
                              |    junction to VDD                             |   L2, L5, trim plates
                              |    bias_mirror: cascode source with branches   |           |
                              |    A, B and C, low-voltage cascode mirror      |       Lt to VDD
                              |      ^ IREF                                    |
                              |    bias_ref: beta multiplier with start-up     |
                              |    BAND, L5, EN, TRIM0-2: decoders per block   |
                              +------------------------------------------------+

Every block is drawn. lna_input, lna_tank and bias_mirror are placed together as lna_core, and lna_core, bias_ref and
the two pads as klaro_lna, which every bench of the sign-off simulates from its extraction.

Band states
-----------

Each switching block decodes BAND and L5 itself with a CMOS NAND and inverters beside its switches, so no logic
cell enters the IP and every pin combination is a defined state. The first element (the L2 plates and mirror branch
B) is on when BAND is low or L5 is high, and the second (the L5 tank plate and branch C) when L5 is high.

.. list-table::
   :header-rows: 1

   * - BAND
     - L5
     - Band
     - Centre
     - M1 current at tt
     - First element
     - Second element
   * - 0
     - 0
     - L2
     - 1227.6 MHz
     - 4.63 mA (branches A and B, 42 units)
     - on
     - off
   * - 1
     - 0
     - L1
     - 1575.42 MHz
     - 2.47 mA (branch A, 22 units)
     - off
     - off
   * - 0 or 1
     - 1
     - L5
     - 1176.45 MHz
     - 4.84 mA (branches A, B and C, 44 units)
     - on
     - on

lna_input has no plate of L5's own. A switched plate from RFIN through its switch to SRC hangs from RFIN as a shunt
to VSS in L1 and L2, through the switch's junction and gate overlap, and any such plate lowered L1's real part below
what the -15 dB S11 aim allows (doc/failures.rst). L5 lies 4.2% under L2, and with branch C's two units its input is
matched on L2's Cext.

Enable and power-down
---------------------

EN at 1 runs the IP and at 0 powers it down. Each block inverts EN itself with a transistor inverter beside its
switches, and every power-down switch is a shunt to a rail, so none sits in series with a bias path:

- bias_ref: MOFFVP holds the PMOS mirror gate VP at VDD, MOFFVN the NMOS gate VN at VSS, and MOFFSU the start-up node
  at VSS, so that the start-up branch cannot lift the loop while EN is low.
- bias_mirror: MOFFIREF pulls the mirror's input IREF to VDD, because once bias_ref is off that net floats near 0.9 V
  and its source units would copy their leakage into VG and VCAS; MOFFVG and MOFFVCAS pull VG and VCAS to VSS, so M1
  and M2 carry no current and RFIN rests at VSS through Rg.
- lna_input and lna_tank: EN enters every decode NAND of a band or trim switch, so with EN low every switch gate is
  high, every PMOS pull-up is off and no switch holds a voltage across it. OUT rests at VDD through Lt.

With EN high the switches add only their off junctions and leakage. The enable bench holds EN low for 10 µs at full
supply, then steps it high with a 1 ns edge through 1 kΩ, at 20 ns time steps, in every band. The shutdown current
is the mean supply current from 9.0 to 9.9 µs; the wake-up row is the input-stage current's distance from its final
value 10 µs after EN rises, at most 2%. Both are rows of our own at the four CI corners, and the results table
(Results) gives them with the time until the stage current first stays within 2%. The wake-up is set by M1's gate
charging through Rg into Cm and Ctot: with Cm of 47 pF, Rg·(Cm + Ctot) is 1.05 µs at res wcs, and Cm must stay
between 33 and 47 pF for the 10 µs to hold (design review, finding 22).

At the crossing ff, 85 C, 1.08 V with the passives' best case, outside the CI corners, the shutdown current reads 1.69
µA in L2 and 1.70 µA in L1 and L5, over our 1 µA, while the wake-up holds (doc/crossings.rst, run of 2026-12-24
21:45 UTC). The plan expected about 1.5 µA of leakage there; the pending list holds the miss.

Modes
-----

.. list-table::
   :header-rows: 1

   * - Pins
     - State
     - Supply current
   * - EN 1, BAND and L5 as in Band states
     - L2, L1 or L5, amplifying
     - the supply power in the results table, over 1.2 V
   * - EN 0, any BAND, L5 and trim code
     - powered down, OUT at VDD through Lt, RFIN at VSS through Rg
     - the shutdown current in the results table, 1 µA or less at every CI corner
   * - EN rising
     - the reference restarts, the mirror follows, M1's gate charges
     - stage current within 2% 10 µs after the edge (wake-up row in the results table)

Changes at run time, BAND and L5 between the bands and EN in both directions, are recorded with the time until the
gain stays within 0.5 dB of its final value in doc/modes.rst (``make modes``, outside CI), which names its run. On
the extraction at tt (run started 2026-12-25 02:03 UTC) the gain settles in 1.4 to 1.6 µs between L1 and L2 or L5,
in 0.02 µs or less between L2 and L5, in 3.5 µs after EN rises and in 0.4 µs after it falls.

Tank trim
---------

The MIM corner moves every cap_cmim by about ±9%, and the tank's resonance with it by about ±4.5%, so at the ss and
ff corners the default code leaves the centre gain 0.3 to 1.2 dB under what the best code gives (results table).
lna_tank therefore holds three trim plates from OUT to VSS, weighted 1, 2 and 4 as repeated unit plates of 11 µm
square, each weight through its own NMOS switch (70 µm a unit) with a PMOS pull-up on its bottom node as the band
plates have. TRIMk at 1 switches weight 2^k into the bank. The default code 100 holds the weight-4 plates in, and
the fixed plate is smaller by them, so the tank is centred at tt at the default code, where every row of the
specification is measured. A unit's net step, the plate less its off branch, is 0.137 pF at tt in L2, and TRIM1 and
TRIM2 step 2.05 and 4.19 times that, against lna_tank's own rows of 1.8 to 2.2 and 3.6 to 4.4 (lna_tank's extraction
in the CI run of the results table). Codes 000 to 111 span four steps down and three up from the default, which
covers L5's shift at the MIM's best case (design review, finding 24). Higher codes lower the tank's frequency.

The trim search runs, in one ngspice process per corner, an ac sweep of 21 points across ±5% of each band centre at
each of the eight codes, and takes the code with the highest centre gain. Its rows hold that code's centre gain at
18 dB or more and its distance from the tank's own peak at 0.3 dB or less, at every CI corner in every band. The codes
and the gains at the default and the best code are in the results table. The curve below shows the gain at ss_hot at
the default and the best code in each band.

.. image:: plot_trim.png

The code holds the weight-4 plates in through their switch in every band, and that branch lowers the bank Q at tt
(54.9 in L2, 32.0 in L1 and 71.4 in L5, against 73.5, 43.9 and 124 without the trim), which costs 0.2 to 0.3 dB of
gain at tt against the IP without it (doc/failures.rst).

Finding the trim code
---------------------

The code follows the die's MIM capacitance, which moves the three bands together, but the bands' best codes lie one
or two steps apart at a corner (results table), so a receiver finds and stores a code for each band it uses, in
either of two ways:

- At test time: apply a tone at the band centre at a level well under the 1 dB point (-45 dBm), step the code through
  its eight values and keep the one with the highest output; store it in the chip's fuses or non-volatile memory.
- In the field, without a tone: the LNA's own output noise is shaped by the tank, so the receiver's spectrum of its
  own noise, with no antenna signal above it, peaks at the tank's resonance. At each code find the frequency of that
  peak, and keep the code whose peak lies nearest the band centre.

Either search takes eight settings of a static pin; TRIM0 to TRIM2 are static, so the receiver sets the code while
the LNA is enabled and lets the switch nodes settle before it reads; that settling was not simulated here, and the
pull-ups' channel into a switch node's capacitance puts it, by estimate, well under 1 µs.

Pins
----

RFIN and SRC are bond pads of the IP. The other pins are labelled on metal for the chip's routing.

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
   * - L5
     - Metal4
     - in
     - 1 selects L5 whatever BAND is, 0 leaves BAND's choice, static CMOS levels
   * - EN
     - Metal4, between lna_core and bias_ref
     - in
     - 1 runs the IP, 0 powers it down; CMOS levels, may change at run time
   * - TRIM0, TRIM1, TRIM2
     - Metal2, south edge
     - in
     - binary code of the tank trim, TRIM2 the most significant; static CMOS levels; 100 is the default, at which
       every row of the specification is measured
   * - VDD
     - Metal4
     - supply
     - 1.2 V
   * - VSS
     - Metal3
     - supply
     - ground, one net with the substrate, tied to the board's ground with no series inductance (see Operating
       conditions)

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
     - Cm 47 pF, Lg 13.23 nH (with the 0.9 nH RFIN bond wire) and Ls 1.12 nH at Q 30, tank inductor Lt 4.6 nH at
       Q 8 from VDD to OUT, one set for all three bands
   * - bonding
     - the RFIN and SRC bond wires leave at right angles, uncoupled (see Bonding rule)
   * - load
     - the mixer's transconductor: 26 µm square MIM coupling, rppd gate bias, 20 µm NMOS
   * - rails
     - VSS and VDD reach the board's ground and supply with no series inductance in every figure here. Inductance
       in series with VSS couples OUT back to the input through the IP's ground returns and can take K below 1, so
       VSS needs the lowest-inductance ground that the package offers.
   * - input level
     - well under the input 1 dB compression point (see Linearity)

The board set was chosen once for all three bands. Ls at 1.12 nH raises the input's real part, which the pads'
85 fF at RFIN had taken down to about 33 Ω on the old 0.95 nH, to about 37 Ω in every band, and Lt at 4.6 nH gives
back the gain that the longer Ls costs. With Rg at 21.7 kΩ (res wcs), Cm of 47 pF and Ctot near 1.2 pF, the gate's
time constant is 1.05 µs. doc/failures.rst records the attempts.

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
whole extracted IP, run of 2026-12-24 17:13 UTC) S11 still meets its limits at k = 0.2 in every band, at -11.1 dB at
tt and -9.3 dB at ff_cold in the worst band, and misses our own -15 dB aim at tt from k = 0.1 on.

Results
-------

Every figure below comes from the run of ``.ci/run`` on a clean clone named in the generated table's first line,
in which every configuration ended SIGNOFF PASS. Every bench of the whole amplifier simulates one Magic extraction
of the whole IP (capacitance only, the kit's RF model restored on M1), pads and bias_ref included, at every corner
and over the mismatch samples. The only estimated load left is the chip's route from OUT to the mixer and Lt (60 fF),
which lies outside the IP and sits in the bench fixture. Each row's limit is the specification's, and L5's
rows are the same as L2's and L1's.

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
   * - supply power, worst band at tt
     - at most 7.2 mW
   * - model peak gain against the transistors
     - within 1 dB in each band, every corner
   * - IIP3 at tt (stretch)
     - at least -15 dBm
   * - supply current with EN low for 10 µs (our own row)
     - at most 1 µA, every corner
   * - stage current 10 µs after EN rises (our own row)
     - within 2% of its final value, every corner
   * - centre gain at the trim search's best code (our own row)
     - at least 18 dB, every corner
   * - that gain under the tank's peak at the best code (our own row)
     - at most 0.3 dB, every corner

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

The figures below come from the records run of 2026-12-24 17:13 UTC (``make records``, tables in doc/records.rst),
on the whole extracted IP and the model fitted from it, with two tones 10.23 MHz either side of each band centre and
one tone at the centre. IIP3 comes from the 3:1 line through the three lowest levels of the swept two-tone
(-45 to -25 dBm per tone on the transistors).

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - L2
     - L1
     - L5
     - Source
   * - IIP3 from the three lowest levels
     - -4.2 dBm
     - -5.3 dBm
     - -5.3 dBm
     - transistors, swept two-tone
   * - IM3 slope over those levels
     - 3.00
     - 3.27
     - 2.99
     - transistors, swept two-tone
   * - input 1 dB compression
     - -17.8 dBm
     - -17.8 dBm
     - -18.3 dBm
     - transistors, one tone
   * - IIP3 from the three lowest levels
     - -4.7 dBm
     - -6.2 dBm
     - -5.5 dBm
     - model
   * - input 1 dB compression
     - -17.4 dBm
     - -17.6 dBm
     - -17.8 dBm
     - model

OUT swings about VDD, so near the input 1 dB compression point M2's drain and the off trim switches see more than
the kit's 1.6 V limit for sg13_lv devices. The compression and IIP3 figures characterise the IP and are no rated
input level.

The model lands within 1 dB of the transistors on both figures in every band: its 1 dB point within 0.5 dB and its
IIP3 within 0.9 dB. The transistors' IIP3 lies 12.5 to 13.6 dB above their 1 dB point, far more than the 9.6 dB of a
single tanh, because compression comes first from OUT swinging into the cascode's knee while the third-order
products come from the stage at small drive. The model holds the two apart (see Behavioural model). The IIP3 that
the sign-off's iip3 bench reads at -35 dBm per tone alone is in the results table. At ss_hot the model gives a 1 dB
point of -16.6 dBm (L2), -17.4 dBm (L1) and -17.0 dBm (L5).

Behavioural model
-----------------

model/klaro_lna.va (compiled by OpenVAF) describes each band at the IP's own pins, with one parameter set for L2, L1
and L5. Its parameters come from five block runs of the whole extracted IP at the same corner, never from the
whole-amplifier gain:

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
     - I(out) = (idc + isat·tanh(gm·V(gate, src)/isat))·knee(V(out))
     - gm from the short-circuit current into an AC-grounded OUT. isat/gm gives the tanh the third-order term of a
       sweep of RFIN within 50 mV of its bias, with OUT on the tank's resistance at resonance, so that the model's
       IM3 is the stage's
   * - output knee
     - knee(V) = (1 + tanh((V - vknee)/vwidth))/(1 + tanh((VDD - vknee)/vwidth))
     - idc, vknee and vwidth from a sweep of OUT from VSS to the supply with the stage biased: the stage current at the
       supply, and the OUT voltages where it falls to 0.5 and 0.9 of that
   * - output
     - I(out, vdd) = V·(1/rout - knee slope at VDD) + d(cout·V)/dt
     - rout and cout from the admittance at OUT
   * - supply
     - I(vdd, vss) = idd - idc
     - idd from the RFIN sweep at the bias point

With the board's Lg and Ls the input is series-resonant, and with the board's Lt, rout and cout make the parallel RLC
tank. The stage's idle current enters through OUT from the tank inductor, as on the chip. The knee is 1 at the idle
OUT voltage and its slope there is taken out of the output conductance, so the small-signal gain is that of the
fit. It is the second nonlinearity: the transistors compress first as OUT swings down into the cascode's knee,
while their third-order products come from the stage on its load line at small drive, which the tanh holds.

Layout
------

klaro_lna measures 275.0 × 479.1 µm (131,753 µm², the pads included), drawn from 1 µm above its origin, so its LEF
abstract gives 275 × 480.1 µm. rfin_pad sits on the west edge level with the core's RFIN pin, and src_pad on the
south edge under lna_input's SRC bus, so that the two bond wires leave at right angles. A TopMetal1 and TopMetal2
strap 21 µm wide carries SRC from its pad to the bus and joins the bus along its length, 0.07 Ω in all by the
estimate in layout/klaro_lna.py. bias_ref lies north of the core with its IREF pin over the mirror's. OUT leaves
east on TopMetal1, away from both pads, and the supplies of the pads and bias_ref come down two trunks between
rfin_pad and the SRC strap. BAND runs on a Metal2 trunk and L5 on a Metal4 trunk beside it in the channel between
lna_input and lna_tank. EN runs on a Metal4 trunk from lna_tank's north pin up through lna_core to bias_ref's south
pin, and takes lna_input's and bias_mirror's pins on the way; TRIM0 to TRIM2 run straight south on Metal2 from
lna_tank to the IP's south edge, east of src_pad. lna_core itself measures 149.6 × 286.3 µm, bias_ref 146.8 × 93.7
µm and each pad cell 89.4 × 75 µm. lna_tank places the L5 plate west of the fixed plate, each switched plate over
its own switch, and its seven trim unit plates in a row south of them, each over its own row of 20 switch fingers,
and bias_mirror's source array holds the reference and branches A, B and C in one common-centroid pattern of 4 rows
of 15 inside a ring of dummies.

.. image:: layout_klaro_lna.png

.. image:: layout_lna_core.png

Touchstone files
----------------

``make touchstone`` runs the sp bench at the four CI corners on the extraction of the whole IP, with the default
trim code, and writes the two-port from 0.1 to 10 GHz (400 points a decade, 0.58% apart, so that every band centre
lies within 0.3% of a point) between the board input (port 1, 50 Ω, ahead of Cm, Lg and Ls) and the mixer input
(port 2, 50 Ω behind a DC block, with the mixer load and Lt in place) for each band and corner into
build/touchstone/klaro_lna_BAND_CORNER.s2p, twelve files. The files are built, not committed.

LEF abstract
------------

``make lef`` writes build/lef/klaro_lna.lef from the drawn GDS (layout/lef.py): CLASS BLOCK, the IP's size, a PIN on
each port's labelled metal and OBS over the rest of the metal, layer by layer. klaro_lna_layout.toml names it, and
signoff's lef check compares it with the layout in every CI run.

Supply power
------------

The supply power of each band at each corner is in the results table (from the end of the start-up transient, the
mixer on its own supply). The worst band is L5, with M1 at 4.84 mA. At IREF's +3σ the spread record
(doc/spread.rst, run of 2026-12-24 17:34 UTC) reads 6.92 mW at tt in L5, under the 7.2 mW limit.

What is not simulated
---------------------

- Wire resistance. Magic extracts capacitance only. The layout scripts estimate the series resistance from squares:
  0.066 Ω from the SRC pad to M1's sources, 0.114 Ω on the Cext switch return, 0.133 Ω and 0.180 Ω on the L2 and L5
  tank switch returns (their cuts add about 0.14 Ω and 0.42 Ω), under 0.1 Ω on OUT.
- Inductance of the on-chip wiring. The bond wires, Lg and Lt are lumped board models at the band centre's Q.
- Discharge currents. The ESD junctions are simulated as the reverse-biased drains that the transistor models carry,
  with no snapback or forward conduction, so no HBM or CDM level is claimed (see Pads and ESD).
- The spread of bias_ref's current over the corners. Its current rests on the threshold difference between its 4 µm
  and 16 µm long NMOS devices, which the process corners move together (IREF 21.19 to 21.98 µA over the four
  corners). The kit's global statistical models do spread it: over 50 seeded draws at 27 C its mean is 21.92 µA with
  σ of 4.85%, so ±3σ spans 18.7 to 25.1 µA. With the whole amplifier held at those extremes no row fails, and supply
  power gives first (6.92 mW in L5 at tt +3σ against 7.2 mW). doc/spread.rst (``make spread``) names the run and
  holds the tables, with the textbook reference at equal L beside it.
- Gate resistance of M1 on the extraction. signoff gives each of M1's 120 extracted fingers the RF model's gate
  term, so the extracted gate-resistance share of the output noise at tt is 1.7% (L2), 2.1% (L1) and 2.0% (L5) in
  the sign-off run, against 6.9%, 10.6% and 7.9% on the schematic (``signoff sim signoff/klaro_lna.toml noise
  --corner tt --schematic``, 2026-12-24 17:17 UTC). The extracted NF is therefore optimistic by about 0.24 dB (L2),
  0.40 dB (L1) and 0.27 dB (L5). We hold this as an NF margin: the worst extracted NF, in L1 at ss_hot, would read
  about 0.4 dB higher, still far inside the 3.5 dB limit.
- Noise in transients. ngspice's devices are silent in a transient, so every NF comes from .noise.
