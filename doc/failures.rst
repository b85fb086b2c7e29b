Design failures
===============

Each entry is a failure met while the design was built, with its cause and the fix. The amplifier figures come from
``signoff sim signoff/klaro_lna.toml ac --corner tt`` on the schematics of that moment. The bias_ref and bias_mirror
figures come from single-block ngspice runs of that cell at the four corners, whose decks were not kept in the project.

L1 input match with a 16 nH Lg
------------------------------

With Lg at 16 nH the L1 band read S11 of -11 dB at tt, with Zin of 45 + j23 Ω at 1.575 GHz, even with the smallest
fixed Cext. M1's own gate load at the L1 current, with the RFIN wire load, already exceeded the Ctot that 16 nH
resonates at L1, so no Cext could tune it. We cut Lg to 14 nH, which moved L1 onto resonance (S11 -19 dB), and grew the
switched Cext to 17 µm square to bring L2 back.

L2 real part low at 3.8 mA
--------------------------

With branch B of bias_mirror at 15 units, M1 ran near 3.8 mA in L2 and the L2 input real part sat at 38 Ω. Since gm
grows slowly with current in this region, the match only recovered partly when branch B went back to 20 units, and M1
now runs at 4.6 mA in L2 (5.8 mW at tt, under the 7.2 mW limit).

Beta multiplier spread at ss_cold
---------------------------------

With the same L on both NMOS devices of bias_ref, IREF fell to about 0.6 of its tt value at ss_cold. MN2 now has a
longer L than MN1 (16 µm against 4 µm), whose lower threshold holds IREF within 2% over the four corners.

Beta multiplier started without its start-up
--------------------------------------------

The long MN2 leaks tens of nA at zero gate voltage, enough to start the loop at tt and ss_hot with the start-up device
removed. That would hide a broken start-up. RB (about 490 kΩ of rppd) from VDD to the mirror gate drains that leakage,
so the loop can rest at zero current and only the start-up device lifts it.

Mirror headroom at ss_cold
--------------------------

A reference PMOS of 4 µm by 1 µm ran at a Vdsat of 0.25 V at ss, -40 C, while only about 0.42 V is left above VG at
1.08 V, so the cascode source lost saturation. The reference and branch devices are now 2.5 µA units of 4 µm by 1 µm,
repeated, with cascodes at half the density. A single long VCAS diode drifted against Vgs(M2) over temperature, so VCAS
now comes from two stacked long diodes near threshold.

Touchstone output of ngspice 45
-------------------------------

The sp bench first wrote no Touchstone file. ngspice 45 stops wrs2p with "No Rbase vector given" after an sp analysis.
The deck now sets the reference impedance by hand (``let Rbase = 50``) before each wrs2p.

Gate-resistance vectors in the noise deck
-----------------------------------------

A loop over M1's 20 instances named each vector as ``xm1_$unit.nsg13...``, and ngspice read ``unit.nsg13...`` as the
variable name. The name is now written ``xm1_{$unit}.nsg13...``.

Loop step read at IREF
----------------------

The first loop bench stepped IREF by 1 µA and read 14.8% overshoot of VG in both bands at tt on the schematic
(``signoff sim signoff/klaro_lna.toml loop --corner tt``, 2026-12-24). VG peaked about 50 ns after the step and then
fell slowly. That was no ringing: the step also moves VCAS, whose diodes charge CCAS in tens of ns, and a higher VCAS
lowers the VG that holds the replica's current. The bench now steps 2 µA straight into VG, which leaves VCAS alone,
and reads no overshoot.

Servo of the input bench on a gate-tunnelling solution
------------------------------------------------------

The lna_input bench first held the stage at its design current with an unbounded servo on VG. The operating point
settled at VG of -36 kV in L2, where M1's gate tunnelling current met the target (``signoff sim
signoff/lna_input.toml input --corner tt --schematic``, 2026-12-24). VG is now bounded to 0 to 1.2 V.

Input real part lost to RFIN parasitics
---------------------------------------

On the first extraction of lna_input the real part at RFIN fell from 40.7 to 33.6 Ω in L2 and from 43.3 to 30.7 Ω
in L1, and the whole amplifier read S11 of -9.8 dB in L1 at tt (``signoff sim signoff/lna_input.toml input --corner
tt`` and ``signoff sim signoff/klaro_lna.toml ac --corner tt``, 2026-12-24). Magic found 77 fF from RFIN to VSS,
20 fF to CASC and 15 fF to VCAS. At the gate these act as a shunt, which the source degeneration does not turn into
real part. The rfnmos gate ring ran 0.36 µm from the guard ring and a stacked Metal3 to TopMetal2 gate bus lay over
the column. We turned the gate ring off, feed each unit's two gate bars through their own pads, and run the gate bus
on TopMetal1 alone. The shunt fell to 66 fF, of which about 34 fF lie inside the rfnmos cells, and the real part
came back to 38.1 and 36.8 Ω.

L1 tank detuned by the off switch's drain capacitance
-----------------------------------------------------

On the first extraction the whole amplifier peaked at 1.496 GHz in L1 and 1.204 GHz in L2 at tt. The tank switch's
bottom node XT coupled 122 fF to VSS, mostly through the Metal3 and Metal4 source buses under the Metal5 plate, and
that capacitance sits in series with the switched plate in L1. The core wiring and the input's OUT bus added about
0.16 pF in both bands. The buses under the plate are now Metal1 and Metal2 only (XT to VSS 90 fF). The rest of the
detuning was taken up by the plates: CFIX went from 37.3 to 35.35 µm square and CSW from 35.7 to 36.85 µm square,
which put both peaks back within 0.2% of the band centres.

Wide-line pairs missed by the rule script
-----------------------------------------

The first rule script measured the space beside wide lines with KLayout's shielded separation check, and a wide
line beside another wide line read no pair at all. The wide part of the second line coincides with its edge and
shields it. The script now checks unshielded, and its tests place wide lines on both sides.

IIP3 with a coarser time step
-----------------------------

The iip3 bench on the extracted core did not finish in 10 minutes at 10 ps. At 20 ps the schematic's L1 IIP3 moved
from -6.9 to -12.7 dBm (``signoff sim`` of iip3 at tt on the schematic with both steps, 2026-12-24), so the bench keeps
10 ps and is given 30 minutes.

A tanh that the L1 input stage could not follow
-----------------------------------------------

The model's first large-signal run swept RFIN with OUT held at the supply. In L2 the odd part of the drain current
bent over and a tanh fitted it with a saturation voltage of 0.43 V. In L1, where M1 runs at 2.5 mA close to square
law, the odd part grew faster than linear over the whole ±0.2 V sweep, and the fit ran to the edge of its grid at
10 V (``signoff sim signoff/klaro_lna.toml model --corner tt``, 2026-12-24). The amplifier compresses mainly where
OUT swings into the cascode's knee, which that fixture held still. The run now feeds OUT through the tank's
resistance at resonance (rout beside the tank inductor's loss) from a supply raised by the idle current times that
resistance, so OUT idles at VDD and swings on the tank's load line. The sweep then bends in both bands, and the tanh
takes its saturation voltage from it and its current scale from the small-signal gm.

Record decks that wrote one file
--------------------------------

In an ngspice ``foreach`` loop, ``wrdata compression_l2_$level.dat`` reads ``$level.dat`` as one variable name, so
the first records run stopped on "level.dat: no such variable". The loop variable is now written ``{$level}``.

Netlists written beside the checkout
------------------------------------

The kit's xschemrc sets xschem's netlist folder to ``simulations/`` under the working folder. A netlist or picture
run without ``-o`` therefore writes there. The Makefile always passes ``-o build/netlist``.

Planted fault: R1 of bias_ref at half its width
-----------------------------------------------

tests/faults/ref_resistor.patch draws R1 1 µm wide in place of 2 µm. R1 sets the beta multiplier's current, so the
reference and the bias of M1 in both bands fall. We ran the patched copy by hand (``signoff sim
signoff/klaro_lna.toml model --corner tt`` and ``ac --corner ss_hot,tt``, 2026-12-24, extracted core):

.. list-table::
   :header-rows: 1

   * - figure at tt
     - as designed
     - with the fault
   * - model peak gain, L2 / L1 (dB)
     - 22.07 / 21.35
     - 19.74 / 18.90
   * - model peak frequency, L2 / L1 (MHz)
     - 1228.3 / 1578.6
     - 1231.6 / 1587.9
   * - model against transistors, L2 / L1 (dB)
     - 0.005 / 0.009
     - 0.013 / 0.033

The model refits from the faulty netlist, so its rows stay met while its own peak gain falls by 2.3 dB (L2) and
2.5 dB (L1). The ac bench does catch it: L2 gain reads 17.58 dB at ss_hot against the 18 dB minimum, and L2 S11 at
tt reads -9.69 dB against -10 dB. The [[fault]] entry expects gain_l2 to fail.

A model that compressed 4 to 5 dB early
---------------------------------------

The tanh was first fitted by least squares to the odd part of the load-line sweep over its whole ±0.2 V. Most of
that span lies past the cascode's knee and past cut-off, so the fit weighted the saturated ends and chose 0.10 V
(L2) and 0.11 V (L1). In the records run of 2026-12-24 04:17 UTC the model's input 1 dB point read -21.9 dBm (L2) and
-22.9 dBm (L1), against -18.0 and -17.5 dBm on the transistors at tt, and its IIP3 -12.9 and -14.0 dBm against -4.8
and -5.8 dBm. The saturation voltage is now set so that the tanh's large-signal transconductance (the fundamental of
its current for a cosine drive) falls 1 dB at the same drive as the sweep's, 0.15 V (L2) and 0.19 V (L1) at tt.
In the records run of 05:10 UTC the model's 1 dB point reads -18.1 and -17.9 dBm, within 0.4 dB of the
transistors'. Its IIP3, -9.4 dBm in both bands, stays 4.6 and 3.6 dB below theirs, because one tanh fixes IIP3
about 9.6 dB above its 1 dB point. doc/records.rst lists that as a miss.

ESD junctions over the RFIN budget
----------------------------------

rfin_pad's first cut drew each ESD junction as a drain stripe of 1.25 × 28 µm (35 µm², 58.5 µm around, the kit's
2 kV diodes). Its own row read 107 fF at tt and 109 fF at ss_hot against the 100 fF budget: the pad over its Metal1
shield is about 33 fF, because the bondpad PCell's TopMetal1 ring adds its edges to the plate, and the junctions grow
about 10% at ss_hot. Each stripe is now 0.8 × 28.5 µm, which keeps the 58.6 µm perimeter that carries a discharge on
23 µm² of area, and the drain metal is 0.5 µm wide inside the stripe so that its fringe ends on the drain. The row
reads 84.5 fF at tt and 89.3 fF at ss_hot (``signoff run signoff/rfin_pad.toml``, 2026-12-24).

First DRC passes of the new cells
---------------------------------

- rfin_pad and src_pad: the ESD column stood within 11.2 µm of the pad (Pad.d1R), the shield reached only 3 µm past
  the pad (Pad.fR), a 24 µm exit strap left a 0.43 µm notch at the octagon (TM1.b), and the rail vias broke V1.c and
  M1.b. The column moved out, the shield margin went to 7.5 µm, the strap to 21 µm, and the tie bars' Metal1 covers
  each bar whole.
- bias_ref: the PMOS halves stood 0.24 µm apart in pSD (pSD.b), lone gate contacts were under the Metal1 minimum
  area (M1.d), and 2 × 1 via stacks on the tie rows under the Metal2 minimum area (M2.d). One pSD box now covers the
  pair row, the small Metal1 pieces were widened and the stacks are 2 × 2.
- klaro_lna: the SRC strap ran 1.58 µm from the TopMetal1 over lna_input's CCAS plate (TM1.b), and the top row of
  TopVia1 onto the SRC bus had 0.1 µm of TopMetal1 past it (TV1.d). The strap now stops 0.5 µm short of the core, and
  the cuts keep 0.42 µm inside the strap.

Start-up fault hidden at ff, 85 C
---------------------------------

With MS1 cut (tests/faults/startup_cut.patch), the drawn bias_ref alone still starts during the supply ramp at ff,
85 C: it draws 0.6 µA at 0.38 V of supply and settles at 23.0 µA (1.32 V) or 19.2 µA (1.08 V). At the four CI
corners it rests below 0.1 µA, so the fault is caught there. RB alone cannot mend it: at l = 32 µm (about 170 kΩ) the
cut reference stays below 0.6 µA at ff, 85 C, but the intact reference then starts slowly (1.8 µA and still moving at
tt) and reaches only 15 µA at ss_cold. A cure needs RB and the start-up branch sized together, and stays listed.

Bond-wire coupling written with the wrong sign
----------------------------------------------

The board cell first wrote Ls from SRC to the board, so a positive k in ``KB LB LS`` coupled the RFIN wire to the
Ls wire as if their currents ran side by side in opposite senses. S11 then improved with k (-16.8 dB at k = 0.2,
tt, stand-in pads of 80 fF). Both wires are now written from the board to the chip, and a positive k worsens the
match as gm·(Ls - M)/Ctot says: -11.1 dB at k = 0.1 and -9.5 dB at k = 0.2 on the same stand-in.

Input match and gain with the pads in
-------------------------------------

The drawn pads put about 85 fF of shunt on RFIN (40 fF had been estimated), and the shunt lowers the real part that
the core shows through its capacitive branch. On the old board (Cm 47 pF, Lg 14 nH, Ls 0.9 nH, Lt 3.8 nH), with
100 fF standing in for the RFIN pad on the extracted core, S11 in L1 read -9.7 dB at tt against the -10 dB limit.
Three attempts followed, each at tt with ``signoff sim`` on a copy of the ac deck whose fixture takes the board parts
as parameters (2026-12-24, 07:59 to 08:12 UTC). They aim at our own targets of -15 dB at tt, -12 dB at every corner
and 21.5 dB of ac gain at tt.

#. Lg and Cm alone (Lg 12 to 14 nH, Cm 33 to 100 pF, stand-in pads of 100 fF). Lg 12.5 nH balanced the bands at
   -11.2 dB (L2) and -11.6 dB (L1), with 21.9 and 21.3 dB of gain.
#. Ls 0.95 nH, and Lt 4.0 nH with the tank plates re-centred for it (CFIX 34.25 µm and CSW 35.9 µm square, bank
   3.72 and 2.07 pF at tt). On the whole extracted IP with its drawn pads, Lg 12.75 nH and Cm 47 pF give -12.4 dB
   (L2) and -12.5 dB (L1) at tt, -10.5 and -10.8 dB at ff_cold, and 22.17 and 21.39 dB of gain at tt. This set is
   kept.
#. The switched Cext of lna_input re-sized from 17 to 15, 16, 18 and 19 µm square, to move the L2 tuning against
   L1's, with Lg 12 to 13.5 nH (stand-in pads of 80 fF). No size took the worse band past -12.9 dB at tt, and each
   larger plate cost L2 up to 0.5 dB of gain. lna_input stays as drawn.

In each attempt the limit is the L1 real part: about 33 Ω at RFIN with the pads in, where -15 dB needs 36 Ω or
more with the reactance tuned out in both bands at once. Raising it means more L1 current than the 3.4 mW L1 budget
leaves, or a higher Ls, which the 0.95 nH end of its range already takes and which costs gain. The L1 gain misses
21.5 dB (ac) and 22.0 dB (function), and L2's function gain reads 21.99 dB, for the same reason: Lt is at the top of its range, and Ls toward 0.85 nH would
take back the real part. The sign-off rows hold with margin: S11 -12.4 dB at tt and -10.5 dB at ff_cold against
-10 and -8 dB, and gain 19.98 dB at ss_hot against 18 dB. The misses stand in the pending list as s11_target and
gain_target.

An L5 Cext plate that cost L1 its match
---------------------------------------

The third band was first planned with a second switched Cext plate in lna_input, on in L5 alone. We tried it on the
extraction of the whole IP (commit ce23d9a) with the L5 plate, its NMOS switch and its pull-up added to the netlist
as kit devices, on the new board (Ls 1.15 nH, Lg 13.5 nH, Lt 4.6 nH), at tt on 2026-12-24 between 15:50 and
16:10 UTC. Without the plate L1 read S11 of -14.6 dB (36 + j7 Ω at the board input) and L5 -16.4 dB. With a 5 µm
plate and a 1 µm switch L1 fell to -13.3 dB (34 + j9 Ω), with a 7 µm plate and the 30 µm switch that its on
resistance needs to -12.3 dB, and even a 2 µm plate cost 0.9 dB. The off switch's drain junction and gate overlap
tie the plate's bottom node to VSS, so in L1 and L2 the plate hangs as a shunt at RFIN, which lowers the real part
that the pads already take down. Returning the L5 switch through the L2 switch made it worse (-9.7 dB in L1), because
the node still sees VSS through the same junction. L5 lies only 4.2% below L2, and with L5's own current its input
is matched by L2's Cext: -15.0 dB at tt on the drawn IP. lna_input therefore has no L5 plate, and decodes L5 only for
its L2 plate.

Tank Q in L1 with two pull-ups on
---------------------------------

In L1 both tank switches are off and both PMOS pull-ups are on, and each pull-up's channel loads its plate's bottom
node. With both pull-ups at 2 × 0.5 µm, lna_tank's bank Q in L1 read 27.3 at tt and 20.9 at ff_cold on the
extraction, against our row's 30 (``signoff run signoff/lna_tank.toml``, 2026-12-24). Lengthening only the L5
pull-up gave 25.3 at ff_cold and 1 µm for both gave 29.0. Both pull-ups are now 2 × 2 µm: the lowest Q in L1 is 35.8
at ff_cold, and at ff, 85 C and 1.08 V in L1 the switch nodes still sit 24 mV (L2 plate) and 8 mV (L5 plate) below
VDD.

Tone gain lost to gear integration
----------------------------------

On the first extraction with L5, the function bench read 21.69, 21.59 and 22.25 dB (L2, L1, L5) at tt against the
ac bench's 21.92, 21.99 and 22.39 dB (``signoff sim signoff/klaro_lna.toml ac function --corner tt``, 2026-12-24
16:40 UTC). Gear integration, which the configuration sets for the kit's MOS models, damps the tank's ringing at a
20 ps step. The function deck now sets trapezoidal integration, and reads 21.90, 21.94 and 22.39 dB (16:55 UTC). In the
clean-clone CI run of commit 83afb98 it lies within 0.15 dB of the ac bench at every corner in every band. The iip3 deck was changed the same way and now steps 20 ps: its
figures moved by 0.03 dB or less against gear at 10 ps (-1.88, -6.18 and -3.34 dBm against -1.85, -6.15 and
-3.34 dBm), and the run took 335 s in place of 633 s. The earlier note on the iip3 time step was made with gear.

Board re-centred for three bands
--------------------------------

The board was chosen anew for three bands inside the plan's ranges, aiming at our own targets: S11 of -15 dB at tt
and -12 dB at every corner, ac gain of 21.5 dB and function gain of 22.0 dB at tt. Cm stays 47 pF, which keeps
Rg·(Cm + Ctot) at 1.05 µs at res wcs. Each attempt below ran on the drawn and extracted IP (``signoff sim
signoff/klaro_lna.toml ac function``, 2026-12-24, trapezoidal function bench).

#. Ls 1.15 nH, Lg 13.2 nH, Lt 4.6 nH, tank plates 30.05, 33.9 and 16.0 µm square (fixed, L2, L5), the input's L2
   plate 19.6 µm, no fixed Cext (16:40 and 16:55 UTC). S11 read -16.7, -15.9 and -15.4 dB (L2, L1, L5) at tt and
   -15.2, -12.9 and -12.7 dB at ff_cold. The ac gain met 21.5 dB (21.92, 21.99, 22.39 dB), but the function gain
   missed 22.0 dB in L2 and L1 (21.90 and 21.94 dB).
#. Ls 1.12 nH and Lg 13.23 nH (17:01 UTC). The ac gain rose to 22.00, 22.05 and 22.48 dB and S11 to -16.1, -15.4 and
   -15.0 dB at tt. The function gain read 21.98, 22.01 and 22.48 dB, L2 still 0.025 dB short. Ls 1.10 nH, tried on
   the emulation, took L5's S11 to -14.9 dB at tt.
#. The same board with the L2 tank plate at 33.6 µm and the L5 plate at 16.6 µm, which moves L2's tank peak from
   0.6% under its centre to 0.2% (17:05 UTC). At tt S11 reads -15.75, -15.44 and -15.01 dB, ac gain 22.04, 22.04
   and 22.49 dB, and function gain 22.03, 21.996 and 22.48 dB. At ff_cold S11 reads -14.68, -12.52 and -12.52 dB.
   A smaller fixed plate (29.95 and 29.85 µm, emulated on this extraction) raises L1's gain by 0.02 to 0.04 dB but
   takes L1's or L5's S11 above -15 dB, because the tank's phase at the input moves the Miller part of the input
   impedance.

The third set is kept. Every S11 target and the ac gain target are met, and the function gain misses 22.0 dB in L1
alone, by 0.004 dB. The tank's own peak sits 0.8% under L1's centre, which the tank trim of the next step can take
up. The pending row gain_target holds this best.

A tanh fitted with OUT held still
---------------------------------

The model's second nonlinearity, the knee of OUT's swing, was first paired with a transconductor tanh fitted to the
third-order term of a sweep of RFIN with OUT held at the supply. That sweep bends little: the saturation voltage came
out at 1.2 V in L2 at tt, and at ss_cold the fit found no third-order term at all and the model bench stopped
(``signoff sim signoff/klaro_lna.toml model``, 2026-12-24 17:08 UTC). A -35 dBm two-tone on that model read IIP3 of
+3.05, -6.88 and +0.21 dBm against the transistors' -1.85, -6.15 and -3.34 dBm. The stage's third-order products come
mostly from OUT moving on the tank, so the tanh now takes the third-order term of the sweep on the tank's load line,
within 50 mV of the bias, where the knee does not yet act: the same two-tone reads -3.38, -4.80 and -4.52 dBm
(17:11 UTC). A stage that bends less than a tanh of 2 V takes 2 V. That first run also counted the stage current
twice in the model's supply current, which the fixture's supply expression now leaves out.

Small via islands on the L5 route
---------------------------------

The first L5 route in lna_core used single via stacks from Metal2 to Metal4 and Metal5, whose Metal3 and Metal4
islands broke the kit's minimum area (M3.d, M4.d) at three places (``signoff run signoff/lna_core.toml``,
2026-12-24). The stacks are now 2 × 2.

The model's noise fit in L5 ran in L2
-------------------------------------

The model's noise fixture (benches/model/noise.sp) drove BAND but had no source on L5, and its L5 run set a
parameter that nothing read. A node that only gates touch rests at VSS through ngspice's gmin, so the L5 noise fit ran
with the IP in L2 and the model's vn in L5 was L2's. This came to light when every bench took its pin drive from one
file, benches/pins.spice, for the enable and the trim pins; every deck of the whole IP now drives BAND, L5, EN and the
trim code from there.

lna_core's OUT label over a gap in TopMetal1
--------------------------------------------

With the trim bank in lna_tank, the band plates' TopMetal1 sheet was redrawn and the point where lna_core labelled
OUT (100, 108 in lna_core) came to lie between two plates, where the tank has no TopMetal1. The label then named a
net of its own, and LVS of lna_core read 56 nets against 55, with port OUT lacking every tank plate and the cascode
drain (``signoff run signoff/lna_core.toml --only lvs,drc``, 2026-12-24 21:00 UTC). lna_tank passed alone, where its
own OUT label sits on its west strap. The label now sits on lna_core's OUT bridge between lna_input and the tank.

Gain given to the trim at the default code
------------------------------------------

The default code 100 holds the weight-4 trim plates in the bank in every band, through their 280 µm switch, sized as
the plan sizes the tank switch (Ron under 1/(40·ω·C) of its plates). That branch's loss lowered the bank Q at tt
from 73.5 to 54.9 in L2, 43.9 to 32.0 in L1 and 124 to 71.4 in L5 (``signoff sim signoff/lna_tank.toml tank
--corner tt``, 2026-12-24 20:58 UTC, against the clean-clone CI run of 83afb98), and the ac gain at tt from 22.04,
22.04 and 22.49 dB to 21.82, 21.74 and 22.19 dB (``signoff sim signoff/klaro_lna.toml ac --corner tt``, 21:08 UTC).
The bank's capacitance at the default code is where it was (3.18, 1.76 and 3.49 pF), and every limit and our ac gain
aim of 21.5 dB still hold. A wider weight-4 switch alone would take back part of it, but its larger off capacitance
shrinks TRIM2's net step: at 1.5 times the width the estimated step ratio falls from 4.19 to about 3.8, and at twice
the width to about 3.5, outside the row's 3.6 to 4.4. The switches stay as drawn; the function gain aim of 22.0 dB at
tt, which L1 had missed by 0.004 dB, now misses by more, and the pending row gain_target holds the new best.

The mode-change record on the extraction
----------------------------------------

The mode-change record first ran 10 µs of transient at 25 ps steps with a tone at the band centre. On the extraction
of the whole IP 40 ns of it took 30 s (one ngspice thread, 2026-12-24 21:25 UTC), which put one run near two hours,
so its first run went on the schematic netlists, which lack the wiring's capacitance: their tanks sit above the band
at code 100, and its gain after the change to L1 read 20.41 dB against the extraction's 21.70 dB. The record now
holds 6 µs with the pin change at 1 µs, 5 µs after it, more than the slowest settling seen on the schematic (3.7 µs
after EN rises), and runs on the extraction at tt in seven workers. The run started 2026-12-25 02:03 UTC took 73
minutes (``make modes``), and its figures are in the mode-change record. ``records/modes.py --schematic`` still runs
the schematic in about 15 minutes.

The decoder fault's layout hunk after the decoder gained EN
-----------------------------------------------------------

The first clean-clone CI run of commit dd406e0 (2026-12-24 22:20 UTC) ended SIGNOFF FAIL for klaro_lna: the
decoder_l5 fault's patch no longer applied to layout/lna_tank.py, whose decoder had been redrawn with EN in both
NANDs, so the fault could not be planted, and a fault that cannot be planted fails. Every row of the specification
and of our own passed in that run, and the other three faults of klaro_lna were caught. The patch's layout hunk now
takes the L5 switch's gate strap and MPU5's gate off SEL5 and up to SEL1 over Metal3, where the decoder has no
wire; on the patched copy lna_tank's DRC and LVS pass (``signoff run signoff/lna_tank.toml --only drc,lvs``), and
the fault fails gain_l2 at 17.51 dB at ss_hot.

The start-up pull-down fault simulated the unpatched reference
--------------------------------------------------------------

In the clean-clone CI run of commit 229fa3f (2026-12-24 23:09 UTC) the startup_pulldown fault was not caught: its
shutdown figures equalled the clean run's to six digits (0.206 µA at tt). Its build log shows bias_ref's GDS remade
and klaro_lna's not, and its extraction held 926 devices, as many as the unpatched IP, so the benches ran on the
reference with MOFFSU still in place. In the first CI run of dd406e0 the same fault had been caught. The cause of
the missed remake was not found: patched copies of that run's tree, built alone, four at a time under one make
jobserver, and with make -j3, remade klaro_lna's GDS every time. Built so, with MOFFSU gone, the IP draws 131.4 µA
with EN low at tt in every band (``signoff sim signoff/klaro_lna.toml enable --corner tt`` in the copy, started
2026-12-24 about 23:37 UTC). Each fault of klaro_lna.toml now builds with ``make -B netlists layout``, which remakes
every netlist and layout whatever their times, about 26 s a fault.

A fault's extraction on the unpatched layout a second time: KLayout runs sharing one temporary folder
----------------------------------------------------------------------------------------------------------

The clean-clone CI run of commit 068511c (started 2026-12-25 00:08 UTC, 17 minutes 32 seconds) ended SIGNOFF FAIL
for klaro_lna: every row of the specification and of our own passed (57 of 57), and startup_pulldown, startup_cut and
ref_resistor were caught, but decoder_l5 read gain_l2 at 19.914 dB at ss_hot, the clean IP's figure. Its build log
showed every netlist and layout remade (``make -B``), yet the flattened layout that signoff extracted equalled the
clean IP's on every layer (a KLayout XOR of the two flat GDS files, layer by layer, found no difference). The same
fault planted alone on a fresh clone (``signoff run signoff/klaro_lna.toml --only faults`` under ``make -j3``) read
17.506 dB at ss_hot and was caught.

The next CI run (commit 6f24779, whose fault builds first removed the copy's build/gds) named the cause: a build
failed with "no GDS from layout/lna_core.py", and KLayout's log held ``FileNotFoundError: /tmp/pnpMPA_code_pre.py``
from the kit's PCell library. That library writes each PCell module, preprocessed, to the temporary folder under a
fixed name, loads it and removes it. signoff runs a fault's build with TMPDIR=/tmp, four faults build side by side,
and two KLayout runs that start together remove each other's file; the one that fails loses its PCell library in
KLayout's start-up macro, skips our script and exits 0, so the GDS copied in from before the patch stood. That is
how startup_pulldown in the run of 229fa3f and decoder_l5 in the run of 068511c ran on unpatched layouts. Eight
copies built side by side five times with TMPDIR=/tmp (``make -j2 -B layout`` in each, 2026-12-25 01:10 UTC) left
KLayout logs with that error in every round, and every build exited 0; with the fix, the same 40 builds left none. Each KLayout run of the Makefile now has a temporary folder of its own
under build/tmp, the old GDS is removed before the run, and an ERROR in KLayout's log fails the cell.
