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

Figures from the whole `signoff run signoff/klaro_lna.toml` of 2026-12-23 on the schematic netlists (every block in
transistors, estimated wire loads, no layout). No figure here is extracted or from the model yet. Board parts are
Lg 14 nH and Ls 0.9 nH at Q 30, Cm 47 pF, and Lt 3.8 nH at Q 8.

| row | limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| gain L2 (dB) | ≥ 18 | 22.05 | 20.78 | 19.94 | 21.25 |
| gain L1 (dB) | ≥ 18 | 21.25 | 20.81 | 20.13 | 20.37 |
| NF L2, worst in band (dB) | ≤ 3.5 | 0.90 | 0.70 | 1.11 | 0.70 |
| NF L1, worst in band (dB) | ≤ 3.5 | 1.36 | 1.05 | 1.58 | 1.09 |
| S11 L2, worst in band (dB) | ≤ -10 tt, ≤ -8 | -15.2 | -22.3 | -18.8 | -12.7 |
| S11 L1, worst in band (dB) | ≤ -10 tt, ≤ -8 | -19.2 | -28.4 | -26.4 | -15.0 |
| K min L2 / L1, 0.1 to 10 GHz | > 1 | 5.13 / 3.89 | 6.40 / 4.17 | 5.99 / 3.66 | 4.64 / 4.26 |
| B1 min L2 / L1 | > 0 | 0.040 / 0.017 | 0.044 / 0.014 | 0.052 / 0.015 | 0.034 / 0.019 |
| bias settle at 30 µs, L2 / L1 (%) | ≤ 5 | < 1e-6 | < 1e-6 | < 3e-6 | < 1e-7 |
| supply power L2 / L1 (mW) | ≤ 7.2 at tt | 5.81 / 3.14 | | | |
| tone gain in transient, L2 / L1 (dB) | ≥ 18 | 21.90 / 20.94 | 20.27 / 20.10 | 19.44 / 19.40 | 21.55 / 20.55 |
| IIP3 L2 / L1 (dBm), stretch | ≥ -15 at tt | -2.7 / -6.9 | | | |

Ten fixed-seed mismatch samples at tt gave L2 gain 21.85 to 22.26 dB, L1 gain 20.98 to 21.57 dB, S11 no higher than
-14.6 dB (L2) and -18.5 dB (L1), and settle errors under 1e-6 %. The noise bench also prints M1's gate-resistance
share of the output noise, 7.8% in L2 and 9.0% in L1 at tt. The model rows are not built yet. signoff/pending lists
every open item, and CI prints it.

## Using it

The project needs the sign-off command `signoff`, which is installed on the design machines and is the project's
sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item
is on the pending list.

| command | what it does |
|---|---|
| `make sim` | netlists the schematics and runs every bench at tt, printing each figure |
| `make check` | the test command: the measurement tests, then `signoff run signoff/klaro_lna.toml` whole |

`.ci/run` installs the Python packages into build/venv, calls `make check`, and prints signoff/pending. The PDK is read
from PDK_ROOT (default /opt/pdk), and xschem, ngspice and signoff must be on the PATH.

## Layout of the repository

| folder | contents |
|---|---|
| design/ | leaf schematics and symbols, typed out by design/schematics.py from the device lists in design/src; klaro_lna.spice, the level above, written by hand |
| benches/ | one ngspice deck per bench, the board parts, the tank inductor, the mixer load, and the crossing configuration that `make crossings` runs outside CI |
| measure/ | the Python measurements that the benches run after ngspice |
| signoff/ | the sign-off configuration, the locked limits copy and the pending list |
| tests/ | tests of the measurements and schematics, the planted fault in tests/faults |
| doc/ | design review table, design failures and the crossing runs |
