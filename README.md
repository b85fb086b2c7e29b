# klaro-lna

klaro-lna is a dual-band GNSS low-noise amplifier on IHP SG13G2. It amplifies GPS L2 (1.2276 GHz) or GPS L1
(1.57542 GHz), chosen by the static pin BAND, from one 1.2 V supply (1.08 to 1.32 V) through one fixed off-chip input
match, and drives the transconductor of the next mixer.

The core is an inductively degenerated cascode. With the device width, Ls, Lg and Cm shared by both bands, the
real-part match gm·Ls/Ctot = 50 Ω and the input resonance cannot both hold at one bias, since resonance makes Ctot at
L1 about 0.61 of Ctot at L2. Each band therefore has its own extra gate-source capacitance (Cext) and its own bias
current: a fixed Cext and 2.5 mA in M1 serve L1, and an added switched Cext and 4.6 mA serve L2. The load tank switches its MIM bank
with the same pin.

```
 board (bench side)                     klaro_lna                                      next stage (bench side)
                                   +------------------------------------------+
 EMF --50R--Cm--Lg-- RFIN ---------|-> lna_input: M1/M2 cascode, Cext bank,   |-- OUT --+-- mixer_gm (Cc, Rb, Gm NMOS)
                        SRC -------|   Cext switch, Rg from VG                 |         |
                         |         |        ^ VG        ^ VCAS                 |     lna_tank: MIM bank + switch
                        Ls         |   bias_mirror: two-branch PMOS cascode    |         |
                         |         |   source, low-voltage cascode mirror      |        Lt to VDD
                        GND        |        ^ IREF                             |
                                   |   bias_ref: beta multiplier, start-up     |
                                   +------------------------------------------+
```

| pin | direction | function |
|---|---|---|
| RFIN | in | M1 gate, after the off-chip Lg |
| SRC | inout | M1 source, to the bond wire Ls |
| OUT | out | cascode drain and tank node, to the mixer |
| BAND | in | 0 selects L2, 1 selects L1, static CMOS levels |
| VDD, VSS | supply | 1.2 V nominal |

## Results

Figures from the whole CI run of 2026-12-24 on a clean clone (`.ci/run`, which runs `signoff run` on every
configuration). lna_core, which holds lna_input, lna_tank and bias_mirror as drawn, is simulated from its Magic
extraction (capacitance only) in every bench, and bias_ref from its schematic, since it is not drawn. signoff's own
table therefore calls these rows "met on the schematic". Board parts are Lg 14 nH and Ls 0.9 nH at Q 30, Cm 47 pF, and
Lt 3.8 nH at Q 8. The wires from the core to its pads and from bias_ref to IREF carry estimated loads.

| row | limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| gain L2 (dB) | ≥ 18 | 22.06 | 20.64 | 19.81 | 21.52 |
| gain L1 (dB) | ≥ 18 | 21.34 | 20.99 | 20.39 | 20.55 |
| NF L2, worst in band (dB) | ≤ 3.5 | 0.82 | 0.65 | 1.04 | 0.63 |
| NF L1, worst in band (dB) | ≤ 3.5 | 1.19 | 0.92 | 1.37 | 0.96 |
| S11 L2, worst in band (dB) | ≤ -10 tt, ≤ -8 | -14.2 | -20.3 | -17.4 | -12.0 |
| S11 L1, worst in band (dB) | ≤ -10 tt, ≤ -8 | -13.3 | -16.5 | -19.0 | -10.9 |
| K min L2 / L1, 0.1 to 10 GHz | > 1 | 5.01 / 2.49 | 6.24 / 2.39 | 6.00 / 2.56 | 4.39 / 2.39 |
| B1 min L2 / L1 | > 0 | 0.042 / 0.009 | 0.047 / 0.008 | 0.056 / 0.009 | 0.034 / 0.010 |
| bias settle at 30 µs, L2 / L1 (%) | ≤ 5 | < 1e-6 | < 1e-6 | < 3e-6 | < 1e-7 |
| VG overshoot after a 2 µA step, L2 / L1 (%) | ≤ 10 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| supply power L2 / L1 (mW) | ≤ 7.2 at tt | 5.81 / 3.14 | | | |
| tone gain in transient, L2 / L1 (dB) | ≥ 18 | 21.86 / 21.00 | 20.12 / 20.27 | 19.30 / 19.66 | 21.79 / 20.68 |
| IIP3 L2 / L1 (dBm), stretch | ≥ -15 at tt | -3.1 / -6.6 | | | |

Ten fixed-seed mismatch samples at tt gave L2 gain 21.86 to 22.23 dB, L1 gain 21.06 to 21.58 dB, S11 no higher than
-13.6 dB (L2) and -13.1 dB (L1), and settle errors under 3e-7 %. The model rows are not built yet.

The extraction gives each of M1's 120 fingers the RF model's gate resistance, so the extracted gate-resistance share
of the output noise at tt is 2.2% (L2) and 2.1% (L1), against 7.9% and 9.1% on the schematic. The extracted NF is
therefore about 0.3 dB optimistic, and the worst case, 1.37 dB at ss_hot in L1, would read about 1.7 dB. Wire
resistance is not extracted. The scripts under layout/ estimate it from squares: 0.068 Ω on the SRC bus, 0.114 Ω and
0.132 Ω on the Cext and tank switch returns, and under 0.1 Ω on OUT. signoff/pending lists every open item, and CI
prints it.

### Drawn cells

Each drawn cell passes the kit's DRC and an LVS match in its own configuration, and its own row on its extraction at
the four corners, in the same CI run.

| cell | size (µm) | own row | limit | worst of four corners |
|---|---|---|---|---|
| lna_input | 54 × 200 | real part at RFIN, L2 / L1 (Ω) | 35 to 62 | 36.2 / 36.3 (ss_hot) |
| lna_tank | 75.6 × 38.05 | bank C, L2 / L1 (pF) | 3.51 to 4.37 / 1.95 to 2.43 | 3.55 to 4.33 / 2.00 to 2.39 |
| lna_tank | | bank Q, L2 / L1 | ≥ 30 | 72.5 (ss_hot) / 39.2 (ff_cold) |
| bias_mirror | 42 × 72.3 | L2-to-L1 current ratio | 1.66 to 2.02 | 1.885 to 1.897 |
| lna_core | 135.6 × 286.3 | S12 from the mixer input to the board input, L2 / L1 (dB) | ≤ -30 | -39.9 (tt) / -35.6 (ss_hot) |

layout/rules.py also measures the substrate-tie distance (LU.b, at most 20 µm) and the space beside wide lines on
every drawn GDS, and CI fails on a violation. The farthest N+ area lies 9.1 µm from a tie (in lna_input).

![lna_core](doc/layout_lna_core.png)

Two planted faults run in the same CI run and are caught: the start-up branch of bias_ref cut (settle_l2 fails) and
an OUT strap laid over lna_input's RFIN gate bus (tests/faults/out_over_rfin.patch), which passes DRC and LVS and
fails the core's isolation_l1.

Two whole clean-clone CI runs on this machine (8 cores) took 26 minutes 34 seconds and, after the last bench change,
32 minutes 41 seconds, with the same figures. Most of the time goes to the extracted transients: the 14 start-up
transients and the IIP3 two-tone run, which takes about 12 minutes alone. signoff starts the runs in the order of the
locked rows, so the IIP3 run waits for a free core behind the start-up runs, and that tail decides whether CI ends
under 30 minutes. The aim is open in signoff/pending as ci_time.

## Using it

The project needs the sign-off command `signoff`, which is installed on the design machines and is the project's
sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item
is on the pending list.

| command | what it does |
|---|---|
| `make sim` | netlists the schematics, draws the layouts and runs every bench of the whole amplifier at tt, printing each figure |
| `make check` | the test command: the measurement and rule tests, the rule script on every drawn GDS, then `signoff run` whole on every configuration in signoff/ |
| `make layout` | runs the KLayout scripts under layout/ into build/gds/ |
| `make pictures` | writes the PNG of each drawn cell under doc/ |

`.ci/run` installs the Python packages into build/venv, calls `make check`, and prints signoff/pending. The PDK is read
from PDK_ROOT (default /opt/pdk), and xschem, ngspice, KLayout and signoff must be on the PATH.

## Layout of the repository

| folder | contents |
|---|---|
| design/ | leaf schematics and symbols, typed out by design/schematics.py from the device lists in design/src; lna_core.spice and klaro_lna.spice, the levels above, written by hand |
| layout/ | one KLayout script per drawn cell with its wire-resistance estimate, the shared drawing helper, the rule script and the picture script |
| benches/ | one ngspice deck per bench, the board parts, the tank inductor, the mixer load, and the crossing configuration that `make crossings` runs outside CI |
| measure/ | the Python measurements that the benches run after ngspice |
| signoff/ | one configuration per drawn cell and one for the whole amplifier, the locked limits copies and the pending list |
| tests/ | tests of the measurements, the rule script and the schematics, the planted faults in tests/faults |
| doc/ | design review table, design failures, the crossing runs and the layout pictures |
