IREF spread record
==================

This file was made by records/spread.py (``make spread``) in a run started 2026-12-24 08:46 UTC, which took 7.4 minutes of wall time, on commit be3fb36 with uncommitted changes to records/compression_transistors.sp, records/noise_transistors.sp, records/twotone_transistors.sp. It is edited through the script, not by hand.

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

These runs use a stand-in top (records/spread_top.spice), a bench-side record tool and not the IP. It is today's klaro_lna with bias_ref replaced by an ideal sink from IREF, and RFIN and SRC loaded with 100 fF each (their budget) in place of today's 40 fF estimates. The core is the extracted lna_core. The sink carries today's corner IREF from the table above times 1 -3 or +3 sigma/mean of each candidate, at 27 C for tt and 85 C for ss_hot. The rows "textbook own" scale the textbook reference's own corner IREF alike. Supply power is that of the DC operating point at the corner's vdd, with bias_ref's own two branches (its corner draw, scaled alike) added back. Gains are in dB from the source EMF, S11 in dB and power in mW.

======  ============  ========  =======  =====  =====  ===========  ===========  ======  ======  ========  ========
corner  reference     case      IREF uA  ac L2  ac L1  function L2  function L1  S11 L2  S11 L1  power L2  power L1
======  ============  ========  =======  =====  =====  ===========  ===========  ======  ======  ========  ========
tt      today         nominal   21.77    22.10  21.27  21.85        20.79        -12.81  -13.22  5.808     3.134   
tt      today         -3 sigma  18.61    21.58  20.74  21.33        20.26        -11.68  -12.52  4.986     2.691   
tt      today         +3 sigma  24.94    22.53  21.71  22.27        21.22        -13.91  -13.84  6.628     3.576   
tt      textbook      -3 sigma  18.95    21.65  20.80  21.40        20.33        -11.80  -12.60  5.076     2.739   
tt      textbook      +3 sigma  24.60    22.48  21.67  22.23        21.18        -13.79  -13.78  6.539     3.528   
tt      textbook own  -3 sigma  19.03    21.66  20.82  21.41        20.34        -11.83  -12.62  5.095     2.750   
tt      textbook own  +3 sigma  24.69    22.50  21.68  22.24        21.19        -13.82  -13.80  6.563     3.541   
ss_hot  today         nominal   21.98    19.64  19.89  19.12        19.11        -14.98  -17.65  5.251     2.832   
ss_hot  today         -3 sigma  19.10    19.17  19.40  18.66        18.62        -13.63  -16.11  4.579     2.471   
ss_hot  today         +3 sigma  24.87    20.02  20.30  19.50        19.53        -16.29  -19.13  5.921     3.192   
ss_hot  textbook      -3 sigma  19.17    19.19  19.41  18.67        18.64        -13.67  -16.16  4.596     2.480   
ss_hot  textbook      +3 sigma  24.79    20.01  20.29  19.49        19.52        -16.25  -19.09  5.904     3.183   
ss_hot  textbook own  -3 sigma  18.56    19.07  19.30  18.56        18.52        -13.38  -15.83  4.453     2.403   
ss_hot  textbook own  +3 sigma  24.00    19.91  20.18  19.40        19.41        -15.90  -18.69  5.720     3.084   
======  ============  ========  =======  =====  =====  ===========  ===========  ======  ======  ========  ========

Each row is one run of ``signoff sim records/spread.toml ac function --corner CORNER --samples 0 --at iref=AMPS -j 1 --out build/spread/amplifier/NAME``.

Margins
-------

The least margin of each row to its limit over the runs of each reference, today's nominal IREF on its own line. The last column is how many sigma of that reference's IREF spread the row holds before it reaches its limit, with the row taken as linear in IREF between the -3 and +3 sigma runs. The row with the fewest gives first.

=============  ============  =======  ==================  ===============  ==============
row            reference     margin   value               where            sigma to limit
=============  ============  =======  ==================  ===============  ==============
S11            nominal       2.81 dB  -12.81 against -10  tt nominal                     
S11            textbook      1.80 dB  -11.80 against -10  tt -3 sigma      8.5           
S11            textbook own  1.83 dB  -11.83 against -10  tt -3 sigma      8.5           
S11            today         1.68 dB  -11.68 against -10  tt -3 sigma      7.5           
ac gain        nominal       1.64 dB  19.64 against 18    ss_hot nominal                 
ac gain        textbook      1.19 dB  19.19 against 18    ss_hot -3 sigma  11.7          
ac gain        textbook own  1.07 dB  19.07 against 18    ss_hot -3 sigma  10.7          
ac gain        today         1.17 dB  19.17 against 18    ss_hot -3 sigma  11.3          
function gain  nominal       1.11 dB  19.11 against 18    ss_hot nominal                 
function gain  textbook      0.64 dB  18.64 against 18    ss_hot -3 sigma  7.3           
function gain  textbook own  0.52 dB  18.52 against 18    ss_hot -3 sigma  6.5           
function gain  today         0.62 dB  18.62 against 18    ss_hot -3 sigma  7.1           
supply power   nominal       1.39 mW  5.81 against 7.2    tt nominal                     
supply power   textbook      0.66 mW  6.54 against 7.2    tt +3 sigma      5.7           
supply power   textbook own  0.64 mW  6.56 against 7.2    tt +3 sigma      5.6           
supply power   today         0.57 mW  6.63 against 7.2    tt +3 sigma      5.1           
=============  ============  =======  ==================  ===============  ==============

Conclusion
----------

The row that gives first is supply power, after 5.1 sigma of IREF. On it the extremes of today's reference keep 0.57 mW (tt, +3 sigma), and those of the textbook one 0.66 mW (tt, +3 sigma). At 85 C sigma/mean is 4.37% for today's reference and 4.26% for the textbook one.

A change of reference means a redraw, so we take the textbook one only if it buys 0.1 mW or more on that row and its own corner IREF stays inside today's -3 to +3 sigma range at every corner. Over the corners the textbook IREF is, as a share of its tt value: ss_cold 0.57, ss_hot 0.97, ff_cold 0.99. It leaves today's range at ss_cold.

Over today's -3 to +3 sigma at tt, supply power runs from 4.99 to 6.63 mW. The other rows keep, at the worse candidate's extreme: function gain 0.62 dB (ss_hot, 7.1 sigma), S11 1.68 dB (tt, 7.5 sigma), ac gain 1.17 dB (ss_hot, 11.3 sigma).

We keep today's reference. The textbook one gains 0.09 mW on the row that gives first, and it moves with mobility and R1 over the corners, where today's holds within 2.7%.

Misses
------

A row past its limit or short of the project's target in any run is listed here.

- tt, today nominal (21.77 uA): ac gain in L1 is 21.27 dB, short of the target of 21.5 dB
- tt, today nominal (21.77 uA): function gain in L2 is 21.85 dB, short of the target of 22 dB
- tt, today nominal (21.77 uA): function gain in L1 is 20.79 dB, short of the target of 22 dB
- tt, today nominal (21.77 uA): S11 in L2 is -12.81 dB, short of the target of -15 dB
- tt, today nominal (21.77 uA): S11 in L1 is -13.22 dB, short of the target of -15 dB
- tt, today -3 sigma (18.61 uA): ac gain in L1 is 20.74 dB, short of the target of 21.5 dB
- tt, today -3 sigma (18.61 uA): function gain in L2 is 21.33 dB, short of the target of 22 dB
- tt, today -3 sigma (18.61 uA): function gain in L1 is 20.26 dB, short of the target of 22 dB
- tt, today -3 sigma (18.61 uA): S11 in L2 is -11.68 dB, short of the target of -15 dB
- tt, today -3 sigma (18.61 uA): S11 in L1 is -12.52 dB, short of the target of -15 dB
- tt, today +3 sigma (24.94 uA): function gain in L1 is 21.22 dB, short of the target of 22 dB
- tt, today +3 sigma (24.94 uA): S11 in L2 is -13.91 dB, short of the target of -15 dB
- tt, today +3 sigma (24.94 uA): S11 in L1 is -13.84 dB, short of the target of -15 dB
- tt, textbook -3 sigma (18.95 uA): ac gain in L1 is 20.80 dB, short of the target of 21.5 dB
- tt, textbook -3 sigma (18.95 uA): function gain in L2 is 21.40 dB, short of the target of 22 dB
- tt, textbook -3 sigma (18.95 uA): function gain in L1 is 20.33 dB, short of the target of 22 dB
- tt, textbook -3 sigma (18.95 uA): S11 in L2 is -11.80 dB, short of the target of -15 dB
- tt, textbook -3 sigma (18.95 uA): S11 in L1 is -12.60 dB, short of the target of -15 dB
- tt, textbook +3 sigma (24.60 uA): function gain in L1 is 21.18 dB, short of the target of 22 dB
- tt, textbook +3 sigma (24.60 uA): S11 in L2 is -13.79 dB, short of the target of -15 dB
- tt, textbook +3 sigma (24.60 uA): S11 in L1 is -13.78 dB, short of the target of -15 dB
- tt, textbook own -3 sigma (19.03 uA): ac gain in L1 is 20.82 dB, short of the target of 21.5 dB
- tt, textbook own -3 sigma (19.03 uA): function gain in L2 is 21.41 dB, short of the target of 22 dB
- tt, textbook own -3 sigma (19.03 uA): function gain in L1 is 20.34 dB, short of the target of 22 dB
- tt, textbook own -3 sigma (19.03 uA): S11 in L2 is -11.83 dB, short of the target of -15 dB
- tt, textbook own -3 sigma (19.03 uA): S11 in L1 is -12.62 dB, short of the target of -15 dB
- tt, textbook own +3 sigma (24.69 uA): function gain in L1 is 21.19 dB, short of the target of 22 dB
- tt, textbook own +3 sigma (24.69 uA): S11 in L2 is -13.82 dB, short of the target of -15 dB
- tt, textbook own +3 sigma (24.69 uA): S11 in L1 is -13.80 dB, short of the target of -15 dB
