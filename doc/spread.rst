IREF spread record
==================

This file was made by records/spread.py (``make spread``) in a run started 2026-12-24 17:34 UTC, which took 11.3 minutes of wall time, on commit 0962bf4 with uncommitted changes to benches/model/tanh.sp. It is edited through the script, not by hand.

bias_ref is a beta multiplier. Today MN2 (four units, L 16 um) has a longer L than the diode MN1 (L 4 um) at equal W/L, so IREF rests on their threshold difference across R1 (rppd, w 2 um, l 9.5 um). The process corners move both thresholds together and do not show the spread of that difference, so this record draws it from the kit's global statistical models (mos_tt_stat and res_typ_stat). The textbook candidate has MN2 four times wider than MN1 at the same L of 4 um, and R1 of rppd (w 2 um, l 26.5 um) sized so that IREF at tt matches today's. It lives in records/spread_textbook.spice only.

We chose rppd alone for the candidate's R1 because its global sigma (3.3%) is smaller than rsil's (4.7%), IREF of a weakly inverted beta multiplier goes nearly as 1/R1, and 26.5 um of rppd takes about 13 squares where rsil would need some 500. Its low TC makes the current rise with temperature, which holds IREF at ss_hot and lowers it at ss_cold (see the corner table).

Method
------

Each reference runs alone into a diode of eight PMOS units (w 4 um, l 1 um), a copy of bias_mirror's reference without its cascode, at 1.2 V. Each statistical draw is one ngspice run with ``.option seed=N`` for N = 1 to 50, at -40, 27, 85 C, so a seed is the same die at every temperature. Each run takes the operating point, then a 60 us transient that starts with a 10 us supply ramp from 0 V, and IREF is read at its end. A run fails the record if IREF is under 5 uA (the zero state), moves by more than 0.1% over the last 10 us, or differs from the operating point by more than 1%. Sigma is the sample standard deviation.

IREF over the global statistical models
---------------------------------------

IREF in uA over 50 draws at 1.2 V.

=========  ======  =====  =====  ============  ===================  =================
reference  temp C  mean   sigma  sigma/mean %  mean -3 to +3 sigma  draws, min to max
=========  ======  =====  =====  ============  ===================  =================
today      -40     21.63  1.12   5.19          18.26 to 25.00       18.69 to 23.78   
today      27      21.92  1.06   4.85          18.73 to 25.11       19.25 to 23.97   
today      85      22.62  0.99   4.37          19.65 to 25.59       20.67 to 24.65   
textbook   -40     16.65  0.76   4.57          14.37 to 18.94       14.46 to 19.02   
textbook   27      21.85  0.94   4.32          19.02 to 24.68       19.25 to 24.81   
textbook   85      26.90  1.15   4.26          23.46 to 30.34       23.90 to 30.50   
=========  ======  =====  =====  ============  ===================  =================

IREF at the signoff corners
---------------------------

The corner sections of the kit's libraries as the locked limits name them, side by side with the statistical spread above.

=========  =======  ==========================  =======  =====
reference  corner   models                      IREF uA  of tt
=========  =======  ==========================  =======  =====
today      tt       tt, 27 C, 1.2 V, res typ    21.77    1.000
today      ss_cold  ss, -40 C, 1.08 V, res wcs  21.19    0.973
today      ss_hot   ss, 85 C, 1.08 V, res wcs   21.98    1.010
today      ff_cold  ff, -40 C, 1.32 V, res bcs  21.57    0.990
textbook   tt       tt, 27 C, 1.2 V, res typ    21.86    1.000
textbook   ss_cold  ss, -40 C, 1.08 V, res wcs  12.55    0.574
textbook   ss_hot   ss, 85 C, 1.08 V, res wcs   21.28    0.974
textbook   ff_cold  ff, -40 C, 1.32 V, res bcs  21.55    0.986
=========  =======  ==========================  =======  =====

The whole amplifier at the spread extremes
------------------------------------------

These runs use a stand-in top (records/spread_top.spice), a bench-side record tool and not the IP. It is today's klaro_lna with bias_ref replaced by an ideal sink from IREF, and RFIN and SRC loaded with 100 fF each (their budget) in place of the drawn pads. The core is the extracted lna_core. The sink carries today's corner IREF from the table above times 1 -3 or +3 sigma/mean of each candidate, at 27 C for tt and 85 C for ss_hot. The rows "textbook own" scale the textbook reference's own corner IREF alike. Supply power is that of the DC operating point at the corner's vdd, with bias_ref's own two branches (its corner draw, scaled alike) added back. Gains are in dB from the source EMF, S11 in dB and power in mW.

======  ============  ========  =======  =====  =====  =====  ===========  ===========  ===========  ======  ======  ======  ========  ========  ========
corner  reference     case      IREF uA  ac L2  ac L1  ac L5  function L2  function L1  function L5  S11 L2  S11 L1  S11 L5  power L2  power L1  power L5
======  ============  ========  =======  =====  =====  =====  ===========  ===========  ===========  ======  ======  ======  ========  ========  ========
tt      today         nominal   21.77    21.96  21.80  22.42  21.69        21.25        22.20        -16.16  -16.81  -15.54  5.794     3.128     6.062   
tt      today         -3 sigma  18.61    21.47  21.32  21.94  21.21        20.78        21.72        -14.53  -15.89  -14.03  4.974     2.686     5.205   
tt      today         +3 sigma  24.94    22.36  22.20  22.82  22.09        21.65        22.59        -17.88  -17.51  -17.06  6.610     3.567     6.917   
tt      textbook      -3 sigma  18.95    21.53  21.38  22.00  21.26        20.84        21.78        -14.71  -16.00  -14.19  5.064     2.734     5.299   
tt      textbook      +3 sigma  24.60    22.32  22.16  22.78  22.05        21.61        22.55        -17.69  -17.44  -16.89  6.521     3.520     6.824   
tt      textbook own  -3 sigma  19.03    21.54  21.39  22.01  21.28        20.85        21.79        -14.74  -16.02  -14.23  5.083     2.745     5.319   
tt      textbook own  +3 sigma  24.69    22.33  22.17  22.79  22.06        21.62        22.56        -17.74  -17.46  -16.94  6.545     3.533     6.849   
ss_hot  today         nominal   21.98    19.69  20.46  20.01  19.18        19.71        19.53        -18.30  -24.92  -18.96  5.238     2.827     5.481   
ss_hot  today         -3 sigma  19.10    19.25  20.02  19.57  18.74        19.26        19.09        -16.49  -21.32  -16.87  4.569     2.466     4.780   
ss_hot  today         +3 sigma  24.87    20.05  20.84  20.36  19.54        20.09        19.89        -19.94  -29.43  -21.20  5.906     3.186     6.180   
ss_hot  textbook      -3 sigma  19.17    19.27  20.03  19.58  18.75        19.27        19.11        -16.54  -21.41  -16.93  4.586     2.476     4.798   
ss_hot  textbook      +3 sigma  24.79    20.05  20.84  20.35  19.54        20.08        19.88        -19.90  -29.30  -21.14  5.888     3.176     6.162   
ss_hot  textbook own  -3 sigma  18.56    19.16  19.92  19.48  18.64        19.16        19.00        -16.16  -20.73  -16.50  4.443     2.399     4.649   
ss_hot  textbook own  +3 sigma  24.00    19.95  20.74  20.26  19.44        19.98        19.79        -19.48  -27.96  -20.51  5.705     3.078     5.970   
======  ============  ========  =======  =====  =====  =====  ===========  ===========  ===========  ======  ======  ======  ========  ========  ========

Each row is one run of ``signoff sim records/spread.toml ac function --corner CORNER --samples 0 --at iref=AMPS -j 1 --out build/spread/amplifier/NAME``.

Margins
-------

The least margin of each row to its limit over the runs of each reference, today's nominal IREF on its own line. The last column is how many sigma of that reference's IREF spread the row holds before it reaches its limit, with the row taken as linear in IREF between the -3 and +3 sigma runs. The row with the fewest gives first.

=============  ============  =======  ==================  ===============  ==============
row            reference     margin   value               where            sigma to limit
=============  ============  =======  ==================  ===============  ==============
S11            nominal       5.54 dB  -15.54 against -10  tt nominal                     
S11            textbook      4.19 dB  -14.19 against -10  tt -3 sigma      12.3          
S11            textbook own  4.23 dB  -14.23 against -10  tt -3 sigma      12.4          
S11            today         4.03 dB  -14.03 against -10  tt -3 sigma      11.0          
ac gain        nominal       1.69 dB  19.69 against 18    ss_hot nominal                 
ac gain        textbook      1.27 dB  19.27 against 18    ss_hot -3 sigma  12.7          
ac gain        textbook own  1.16 dB  19.16 against 18    ss_hot -3 sigma  11.8          
ac gain        today         1.25 dB  19.25 against 18    ss_hot -3 sigma  12.4          
function gain  nominal       1.18 dB  19.18 against 18    ss_hot nominal                 
function gain  textbook      0.75 dB  18.75 against 18    ss_hot -3 sigma  8.7           
function gain  textbook own  0.64 dB  18.64 against 18    ss_hot -3 sigma  7.9           
function gain  today         0.74 dB  18.74 against 18    ss_hot -3 sigma  8.5           
supply power   nominal       1.14 mW  6.06 against 7.2    tt nominal                     
supply power   textbook      0.38 mW  6.82 against 7.2    tt +3 sigma      4.5           
supply power   textbook own  0.35 mW  6.85 against 7.2    tt +3 sigma      4.4           
supply power   today         0.28 mW  6.92 against 7.2    tt +3 sigma      4.0           
=============  ============  =======  ==================  ===============  ==============

Conclusion
----------

The row that gives first is supply power, after 4.0 sigma of IREF. On it the extremes of today's reference keep 0.28 mW (tt, +3 sigma), and those of the textbook one 0.38 mW (tt, +3 sigma). At 85 C sigma/mean is 4.37% for today's reference and 4.26% for the textbook one.

A change of reference means a redraw, so we take the textbook one only if it buys 0.1 mW or more on that row and its own corner IREF stays inside today's -3 to +3 sigma range at every corner. Over the corners the textbook IREF is, as a share of its tt value: ss_cold 0.57, ss_hot 0.97, ff_cold 0.99. It leaves today's range at ss_cold.

Over today's -3 to +3 sigma at tt, supply power runs from 5.20 to 6.92 mW. The other rows keep, at the worse candidate's extreme: function gain 0.74 dB (ss_hot, 8.5 sigma), S11 4.03 dB (tt, 11.0 sigma), ac gain 1.25 dB (ss_hot, 12.4 sigma).

We keep today's reference. The textbook one gains 0.09 mW on the row that gives first, and it moves with mobility and R1 over the corners, where today's holds within 2.7%.

Misses
------

A row past its limit or short of the project's target in any run is listed here.

- tt, today nominal (21.77 uA): function gain in L2 is 21.69 dB, short of the target of 22 dB
- tt, today nominal (21.77 uA): function gain in L1 is 21.25 dB, short of the target of 22 dB
- tt, today -3 sigma (18.61 uA): ac gain in L2 is 21.47 dB, short of the target of 21.5 dB
- tt, today -3 sigma (18.61 uA): ac gain in L1 is 21.32 dB, short of the target of 21.5 dB
- tt, today -3 sigma (18.61 uA): function gain in L2 is 21.21 dB, short of the target of 22 dB
- tt, today -3 sigma (18.61 uA): function gain in L1 is 20.78 dB, short of the target of 22 dB
- tt, today -3 sigma (18.61 uA): function gain in L5 is 21.72 dB, short of the target of 22 dB
- tt, today -3 sigma (18.61 uA): S11 in L2 is -14.53 dB, short of the target of -15 dB
- tt, today -3 sigma (18.61 uA): S11 in L5 is -14.03 dB, short of the target of -15 dB
- tt, today +3 sigma (24.94 uA): function gain in L1 is 21.65 dB, short of the target of 22 dB
- tt, textbook -3 sigma (18.95 uA): ac gain in L1 is 21.38 dB, short of the target of 21.5 dB
- tt, textbook -3 sigma (18.95 uA): function gain in L2 is 21.26 dB, short of the target of 22 dB
- tt, textbook -3 sigma (18.95 uA): function gain in L1 is 20.84 dB, short of the target of 22 dB
- tt, textbook -3 sigma (18.95 uA): function gain in L5 is 21.78 dB, short of the target of 22 dB
- tt, textbook -3 sigma (18.95 uA): S11 in L2 is -14.71 dB, short of the target of -15 dB
- tt, textbook -3 sigma (18.95 uA): S11 in L5 is -14.19 dB, short of the target of -15 dB
- tt, textbook +3 sigma (24.60 uA): function gain in L1 is 21.61 dB, short of the target of 22 dB
- tt, textbook own -3 sigma (19.03 uA): ac gain in L1 is 21.39 dB, short of the target of 21.5 dB
- tt, textbook own -3 sigma (19.03 uA): function gain in L2 is 21.28 dB, short of the target of 22 dB
- tt, textbook own -3 sigma (19.03 uA): function gain in L1 is 20.85 dB, short of the target of 22 dB
- tt, textbook own -3 sigma (19.03 uA): function gain in L5 is 21.79 dB, short of the target of 22 dB
- tt, textbook own -3 sigma (19.03 uA): S11 in L2 is -14.74 dB, short of the target of -15 dB
- tt, textbook own -3 sigma (19.03 uA): S11 in L5 is -14.23 dB, short of the target of -15 dB
- tt, textbook own +3 sigma (24.69 uA): function gain in L1 is 21.62 dB, short of the target of 22 dB
