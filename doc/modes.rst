Mode changes at run time
========================

Run by ``make modes`` (records/modes.py), started 2026-12-25 02:03 UTC, on the extraction of the whole IP at tt.
Each run holds one pin change at 1 us, with a 1 ns edge through 1 kohm, and a 1 mV tone at the centre of
the band that follows it. The gain is read over windows of whole periods about 20 ns long. The settling
time runs from the pin's edge until the gain stays within 0.5 dB of its final value, the median of
the last 200 ns of a 6 us record. The trim code is 100.

===============  ==========  ================  ===============  =============
change           tone (MHz)  gain before (dB)  gain after (dB)  settling (us)
===============  ==========  ================  ===============  =============
L2 to L1         1575.42     8.25              21.70            1.62         
L1 to L2         1227.60     12.33             21.79            1.42         
L2 to L5         1176.45     21.25             22.18            0.02         
L5 to L2         1227.60     20.57             21.80            0.00         
L1 to L5         1176.45     10.79             22.17            1.45         
EN 0 to 1 in L2  1227.60     -31.87            21.66            3.50         
EN 1 to 0 in L2  1227.60     21.80             -31.87           0.41         
===============  ==========  ================  ===============  =============

Misses
------

None in this run.
