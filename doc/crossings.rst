Crossings
=========

The four sign-off corners pair slow transistors with slow passives and fast with fast. We also ran the crossings that
the ranges allow, once and outside CI, with the benches of ``make crossings`` (benches/crossings.toml, no mismatch) on
2026-12-24, on the extracted core with bias_ref as a schematic. The runs went through ``signoff sim`` one bench and one
crossing at a time, five at once. iip3 and loop were not run there. An earlier run on the schematics, on 2026-12-23,
held every limit too and is replaced by this one.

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
   * - gain L2 / L1 (dB)
     - 20.30 / 19.92
     - 22.07 / 21.74
     - 20.11 / 20.01
     - 21.40 / 21.38
   * - S11 L2 / L1, worst in band (dB)
     - -9.6 / -10.6
     - -12.6 / -12.4
     - -16.8 / -13.8
     - -10.9 / -12.0
   * - NF L2 / L1, worst in band (dB)
     - 1.06 / 1.47
     - 0.61 / 0.88
     - 0.67 / 1.00
     - 0.97 / 1.33
   * - K min L2 / L1
     - 4.62 / 2.42
     - 4.57 / 1.94
     - 5.98 / 3.03
     - 4.51 / 2.08
   * - B1 min L2 / L1
     - 0.051 / 0.011
     - 0.046 / 0.008
     - 0.035 / 0.010
     - 0.054 / 0.009
   * - settle L2 / L1 (%)
     - < 1e-7
     - < 1e-7
     - < 1e-6
     - < 1e-6
   * - supply power L2 / L1 (mW)
     - 4.69 / 2.54
     - 5.82 / 3.13
     - 5.47 / 2.95
     - 6.01 / 3.25
   * - tone gain in transient L2 / L1 (dB)
     - 20.55 / 20.06
     - 22.34 / 21.86
     - 19.57 / 19.32
     - 21.65 / 21.49

Every figure holds its every-corner limit at every crossing. The tightest is S11 in L2 at ff_hot_low, -9.6 dB against
-8 dB, which would miss the -10 dB that holds at tt alone. The L1 K falls to 1.94 at ss_cold_bcs, still well above 1.
No case was taken further, so no new row was added.

The switch-node check of the design review (both pull-ups within 0.2 V of VDD in L1 at ff_hot_low) was made on the
schematic run of 2026-12-23, which read 1.058 V and 1.074 V with VDD at 1.08 V. It was not repeated on the extraction.
