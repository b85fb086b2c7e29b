# klaro-lna

klaro-lna is a dual-band GNSS low-noise amplifier on IHP SG13G2. It amplifies GPS L2 (1.2276 GHz) or GPS L1
(1.57542 GHz), chosen by the static pin BAND, from one 1.2 V supply through one fixed off-chip input match, and
drives the transconductor of the next mixer. Each band has its own extra gate-source capacitance and its own bias
current, so both bands are matched with the same off-chip Lg, Ls and Cm. The IP is drawn as one cell, 261 × 479 µm,
with its own RFIN and SRC bond pads and their ESD junctions in the match. The datasheet is doc/datasheet.rst.

| figure (limit) | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| gain from the EMF, L2 / L1 (≥ 18 dB) | 22.17 / 21.39 | 20.83 / 21.03 | 19.98 / 20.39 | 21.58 / 20.72 |
| NF, worst in band, L2 / L1 (≤ 3.5 dB) | 0.82 / 1.15 | 0.64 / 0.88 | 1.03 / 1.33 | 0.62 / 0.92 |
| S11, worst in band, L2 / L1 (≤ -10 dB at tt, ≤ -8 dB) | -12.4 / -12.5 | -17.1 / -16.4 | -14.9 / -16.4 | -10.5 / -10.8 |
| K, lowest 0.1 to 10 GHz, L2 / L1 (> 1) | 4.88 / 2.33 | 6.08 / 2.21 | 5.86 / 2.38 | 4.25 / 2.25 |
| B1, lowest 0.1 to 10 GHz, L2 / L1 (> 0) | 0.042 / 0.010 | 0.047 / 0.008 | 0.056 / 0.009 | 0.034 / 0.011 |
| bias settle 20 µs after the ramp, L2 / L1 (≤ 5%) | < 1e-6 | < 2e-6 | < 3e-6 | < 1e-6 |
| VG overshoot after a 2 µA step, L2 / L1 (≤ 10%) | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| supply power, L2 / L1 (≤ 7.2 mW at tt) | 5.81 / 3.14 | 5.00 / 2.69 | 5.25 / 2.84 | 6.33 / 3.41 |
| model peak gain against the transistors, L2 / L1 (≤ 1 dB) | 0.011 / 0.008 | 0.124 / 0.131 | 0.137 / 0.157 | 0.172 / 0.158 |
| IIP3, two tones of -35 dBm, L2 / L1 (≥ -15 dBm at tt, stretch) | -3.2 / -6.1 | | | |
| IIP3 from the swept two-tone's 3:1 line, L2 / L1 (records) | -4.9 / -5.2 dBm | | | |
| input 1 dB compression, L2 / L1 (records) | -18.1 / -17.5 dBm | | | |

```
make check      # the test command: tests, rule script and signoff run on every configuration in signoff/
make records    # long records on the model and the transistors, outside CI, into doc/records.rst
```

The table comes from one clean-clone run of `.ci/run` (commit a28791b, 2026-12-24, 17 minutes 36 seconds on this
machine's 8 cores), in which every configuration ended SIGNOFF PASS. Every bench runs on one Magic extraction of the
whole IP (capacitance only), pads and bias_ref included, so no row is met on a schematic. Ten mismatch samples at tt
kept gain within 21.90 to 22.39 dB (L2) and 21.04 to 21.71 dB (L1) and S11 at or below -11.9 dB. The datasheet's full
tables (doc/results.rst) come from the same run. The two rows marked records, the datasheet's curves and its
compression and swept two-tone figures come from the records run of 2026-12-24 08:45 UTC on the transistors and the
model (doc/records.rst, with its misses: the model's IIP3 lies 4.5 dB and 4.3 dB below the transistors').
doc/spread.rst, doc/coupling.rst, doc/crossings.rst and doc/failures.rst name their own runs. A second clean-clone
run, on commit 22b8e41, gave the same figures in 13 minutes 23 seconds.

Our own aims beyond the limits are missed in two places, each after three recorded attempts (doc/failures.rst):
S11 reads -12.4 dB at tt and -10.5 dB at ff_cold against the -15 and -12 dB we aimed at, and the L1 gain at tt reads
21.39 dB on the ac bench and 21.05 dB on the function bench against 21.5 and 22.0 dB. Both stand in signoff/pending.

## Pins

| pin | kind | function |
|---|---|---|
| RFIN | bond pad, west edge | M1 gate, after the off-chip Lg, whose last 0.9 nH is the bond wire |
| SRC | bond pad, south edge | M1 source, to the bond wire Ls; its wire must leave at right angles to RFIN's |
| OUT | TopMetal1, east edge | cascode drain and tank node, to Lt and the mixer |
| BAND | Metal2 | 0 selects L2, 1 selects L1 |
| VDD | Metal4 | 1.2 V |
| VSS | Metal3 | ground, one net with the substrate |

## Planted faults

Each fault is a patch in tests/faults that signoff applies to a copy before it reruns the row named.

| fault | slip | caught by, in the run above |
|---|---|---|
| startup_cut | bias_ref's start-up device drains an open node in place of the mirror gate, in the schematic and the layout | settle_l2: 100% at every corner |
| ref_resistor | R1 of bias_ref drawn 1 µm wide in place of 2 µm, in the schematic and the layout | gain_l2: 17.73 dB at ss_hot; bias_ref's own iref row catches it too (about 11 µA against 18.8 µA) |
| out_over_rfin | an OUT strap on TopMetal2 laid over lna_input's RFIN gate bus, which passes DRC and LVS | lna_core's isolation_l1: -28.7 dB at ss_hot |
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
| `make sim` | every bench of the whole amplifier at tt, printing each figure |
| `make records` | gain and S11 from 0.1 to 10 GHz, noise figure, one-tone compression and a swept two-tone on the model at tt and ss_hot, with transistor points at tt |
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
| model/ | the Verilog-A model, its subcircuit at the IP's pins, and the records, spread and coupling scripts |
| benches/ | one ngspice deck per bench, the model bench's fixtures (benches/model), the record decks (benches/records), the board parts, tank inductor and mixer load |
| measure/ | the Python measurements that the benches run, and the model fit |
| signoff/ | one configuration of kind analog per drawn cell (lna_input, lna_tank, bias_mirror, lna_core, bias_ref, rfin_pad, src_pad, and klaro_lna_layout for the whole IP), klaro_lna.toml for the whole amplifier's rows, the locked limits copies and the pending list |
| tests/ | tests of the measurements, the model fit, the netlists and the rule script; the planted faults in tests/faults |
| doc/ | datasheet, records, spread and coupling records, design review, design failures, crossings, plots and layout pictures, with their generators |
