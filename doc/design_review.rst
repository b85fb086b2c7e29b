Design review
=============

The plan was read against the requirements before any design work, by reviewers with no part in it. They worked
concrete cases by hand and from the kit and ngspice sources, without circuit simulation. A second reading of the plan
later added two cases on layout and extraction (rows 9 and 10). Each case below held for the plan. The last column
names the test or run that covers it now. "The sign-off run" is the whole CI run of commit a28791b on 2026-12-24 on
a clean clone, which simulates one extraction of the whole IP at every corner. Rows 20 and 22 to 26 came with the
third band, the enable and the trim, and name the runs they cite.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ngspice adds the nominal-temperature offset to a resistor's temp, so a source resistor at temp=16.85 makes
       the noise of 317 K and a true 3.72 dB NF reads 3.50 dB.
     - serious
     - The source resistor is noiseless (noisy=0) and F = 1 + vn²/(4·k·290 K·50 Ω) with vn referred to the EMF.
     - The NF measurement test, where a plain 50 Ω resistor at T reads 1 + T/290 (3.09 dB at 27 C, 3.49 dB at 85 C).
   * - 2
     - Gain is Qt·Lt/(2·Ls) once matched, and with Lt 3.2 nH and Ls 1.0 nH ss_hot falls to 17.2 to 17.6 dB.
     - serious
     - Ls 0.9 nH and Lt 3.8 nH (Lt/Ls of 4.2), tt target 21.5 dB.
     - The ac bench at ss_hot in both bands (gain_l2, gain_l1).
   * - 3
     - The kit's rfmode=1 adds 40 Ω of gate resistance per instance that fingers do not divide. A single M1 gives
       NF 3.75 dB in L2. rfmode=0 gives none, and extraction drops rfmode.
     - serious
     - M1 is 20 repeated rfmode=1 instances, 2 Ω in parallel. The extracted run must carry the same resistance or
       list the difference.
     - The noise bench, which prints the gate-resistance share of the output noise: 9.1% in L2 and 10.2% in L1 at
       tt on the schematic (``signoff sim signoff/klaro_lna.toml noise --corner tt --schematic``, 2026-12-24
       09:00 UTC), 2.3% and 2.0% on the extraction (the sign-off run). The datasheet lists the difference as an NF
       margin.
   * - 4
     - With the start-up cut, M1 carries under 1 µA at 30 and 100 µs, so a plain settle figure reads 0%. A PWL
       supply with no dc value solves the operating point at 0 V.
     - serious
     - The settle figure reads 100% when the end current lies outside 0.4 to 2.5 times the band's design current.
       The supply is dc {vdd} with its PWL ramp.
     - The startup_cut planted fault, which must fail settle_l2, and the settle measurement test.
   * - 5
     - A transient written as .tran 20p 100u steps at 20 ps, 5·10⁶ steps a run, hours of CPU.
     - serious
     - Every transient states its maximum step: 20 ns in startup, 20 ps in function, 10 ps in iip3.
     - A whole CI run with each bench's time read from the sign-off logs.
   * - 6
     - Rg of 100 kΩ with a 100 pF board DC block holds M1's gate 75 mV short at 30 µs.
     - minor
     - Rg is 20 kΩ and Cm 47 pF, so Rg·(Cm + Ctot) is about 1 µs.
     - startup at ss_cold in L1.
   * - 7
     - A 700 µm tank switch leaks about 14 µA at ff, 85 C and 1.08 V in L1, so a 100 kΩ pull-up lets the node fall
       to 0 V and the off switch shunts the L1 tank.
     - minor
     - Each switch node is pulled up in L1 by a PMOS that the local BAND inverter turns on.
     - The crossing run at ff, 85 C, 1.08 V outside CI (schematic, operating point of the ac deck): both switch nodes
       within 22 mV of VDD in L1.
   * - 8
     - The Cgs rule left out the off Cext branch, and the tank bank the series off capacitance of its switch.
     - minor
     - Gate load in L1 of 0.85·Ctot(L1) or less at ff_cold, and both banks sized with the off switch in series.
     - The ac bench in both bands at every corner.
   * - 9
     - The rows held to the extracted circuit (gain, NF, S11, K, B1, model error) run in the configuration of kind
       models, which judges schematics. Once a block is drawn its wire load goes to zero, so a run could see
       neither estimated nor extracted wiring (0.3 pF more at OUT detunes L1 by about 5% and 2 dB).
     - serious
     - The ac, noise, sp and model benches must load the extracted netlists of every drawn block, and a wire load
       is zeroed only in runs that use that extraction. Until then these rows are judged on schematics with
       estimated wire loads, which the pending list says.
     - lna_core is listed with its layout key in klaro_lna.toml, so every bench of the sign-off run simulates its
       extraction. Only the loads outside the core (RFIN, SRC and OUT to their pads, IREF) stay as estimates.
   * - 10
     - Three blocks drawn apart leave the OUT, VG and VCAS routes in no layout, so they are never checked, extracted
       or simulated, and coupling from OUT to RFIN is missed.
     - serious
     - A core layout places and routes the three blocks and passes DRC, LVS and extraction, and its netlist serves
       the extracted rows. The estimated loads on the wires between blocks stay until then.
     - signoff/lna_core.toml: DRC, LVS and extraction of the assembled core, and its isolation rows from OUT to
       RFIN at every corner. The planted fault out_over_rfin lays an OUT strap over RFIN and must fail
       isolation_l1.

Second round
------------

After the first circuit met every row on schematics, the plan gained the core level, a configuration of kind analog
for each drawn cell, the loop stability row and a model fitted from block runs. One reviewer read the changed plan
with small ngspice and KLayout trials. The numbers follow the review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - Read on M1's current, the loop's ringing near 100 MHz passes Rg into Cm and Ctot, a low-pass near 1 µs. A
       VG step with 25% overshoot reached M1's gate with none.
     - serious
     - The loop row reads VG ahead of Rg after a current step with an edge faster than the loop.
     - The loop bench: 2 µA into VG with a 1 ns edge, 0.1 ns steps, at every corner in both states (sign-off run),
       and the loop measurement tests with a known second-order overshoot.
   * - 10
     - If the level above included lna_core.spice, the model deck would define lna_core twice. ngspice keeps the
       first and only warns.
     - serious
     - klaro_lna.spice includes no file, and the model command fails on any "redefinition of .subckt".
     - klaro_lna.spice includes no file. The model bench's decks include $SIGNOFF_NETLIST before it, and the model
       command fails on any ngspice error or "redefinition of .subckt" in a log. Its tests plant the wrong include
       order in a small deck and expect the failure, and check the include order of every model deck.
   * - 11
     - signoff gives each extracted M1 finger the RF model, so the 40 Ω term is shared among all fingers and the
       extracted NF is optimistic.
     - minor
     - Cext tuned on the extraction. The gate-resistance share printed on both netlists and the difference listed.
     - The noise bench on both netlists. The datasheet lists the difference as an NF margin (0.31 dB in L2,
       0.38 dB in L1): 2.3% and 2.0% extracted in the sign-off run, 9.1% and 10.2% on the schematic
       (``signoff sim signoff/klaro_lna.toml noise --corner tt --schematic``, 2026-12-24 09:00 UTC).
   * - 12
     - Extraction has no wire resistance. 1 Ω in SRC moves the L2 input reactance by about 7 Ω, and each ohm in
       series with the switched tank plate costs about 0.34 dB of L2 gain.
     - minor
     - SRC, the gate feed, the switch returns and OUT drawn wide, with their resistance estimated from squares.
     - The WIRE RESISTANCE tables at the end of each layout script: SRC 0.066 Ω from its pad to M1's sources,
       Cext switch return 0.114 Ω, tank switch return 0.133 Ω, OUT 0.063 Ω in lna_input, 0.020 Ω in lna_tank and
       0.010 Ω across the core.
   * - 13
     - A 5,000-step transient took 27.4 s with M1 as 160 extracted fingers against 3.5 s as 20 instances.
     - minor
     - The CI table has an extracted column and the first whole run on the extracted core is timed.
     - The first clean-clone runs took 26.6 and 32.7 minutes, because the extracted IIP3 transient (12 minutes)
       started behind the 14 start-up transients. With KLU in the transient decks (20 to 30% faster, same
       figures) and the configurations and tests run side by side, the run of commit e6ec561 took 23.0 minutes
       with the model bench and its fault included. The sign-off run on the whole drawn IP, nine configurations
       side by side, took 17.6 minutes.
   * - 14
     - Once lna_core has its layout key, the iip3 bench runs on the extraction, while the row's reason named a
       schematic run.
     - minor
     - The locked reason says which netlist serves when.
     - The README names the extracted run behind the IIP3 figures.
   * - 15
     - A circuit fault moves the model and the transistors together, so a refit hides it from the model rows.
     - minor
     - The model bench prints the model's own peak gain and frequency, and the fault fails a row the refit cannot
       follow.
     - The fault ref_resistor (R1 of bias_ref at half its width) moved the model's own peak gain by -2.3 dB (L2)
       and -2.5 dB (L1) at tt while gain_err stayed under 0.04 dB, in the record on the extracted core with bias_ref
       as a schematic (doc/failures.rst). It fails gain_l2 at ss_hot in every sign-off run, 17.73 dB on the whole
       extracted IP.

Third round
-----------

After the specification was signed off, the plan gained the whole IP as one drawn cell (bias_ref drawn, RFIN and SRC
pads with ESD junctions in the match), a measured reference spread and a third band. One reviewer read the changed
plan with small ngspice decks on stand-ins for the parts not drawn yet. Rows 16 to 26 are covered below; rows 22 to
24 came with the enable and the trim, and EN enters lna_input and lna_tank too, beyond the plan's port table, because
their switch decoders drive every switch gate high when it is low.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - A reference that follows the kit's mobility and resistor corners runs 0.70 to 1.36 of its tt current, and
       with the pads in the ss_hot function gain keeps little margin.
     - serious
     - IREF's spread is measured over the kit's global statistical models for today's reference and the textbook
       one, the whole amplifier runs at each one's ±3σ, and the reference with the most margin stays. Lt goes to
       4.0 nH and Ls to 0.95 nH.
     - doc/spread.rst (``make spread``): σ/mean of 4.85% for today's reference and 4.32% for the textbook one at
       27 C, but the textbook one falls to 0.57 of tt at ss_cold, so today's stays. At ±3σ no row fails, and supply
       power gives first (6.63 mW at tt +3σ). function_l2 and function_l1 at ss_hot in the sign-off run.
   * - 17
     - Side-by-side RFIN and SRC bond wires couple with k near 0.45, and the real part becomes gm·(Ls - M)/Ctot:
       S11 -9.7 dB at tt at k = 0.3.
     - serious
     - The pads sit on perpendicular edges (RFIN west, SRC south) so the wires leave at right angles. The board
       cell couples the RFIN wire to Ls by k (default 0), and the datasheet states the bonding rule.
     - doc/coupling.rst (``make coupling``): the limits hold up to k = 0.1 at tt and ff_cold, and S11 reads
       -9.3 dB at tt and -7.8 dB at ff_cold at k = 0.2.
   * - 18
     - The kit's antenna diodes simulate as a noisy 4 to 5 kΩ shunt (pad Q near 2, NF +0.24 and +0.41 dB).
     - minor
     - The ESD junctions are the drains of a gate-grounded NMOS and a gate-to-VDD PMOS, which the extraction and
       the transistor models carry.
     - rfin_pad's rows: 84.5 fF at tt (89.3 fF at ss_hot) and Q above 4·10⁵ in both bands. The noise bench on the
       whole extracted IP: NF 0.82 and 1.15 dB at tt.
   * - 19
     - With klaro_lna the listed drawn cell, model decks that include design/klaro_lna.spice after the extracted
       netlist define it twice, and the model command fails on the redefinition.
     - minor
     - The model decks include $SIGNOFF_NETLIST alone. The redefinition check stays.
     - The test that no model deck includes design/klaro_lna.spice, and model_l2 and model_l1 on the whole
       extracted IP in the sign-off run.
   * - 20
     - The decoder fault as first written, a NAND with its inputs swapped, changes no pin state, because a NAND is
       symmetric, so its [[fault]] entry would fail.
     - minor
     - The slip drives lna_tank's L5 switch and its pull-up from the first element's decode in place of SEL5, which
       leaves the L5 plate on in L2.
     - The decoder_l5 fault (tests/faults/decoder_l5.patch, schematic and layout alike), caught by gain_l2 at
       17.51 dB at ss_hot in the clean-clone CI run of commit dc41216. lna_tank's bank_c_l2 leaves its window at the
       ss corners too.
   * - 21
     - A wider MN2 starts the reference without its start-up at 85 C, which would hide the start-up fault.
     - minor
     - A changed reference sizes RB against MN2's leakage. The reference did not change.
     - startup_cut at every corner of the sign-off run. Outside CI the drawn reference with its start-up cut still
       starts at ff, 85 C (23.0 µA at 1.32 V), which doc/failures.rst records and the pending list holds.
   * - 22
     - With Cm at 100 pF, inside the old range, the wake-up after EN rises misses 2% at 10 µs (11.9 µs at tt,
       13.4 µs at ss_hot).
     - serious
     - Cm 33 to 47 pF, and Rg·(Cm + Ctot) of 1.2 µs or less at res wcs. The board keeps Cm at 47 pF, which with
       Rg at 21.7 kΩ (res wcs) and Ctot near 1.2 pF gives 1.05 µs.
     - The enable bench's wake rows in the clean-clone CI run of commit dc41216: 10 µs after EN rises the stage
       current lies 0.151% or less from its final value at the four CI corners in every band, and first stays within
       2% after 5.13 to 7.13 µs. The board keeps Cm at 47 pF.
   * - 23
     - With EN low, bias_mirror's IREF net floats near 0.9 V and copies leakage into the VG and VCAS pull-downs,
       and an off switch across its on pull-up leaks 1.5 µA at ff, 85 C.
     - serious
     - EN low pulls IREF to VDD and drives every band and trim switch gate high.
     - The enable bench's shutdown rows in the clean-clone CI run of commit dc41216: 0.061 to 0.376 µA at the four
       CI corners. The startup_pulldown fault (the start-up node without its EN pull-down) fails shutdown_l2 at 67.3
       to 235.8 µA. At the crossing ff, 85 C, 1.08 V the shutdown current reads 1.69 to 1.70 µA (doc/crossings.rst),
       over our 1 µA, near the 1.5 µA that the finding expected there; the pending list holds it.
   * - 24
     - A 0.12 pF weight-1 trim plate leaves L5's centre about 0.25 dB under the tank's peak at ff_cold.
     - minor
     - Weight-1 plate of about 0.18 pF at Lt = 4.0 nH (0.16 pF at 4.6 nH), the net step stated as the plate less
       its off branch.
     - The weight-1 plate is an 11 µm square unit, whose net step is 0.137 pF at tt, under the 0.16 pF named here,
       and three steps upward still reach L5's centre at ff_cold: trim_distance_l5 at ff_cold in the clean-clone CI
       run of commit dc41216 reads 0.006 dB at the best code 111, and every band and corner 0.034 dB or less
       against our 0.3 dB.
   * - 25
     - L5 at 1.095 of L2's transconductance draws about 6.5 mW at tt, 7.4 mW at IREF's +3σ.
     - minor
     - L5's budget is 6.3 mW at tt. The longer Ls (1.12 nH) raised the real part, so branch C adds only 2 units
       to L2's 42, and the L5 Cext plate was left out (doc/failures.rst).
     - power_l5 in the clean-clone CI run of commit dc41216: 6.05 mW at tt. doc/spread.rst (``make spread``, run
       of 2026-12-24 17:34 UTC) reads 6.92 mW in L5 at tt at IREF's +3σ, and no row fails at ±3σ.
   * - 26
     - The CI time estimate started from one fast run, and L5, the enable and the trim add about 86 CPU minutes.
     - minor
     - The whole-amplifier benches were cut before the new ones are added. function and iip3 integrate
       trapezoidally, and iip3 steps 20 ps in place of 10 ps, which moved its figures by 0.03 dB or less and halved
       its time (doc/failures.rst). The start-up record ends at 60 µs in place of 100 µs: read at 60 µs, the
       100 µs records of 2026-12-24 16:40 UTC at tt gave the same settle and power to four digits. The loop record
       ends at 200 ns in place of 300 ns, and its overshoot stays 0 in every band.
     - The clean-clone CI run of commit dc41216, with L5, the enable and the trim, took 16 minutes 56 seconds;
       that of commit 4a812b8, whose sp bench sweeps 400 points a decade in place of 40, took 21 minutes 55
       seconds with every figure of the results table the same (README). Run alone on the extraction, the sp
       bench took 35 s at the four corners against 26 s at 40 a decade (2026-12-25). The rest of the difference
       was not traced.
