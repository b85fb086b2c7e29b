Crossings
=========

The four sign-off corners pair slow transistors with slow passives and fast with fast. We also ran the crossings that
the ranges allow, once and outside CI, with the benches of ``make crossings`` (records/crossings.toml, no mismatch) on
2026-12-24 from 17:14 to 17:33 UTC, on one extraction of the whole IP with the third band and the board of Ls
1.12 nH and Lt 4.6 nH. The runs went through ``signoff sim`` one bench and one crossing at a time, one after another,
beside the records run. iip3 and loop were not run there. The earlier crossing runs, on the dual-band IP and its
older boards, held every limit too and are replaced by this one. Those runs came before EN and the tank trim, which
lower the gain at tt by 0.2 to 0.3 dB (doc/failures.rst), and were not repeated on the IP with them. The enable
bench, added to ``make crossings`` with EN, was run at ff_hot_low alone (last section).

.. list-table::
   :header-rows: 1

   * - crossing
     - process, supply, temperature, passives
   * - ff_hot_low
     - ff, 1.08 V, 85 C, res and cap bcs
   * - ss_cold_bcs
     - ss, 1.08 V, -40 C, res and cap bcs
   * - ff_cold_wcs
     - ff, 1.32 V, -40 C, res and cap wcs
   * - ss_hot_bcs
     - ss, 1.08 V, 85 C, res and cap bcs

.. list-table::
   :header-rows: 1

   * - figure
     - ff_hot_low
     - ss_cold_bcs
     - ff_cold_wcs
     - ss_hot_bcs
   * - gain L2 / L1 / L5 (dB)
     - 20.51 / 21.06 / 20.68
     - 22.20 / 22.79 / 22.37
     - 20.29 / 20.83 / 20.71
     - 21.58 / 22.37 / 21.72
   * - S11 L2 / L1 / L5, worst in band (dB)
     - -11.7 / -11.5 / -10.2
     - -16.2 / -13.9 / -13.0
     - -16.0 / -17.5 / -18.3
     - -13.8 / -13.0 / -11.4
   * - NF L2 / L1 / L5, worst in band (dB)
     - 1.11 / 1.45 / 1.07
     - 0.64 / 0.87 / 0.62
     - 0.74 / 0.98 / 0.69
     - 1.03 / 1.31 / 0.99
   * - K min L2 / L1 / L5
     - 4.70 / 2.05 / 4.41
     - 4.55 / 1.69 / 4.27
     - 6.21 / 2.46 / 5.62
     - 4.50 / 1.83 / 4.29
   * - B1 min L2 / L1 / L5
     - 0.052 / 0.013 / 0.051
     - 0.047 / 0.009 / 0.046
     - 0.037 / 0.012 / 0.035
     - 0.056 / 0.011 / 0.055
   * - settle L2 / L1 / L5 (%)
     - < 2e-7
     - < 2e-7
     - < 9e-7
     - < 7e-8
   * - supply power L2 / L1 / L5 (mW)
     - 4.68 / 2.54 / 4.89
     - 5.80 / 3.12 / 6.06
     - 5.45 / 2.94 / 5.70
     - 5.99 / 3.24 / 6.26
   * - tone gain in transient L2 / L1 / L5 (dB)
     - 20.59 / 21.13 / 20.77
     - 22.29 / 22.85 / 22.46
     - 20.19 / 20.69 / 20.61
     - 21.66 / 22.43 / 21.80

Every figure holds its every-corner limit at every crossing. The tightest is S11 in L5 at ff_hot_low, -10.2 dB
against -8 dB, where the MIM's best case moves the input resonance up, as at ff_cold. The longer Ls moved it from the
-8.5 dB that the old board read there. The L1 K falls to 1.69 at ss_cold_bcs, still well above 1. No case was taken
further, so no new row was added.

The switch-node check of the design review (each pull-up within 0.2 V of VDD in L1 at ff, 85 C, 1.08 V) was made on
lna_tank's own extraction with an operating point, which read XT 24 mV and X5 8 mV below VDD. The Cext switch node
was checked on the dual-band schematics of 2026-12-23. Neither was repeated on the whole IP.

Shutdown at ff, 85 C
--------------------

The enable bench ran once at the crossing ff_hot_low (ff, 1.08 V, 85 C, res and cap bcs), on the extraction of the
IP with EN and the tank trim as committed in dd406e0 (``signoff sim records/crossings.toml enable --corner
ff_hot_low --samples 0``, 2026-12-24, ended 21:45 UTC). The other crossings were not run with it.

.. list-table::
   :header-rows: 1

   * - figure
     - L2
     - L1
     - L5
   * - supply current with EN low for 10 µs (µA)
     - 1.69
     - 1.70
     - 1.70
   * - stage current 10 µs after EN rises, off its final value (%)
     - 0.015
     - 0.026
     - 0.014
   * - time until the stage current stays within 2% (µs)
     - 5.56
     - 5.97
     - 5.53

The shutdown current misses our own 1 µA there, which the enable rows hold at the four CI corners only; the plan
expected about 1.5 µA of leakage at this crossing. The pending list holds it as a listed case. How the 1.7 µA divides
among the devices was not simulated. The wake-up holds.
