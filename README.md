# klaro-lna

klaro-lna is a multi-band GNSS low-noise amplifier on IHP SG13G2. It amplifies GPS L5 (1176.45 MHz, shared with
Galileo E5a and BeiDou B2a), GPS L2 (1.2276 GHz) or GPS L1 (1.57542 GHz), chosen by the static pins BAND and L5,
from one 1.2 V supply through one fixed off-chip input match, and drives the transconductor of the next mixer. Each
band has its own extra gate-source capacitance and its own bias current, so every band is matched with the same
off-chip Lg, Ls and Cm. EN powers the IP down, and a 3-bit code on TRIM0 to TRIM2 trims the load tank against the
MIM corner. The IP is drawn as one cell, 275 × 479 µm, with its own RFIN and SRC bond pads and their ESD junctions
in the match. The datasheet is doc/datasheet.rst.

```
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
```

| figure (limit), L2 / L1 / L5 | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| gain from the EMF (≥ 18 dB) | 21.82 / 21.74 / 22.19 | 20.74 / 21.50 / 21.01 | 19.91 / 20.81 / 20.18 | 21.60 / 21.64 / 21.75 |
| tone gain in a transient (≥ 18 dB) | 21.81 / 21.71 / 22.18 | 20.64 / 21.38 / 20.92 | 19.82 / 20.69 / 20.09 | 21.68 / 21.70 / 21.83 |
| NF, worst in band (≤ 3.5 dB) | 0.89 / 1.17 / 0.85 | 0.73 / 0.90 / 0.68 | 1.17 / 1.36 / 1.10 | 0.66 / 0.94 / 0.63 |
| S11, worst in band (≤ -10 dB at tt, ≤ -8 dB) | -15.8 / -15.4 / -15.1 | -18.8 / -19.9 / -21.7 | -17.4 / -20.3 / -18.2 | -14.8 / -12.7 / -12.7 |
| K, lowest 0.1 to 10 GHz (> 1) | 5.75 / 3.99 / 5.43 | 7.23 / 4.40 / 6.86 | 6.90 / 4.00 / 6.61 | 5.05 / 4.07 / 4.69 |
| B1, lowest 0.1 to 10 GHz (> 0) | 0.059 / 0.054 / 0.055 | 0.068 / 0.061 / 0.064 | 0.080 / 0.072 / 0.075 | 0.048 / 0.045 / 0.045 |
| bias settle 20 µs after the ramp (≤ 5%) | < 1e-6 | < 2e-6 | < 6e-6 | < 1e-7 |
| VG overshoot after a 2 µA step (≤ 10%) | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 |
| supply power (≤ 7.2 mW at tt) | 5.79 / 3.14 / 6.05 | 4.99 / 2.69 / 5.22 | 5.24 / 2.83 / 5.47 | 6.31 / 3.41 / 6.60 |
| model peak gain against the transistors (≤ 1 dB) | 0.006 / 0.020 / 0.015 | 0.122 / 0.174 / 0.121 | 0.136 / 0.200 / 0.134 | 0.160 / 0.150 / 0.172 |
| IIP3, two tones of -35 dBm (≥ -15 dBm at tt, stretch) | -2.7 / -5.4 / -3.3 | | | |
| shutdown supply current, EN low 10 µs (≤ 1 µA, our own) | 0.206 | 0.061 | 0.338 | 0.376 |
| stage current 10 µs after EN rises, off its final value (≤ 2%, our own) | 0.027 / 0.042 / 0.027 | 0.083 / 0.117 / 0.082 | 0.091 / 0.151 / 0.089 | 0.008 / 0.012 / 0.008 |
| centre gain at the best trim code (≥ 18 dB, our own) | 21.82 / 21.74 / 22.19 | 21.83 / 22.30 / 22.22 | 21.06 / 21.75 / 21.41 | 22.54 / 21.97 / 22.85 |
| that gain under its tank's peak (≤ 0.3 dB, our own) | 0.004 / 0.034 / 0.000 | 0.006 / 0.006 / 0.000 | 0.001 / 0.000 / 0.002 | 0.022 / 0.009 / 0.006 |
| IIP3 from the swept two-tone's 3:1 line (records) | -4.2 / -5.3 / -5.3 dBm | | | |
| input 1 dB compression (records) | -17.8 / -17.8 / -18.3 dBm | | | |

```
make check      # the test command: tests, rule script and signoff run on every configuration in signoff/
make sim        # every bench of the whole amplifier at tt, side by side, without mismatch samples
make records    # long records on the model and the transistors, outside CI, into doc/records.rst
make modes      # BAND, L5 and EN changed at run time, outside CI, into doc/modes.rst
make touchstone # the two-port per band and corner, into build/touchstone/
make lef        # the LEF abstract, into build/lef/klaro_lna.lef
```

The table comes from one clean-clone run of `.ci/run` (commit 4a812b8, 2026-12-25), which took 21 minutes 55 seconds
on this machine's 8 cores and in which every configuration ended SIGNOFF PASS, every planted fault caught. Every bench
runs on one Magic extraction of the whole IP (capacitance only), pads and bias_ref included, so no row is met on a
schematic, and every row of the specification is measured at the default trim code 100. Ten mismatch samples at tt
kept gain within 21.45 to 22.36 dB and S11 at or below -14.4 dB in every band. The datasheet's full tables
(doc/results.rst) come from the same run. The two rows marked records, the datasheet's curves and its linearity
figures come from the records run of 2026-12-24 17:13 UTC on the transistors and the model (doc/records.rst), made
before the enable and the trim, where the model's 1 dB point and IIP3 both lie within 1 dB of the transistors' in
every band. doc/spread.rst, doc/coupling.rst, doc/crossings.rst, doc/modes.rst and doc/failures.rst name their own
runs.

Our own aims beyond the limits are met but one, after three recorded attempts (doc/failures.rst): S11 reads -15.1 dB
or lower at tt and -12.7 dB or lower at every corner in every band, and the ac gain at tt is 21.74 dB or more against
the plan's 21.5 dB, but the function bench's gain at tt reads 21.81 dB in L2 and 21.71 dB in L1 (22.18 dB in L5)
against the 22.0 dB that we aim at. It had missed by 0.004 dB in L1 before the trim, whose weight-4 branch, in the
bank at the default code, lowers the bank Q. That miss stands in signoff/pending.

## Bands

| BAND | L5 | band | centre | M1 current at tt | supply power at tt |
|---|---|---|---|---|---|
| 0 | 0 | L2 | 1227.6 MHz | 4.63 mA | 5.79 mW |
| 1 | 0 | L1 | 1575.42 MHz | 2.47 mA | 3.14 mW |
| 0 or 1 | 1 | L5 | 1176.45 MHz | 4.84 mA | 6.05 mW |

The board is one set for all three bands: Cm 47 pF, Lg 13.23 nH (its last 0.9 nH the RFIN bond wire) and Ls 1.12 nH
at Q 30, Lt 4.6 nH at Q 8. The RFIN and SRC bond wires must leave the IP at right angles: two wires side by side
couple and take the mutual inductance from Ls (doc/coupling.rst).

## Modes

EN at 0 powers the IP down: every bias node is pulled to its off rail and every band and trim switch gate is driven
high, so the supply draws only leakage. When EN rises, the reference restarts and M1's gate charges through Rg into
Cm. TRIM0 to TRIM2 trim the load tank against the MIM corner; at each CI corner the trim search (measure/trim.py)
takes the code with the highest centre gain. From the CI run above:

| figure, L2 / L1 / L5 | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| supply current, EN low for 10 µs | 0.206 µA | 0.061 µA | 0.338 µA | 0.376 µA |
| time until the stage current stays within 2% after EN rises (µs) | 5.79 / 6.15 / 5.78 | 6.63 / 6.93 / 6.62 | 6.65 / 7.13 / 6.63 | 5.13 / 5.39 / 5.13 |
| best trim code, TRIM2 TRIM1 TRIM0 | 100 / 100 / 100 | 010 / 011 / 010 | 010 / 011 / 010 | 110 / 101 / 111 |
| centre gain at the default code 100 (dB) | 21.82 / 21.74 / 22.19 | 20.74 / 21.50 / 21.01 | 19.91 / 20.81 / 20.18 | 21.60 / 21.64 / 21.75 |
| centre gain at the best code (dB) | 21.82 / 21.74 / 22.19 | 21.83 / 22.30 / 22.22 | 21.06 / 21.75 / 21.41 | 22.54 / 21.97 / 22.85 |

The trim gives back 0.8 to 1.2 dB at the ss and ff corners. At the crossing ff, 85 C, 1.08 V, outside the CI
corners, the shutdown current reads 1.69 to 1.70 µA, over our 1 µA (doc/crossings.rst, signoff/pending). A receiver
finds its code with a tone at test time or from the peak of its own noise spectrum (datasheet, Finding the trim
code). BAND, L5 and EN changed at run time, with the time until the gain settles within 0.5 dB, are in
doc/modes.rst (`make modes`, run on the extraction at tt, started 2026-12-25 02:03 UTC): 1.4 to 1.6 µs between L1
and L2 or L5, 0.02 µs or less between L2 and L5, 3.5 µs after EN rises and 0.4 µs after it falls.

## Pins

| pin | kind | function |
|---|---|---|
| RFIN | bond pad, west edge | M1 gate, after the off-chip Lg, whose last 0.9 nH is the bond wire |
| SRC | bond pad, south edge | M1 source, to the bond wire Ls; its wire must leave at right angles to RFIN's |
| OUT | TopMetal1, east edge | cascode drain and tank node, to Lt and the mixer |
| BAND | Metal2 | 0 selects L2, 1 selects L1 |
| L5 | Metal4 | 1 selects L5 whatever BAND is |
| EN | Metal4 | 1 runs the IP, 0 powers it down; may change at run time |
| TRIM0, TRIM1, TRIM2 | Metal2, south edge | tank trim code, TRIM2 the most significant; static; 100 is the default, at which every row is measured |
| VDD | Metal4 | 1.2 V |
| VSS | Metal3 | ground, one net with the substrate, tied to the board's ground with no series inductance (datasheet, Operating conditions) |

## Planted faults

Each fault is a patch in tests/faults that signoff applies to a copy before it reruns the row named.

| fault | slip | caught by, in the run above |
|---|---|---|
| startup_cut | bias_ref's start-up device drains an open node in place of the mirror gate, in the schematic and the layout | settle_l2: 100% at every corner |
| ref_resistor | R1 of bias_ref drawn 1 µm wide in place of 2 µm, in the schematic and the layout | gain_l2: 17.78 dB at ss_hot; bias_ref's own iref row catches it too (10.7 to 11.7 µA against 18.8 µA) |
| decoder_l5 | lna_tank's L5 switch and pull-up driven from the L2 plate's decode in place of L5's, in the schematic and the layout, which leaves the L5 plate on in L2 | gain_l2: 17.51 dB at ss_hot |
| startup_pulldown | bias_ref's start-up node without its EN pull-down, in the schematic and the layout, so that the start-up lifts the reference while EN is low | shutdown_l2: 67.3 to 235.8 µA at the four corners |
| trim_weight4 | lna_tank's weight-4 trim plate drawn at the weight-1 plate's size, in the schematic and the layout | lna_tank's trim_ratio_2: 0.72 to 0.74 against 3.6 to 4.4 |
| out_over_rfin | an OUT strap on TopMetal2 laid over lna_input's RFIN gate bus, which passes DRC and LVS | lna_core's isolation_l1: -29.3 to -28.4 dB |
| rfin_pad_stack | the RFIN pad drawn with the bondpad PCell's default stack down to Metal1, with no room for the shield, which passes DRC and LVS | rfin_pad's pad_c_l1: 112.6 to 121.7 fF against 100 fF at every corner |

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the design machines and is the project's
sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item
is on the pending list, signoff/pending, which CI prints.

`.ci/run` checks the tools (make, xschem, ngspice, KLayout, OpenVAF, signoff, python3, rsync), builds the netlists,
layouts, the model and a Python environment under build/venv, calls `make check`, and prints signoff/pending. The PDK
is read from PDK_ROOT (default /opt/pdk).

| command | what it does |
|---|---|
| `make check` | the measurement, model-fit and rule tests, the rule script on every drawn GDS, and `signoff run` whole on every configuration in signoff/, side by side |
| `make sim` | every bench of the whole amplifier at tt, side by side and without mismatch samples, printing each figure |
| `make records` | gain and S11 from 0.1 to 10 GHz, noise figure, one-tone compression and a swept two-tone on the model at tt and ss_hot in every band, with transistor points at tt |
| `make plots` | the datasheet's curves from the last records run (installs matplotlib from doc/requirements.txt) |
| `make layout`, `make pictures` | the KLayout scripts into build/gds/, and a PNG of each drawn cell under doc/ |
| `make crossings` | the shortest benches at the crossings of the corner ranges, outside CI (doc/crossings.rst) |
| `make spread` | bias_ref over 50 draws of the kit's statistical models at three temperatures against the textbook reference, and the whole amplifier at each one's ±3σ, outside CI (doc/spread.rst) |
| `make coupling` | the ac bench with the RFIN and Ls bond wires coupled at k = 0.1 and 0.2, outside CI (doc/coupling.rst) |
| `make modes` | BAND and L5 stepped between the bands and EN toggled at run time with a tone at the band centre, the time until the gain settles within 0.5 dB, outside CI (doc/modes.rst) |
| `make touchstone` | the sp bench at the four CI corners, each band's two-port into build/touchstone/klaro_lna_BAND_CORNER.s2p |
| `make lef` | the LEF abstract of klaro_lna from its GDS (layout/lef.py) into build/lef/, which klaro_lna_layout.toml names for signoff's lef check |

## Layout of the repository

| folder | contents |
|---|---|
| design/ | xschem schematics and symbols of the leaf cells and the two pads; lna_core.spice and klaro_lna.spice, the levels above, written by hand |
| layout/ | one KLayout script per drawn cell with its wire-resistance estimate, the shared drawing helper, the rule script, the picture script and the LEF writer |
| model/ | the Verilog-A model and its subcircuit at the IP's pins |
| records/ | the scripts and decks of the records outside CI: long records, spread, coupling, crossings and mode changes |
| benches/ | one ngspice deck per bench, the trim search's deck (benches/trim), the model bench's fixtures (benches/model), the pin drive, the board parts, tank inductor and mixer load |
| measure/ | the Python measurements that the benches run, and the model fit |
| signoff/ | one configuration of kind analog per drawn cell (lna_input, lna_tank, bias_mirror, lna_core, bias_ref, rfin_pad, src_pad, and klaro_lna_layout for the whole IP), klaro_lna.toml for the whole amplifier's rows, the locked limits copies and the pending list |
| tests/ | tests of the measurements, the model fit, the netlists and the rule script; the planted faults in tests/faults |
| doc/ | datasheet, records, spread, coupling and mode-change records, design review, design failures, crossings, plots and layout pictures, with their generators |
