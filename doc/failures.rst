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
