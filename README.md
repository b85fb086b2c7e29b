# klaro-lna

klaro-lna is a multi-band GNSS low-noise amplifier on IHP SG13G2. It amplifies GPS L5 (1176.45 MHz, shared with
Galileo E5a and BeiDou B2a), GPS L2 (1.2276 GHz) or GPS L1 (1.57542 GHz), chosen by the static pins BAND and L5, from
one 1.2 V supply through one fixed off-chip input match, and drives the transconductor of the next mixer. Each band
has its own extra gate-source capacitance and its own bias current, so every band is matched with the same off-chip
Lg, Ls and Cm. The IP is drawn as one cell, 273 × 479 µm, with its own RFIN and SRC bond pads and their ESD junctions
in the match. The datasheet is doc/datasheet.rst.

```
    board                              klaro_lna                                  next stage
                              +------------------------------------------------+
    EMF -50R-Cm-Lg--bond--RFIN|--> rfin_pad: pad over a VSS shield, ESD        |
                              |    junctions to VSS and VDD                    |
                              |      --> lna_input: M1/M2 cascode, Cext plate, |--- OUT ---+--- mixer Gm
                              |          switch, Rg from VG                    |           |
     GND --Ls--bond--------SRC|<-- src_pad: pad over a VSS shield, ESD         |   lna_tank: MIM bank,
                              |    junction to VDD                             |   L2 and L5 plates
                              |    bias_mirror: cascode source with branches   |           |
                              |    A, B and C, low-voltage cascode mirror      |       Lt to VDD
                              |      ^ IREF                                    |
                              |    bias_ref: beta multiplier with start-up     |
                              |    BAND, L5 --> a decoder in each block        |
                              +------------------------------------------------+
```

| figure (limit), L2 / L1 / L5 | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| gain from the EMF (≥ 18 dB) | 22.04 / 22.04 / 22.49 | 20.86 / 21.69 / 21.20 | 20.06 / 21.05 / 20.37 | 21.66 / 21.75 / 21.86 |
| tone gain in a transient (≥ 18 dB) | 22.03 / 22.00 / 22.48 | 20.75 / 21.55 / 21.10 | 19.96 / 20.91 / 20.28 | 21.74 / 21.82 / 21.95 |
| NF, worst in band (≤ 3.5 dB) | 0.89 / 1.18 / 0.84 | 0.73 / 0.90 / 0.68 | 1.16 / 1.36 / 1.09 | 0.66 / 0.94 / 0.63 |
| S11, worst in band (≤ -10 dB at tt, ≤ -8 dB) | -15.8 / -15.4 / -15.0 | -18.9 / -20.6 / -22.1 | -17.6 / -22.1 / -18.6 | -14.7 / -12.5 / -12.5 |
| K, lowest 0.1 to 10 GHz (> 1) | 5.09 / 2.11 / 4.73 | 6.39 / 1.93 / 5.99 | 6.14 / 2.09 / 5.85 | 4.44 / 2.07 / 4.02 |
| B1, lowest 0.1 to 10 GHz (> 0) | 0.043 / 0.011 / 0.042 | 0.049 / 0.008 / 0.047 | 0.058 / 0.010 / 0.056 | 0.035 / 0.012 / 0.034 |
| bias settle 20 µs after the ramp (≤ 5%) | < 1e-6 | < 2e-6 | < 5e-6 | < 1e-7 |
| VG overshoot after a 2 µA step (≤ 10%) | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 |
| supply power (≤ 7.2 mW at tt) | 5.79 / 3.14 / 6.05 | 4.99 / 2.69 / 5.22 | 5.24 / 2.83 / 5.47 | 6.31 / 3.41 / 6.60 |
| model peak gain against the transistors (≤ 1 dB) | 0.006 / 0.024 / 0.015 | 0.110 / 0.170 / 0.110 | 0.123 / 0.202 / 0.123 | 0.150 / 0.142 / 0.164 |
| IIP3, two tones of -35 dBm (≥ -15 dBm at tt, stretch) | -2.2 / -6.3 / -3.5 | | | |
| IIP3 from the swept two-tone's 3:1 line (records) | -4.2 / -5.3 / -5.3 dBm | | | |
| input 1 dB compression (records) | -17.8 / -17.8 / -18.3 dBm | | | |

```
make check      # the test command: tests, rule script and signoff run on every configuration in signoff/
make sim        # every bench of the whole amplifier at tt, side by side, without mismatch samples
make records    # long records on the model and the transistors, outside CI, into doc/records.rst
```

The table comes from one clean-clone run of `.ci/run` (commit 83afb98, 2026-12-24), which took 19 minutes 13 seconds
on this machine's 8 cores and in which every configuration ended SIGNOFF PASS. Every bench runs on one Magic
extraction of the whole IP (capacitance only), pads and bias_ref included, so no row is met on a schematic. Ten
mismatch samples at tt kept gain within 21.74 to 22.66 dB and S11 at or below -14.2 dB in every band. The
datasheet's full tables (doc/results.rst) come from the same run. The two rows marked records, the datasheet's curves
and its linearity figures come from the records run of 2026-12-24 17:13 UTC on the transistors and the model
(doc/records.rst), where the model's 1 dB point and IIP3 both lie within 1 dB of the transistors' in every band.
doc/spread.rst, doc/coupling.rst, doc/crossings.rst and doc/failures.rst name their own runs. `make sim` took 6 minutes (356 s)
on the idle machine once `make all` had built the netlists, layouts and model.

Our own aims beyond the limits are met but one, after three recorded attempts (doc/failures.rst): S11 reads -15.0 dB
or lower at tt and -12.5 dB or lower at every corner in every band, and the ac gain at tt is 22.04 dB or more, but
the function bench's gain at tt reads 21.996 dB in L1 against the 22.0 dB that we aim at. That miss stands in
signoff/pending.

## Bands

| BAND | L5 | band | centre | M1 current at tt | supply power at tt |
|---|---|---|---|---|---|
| 0 | 0 | L2 | 1227.6 MHz | 4.63 mA | 5.79 mW |
| 1 | 0 | L1 | 1575.42 MHz | 2.47 mA | 3.14 mW |
| 0 or 1 | 1 | L5 | 1176.45 MHz | 4.84 mA | 6.05 mW |

The board is one set for all three bands: Cm 47 pF, Lg 13.23 nH (its last 0.9 nH the RFIN bond wire) and Ls 1.12 nH
at Q 30, Lt 4.6 nH at Q 8. The RFIN and SRC bond wires must leave the IP at right angles: two wires side by side
couple and take the mutual inductance from Ls (doc/coupling.rst).

## Pins

| pin | kind | function |
|---|---|---|
| RFIN | bond pad, west edge | M1 gate, after the off-chip Lg, whose last 0.9 nH is the bond wire |
| SRC | bond pad, south edge | M1 source, to the bond wire Ls; its wire must leave at right angles to RFIN's |
| OUT | TopMetal1, east edge | cascode drain and tank node, to Lt and the mixer |
| BAND | Metal2 | 0 selects L2, 1 selects L1 |
| L5 | Metal4 | 1 selects L5 whatever BAND is |
| VDD | Metal4 | 1.2 V |
| VSS | Metal3 | ground, one net with the substrate |

## Planted faults

Each fault is a patch in tests/faults that signoff applies to a copy before it reruns the row named.

| fault | slip | caught by, in the run above |
|---|---|---|
| startup_cut | bias_ref's start-up device drains an open node in place of the mirror gate, in the schematic and the layout | settle_l2: 100% at every corner |
| ref_resistor | R1 of bias_ref drawn 1 µm wide in place of 2 µm, in the schematic and the layout | gain_l2: 17.93 dB at ss_hot; bias_ref's own iref row catches it too (10.7 to 11.7 µA against 18.8 µA) |
| decoder_l5 | lna_tank's L5 switch and pull-up driven from the L2 plate's decode in place of L5's, in the schematic and the layout, which leaves the L5 plate on in L2 | gain_l2: 17.57 dB at ss_hot |
| out_over_rfin | an OUT strap on TopMetal2 laid over lna_input's RFIN gate bus, which passes DRC and LVS | lna_core's isolation_l1: -29.2 to -28.3 dB |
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

## Layout of the repository

| folder | contents |
|---|---|
| design/ | xschem schematics and symbols of the leaf cells and the two pads; lna_core.spice and klaro_lna.spice, the levels above, written by hand |
| layout/ | one KLayout script per drawn cell with its wire-resistance estimate, the shared drawing helper, the rule script and the picture script |
| model/ | the Verilog-A model and its subcircuit at the IP's pins |
| records/ | the scripts and decks of the records outside CI: long records, spread, coupling and crossings |
| benches/ | one ngspice deck per bench, the model bench's fixtures (benches/model), the board parts, tank inductor and mixer load |
| measure/ | the Python measurements that the benches run, and the model fit |
| signoff/ | one configuration of kind analog per drawn cell (lna_input, lna_tank, bias_mirror, lna_core, bias_ref, rfin_pad, src_pad, and klaro_lna_layout for the whole IP), klaro_lna.toml for the whole amplifier's rows, the locked limits copies and the pending list |
| tests/ | tests of the measurements, the model fit, the netlists and the rule script; the planted faults in tests/faults |
| doc/ | datasheet, records, spread and coupling records, design review, design failures, crossings, plots and layout pictures, with their generators |
