# klaro-lna

klaro-lna is a dual-band GNSS low-noise amplifier on IHP SG13G2. It amplifies GPS L2 (1.2276 GHz) or GPS L1
(1.57542 GHz), chosen by the static pin BAND, from one 1.2 V supply through one fixed off-chip input match, and
drives the transconductor of the next mixer. Each band has its own extra gate-source capacitance and its own bias
current, so both bands are matched with the same off-chip Lg, Ls and Cm. The datasheet is doc/datasheet.rst.

| figure (limit) | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| gain from the EMF, L2 / L1 (≥ 18 dB) | 22.06 / 21.34 | 20.64 / 20.99 | 19.81 / 20.39 | 21.52 / 20.55 |
| NF, worst in band, L2 / L1 (≤ 3.5 dB) | 0.82 / 1.19 | 0.65 / 0.92 | 1.04 / 1.37 | 0.63 / 0.96 |
| S11, worst in band, L2 / L1 (≤ -10 dB at tt, ≤ -8 dB) | -14.2 / -13.3 | -20.3 / -16.5 | -17.4 / -19.0 | -12.0 / -10.9 |
| K, lowest 0.1 to 10 GHz, L2 / L1 (> 1) | 5.01 / 2.49 | 6.24 / 2.39 | 6.00 / 2.56 | 4.39 / 2.39 |
| B1, lowest 0.1 to 10 GHz, L2 / L1 (> 0) | 0.042 / 0.009 | 0.047 / 0.008 | 0.056 / 0.009 | 0.034 / 0.010 |
| bias settle 20 µs after the ramp, L2 / L1 (≤ 5%) | < 1e-6 | < 3e-6 | < 5e-6 | < 1e-7 |
| VG overshoot after a 2 µA step, L2 / L1 (≤ 10%) | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| supply power, L2 / L1 (≤ 7.2 mW at tt) | 5.81 / 3.14 | 5.00 / 2.69 | 5.25 / 2.84 | 6.33 / 3.41 |
| model peak gain against the transistors, L2 / L1 (≤ 1 dB) | 0.005 / 0.009 | 0.136 / 0.143 | 0.151 / 0.172 | 0.177 / 0.170 |
| IIP3, two tones of -35 dBm, L2 / L1 (≥ -15 dBm at tt, stretch) | -3.1 / -6.6 | | | |
| IIP3 from the swept two-tone's 3:1 line, L2 / L1 (records) | -4.8 / -5.8 dBm | | | |
| input 1 dB compression, L2 / L1 (records) | -18.0 / -17.5 dBm | | | |

```
make check      # the test command: tests, rule script and signoff run on every configuration in signoff/
make records    # long records on the model and the transistors, outside CI, into doc/records.rst
```

The table comes from one clean-clone run of `.ci/run` (commit e6ec561, 2026-12-24, 23 minutes 1 second on this
machine's 8 cores), in which every configuration ended SIGNOFF PASS. lna_core (lna_input, lna_tank and bias_mirror,
drawn) is simulated from its Magic extraction, capacitance only, and bias_ref from its schematic, so signoff's own
table calls these rows "met on the schematic". Ten mismatch samples at tt kept gain within 21.84 to 22.24 dB (L2) and
21.03 to 21.59 dB (L1) and S11 at or below -13.1 dB. The datasheet's full tables (doc/results.rst) come from the same
run. The two rows marked records, the datasheet's curves and its compression and swept two-tone figures come from the
records run of 2026-12-24 05:10 UTC on the transistors and the model (doc/records.rst, with its misses: the model's
IIP3 lies 4.6 dB and 3.6 dB below the transistors'). doc/crossings.rst and doc/failures.rst name their own runs.

## Planted faults

Each fault is a patch in tests/faults that signoff applies to a copy before it reruns the row named.

| fault | slip | caught by, in the run above |
|---|---|---|
| startup_cut | bias_ref's start-up device drains an open node in place of the mirror gate | settle_l2: 100% at every corner |
| ref_resistor | R1 of bias_ref drawn 1 µm wide in place of 2 µm | gain_l2: 17.58 dB at ss_hot; the model follows it, and its own peak gain falls 2.3 dB (L2) and 2.5 dB (L1) at tt |
| out_over_rfin | an OUT strap on TopMetal2 laid over lna_input's RFIN gate bus, which passes DRC and LVS | lna_core's isolation_l1: -28.5 dB at ss_hot |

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

## Layout of the repository

| folder | contents |
|---|---|
| design/ | xschem schematics and symbols of the leaf cells; lna_core.spice and klaro_lna.spice, the levels above, written by hand |
| layout/ | one KLayout script per drawn cell with its wire-resistance estimate, the shared drawing helper, the rule script and the picture script |
| model/ | the Verilog-A model, its subcircuit at the IP's pins, and the records script |
| benches/ | one ngspice deck per bench, the model bench's fixtures (benches/model), the record decks (benches/records), the board parts, tank inductor and mixer load |
| measure/ | the Python measurements that the benches run, and the model fit |
| signoff/ | one configuration per drawn cell and one for the whole amplifier, the locked limits copies and the pending list |
| tests/ | tests of the measurements, the model fit, the netlists and the rule script; the planted faults in tests/faults |
| doc/ | datasheet, records, design review, design failures, crossings, plots and layout pictures, with their generators |
