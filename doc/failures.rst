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
