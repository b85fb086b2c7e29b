Crossings
=========

The four sign-off corners pair slow transistors with slow passives and fast with fast. We also ran the crossings that
the ranges allow, once and outside CI, with the benches of ``make crossings`` (records/crossings.toml, no mismatch) on
2026-12-24 from 09:06 to 09:20 UTC, on one extraction of the whole IP with its pads and bias_ref drawn. The runs went
through ``signoff sim`` one bench and one crossing at a time, one after another. iip3 and loop were not run there.
Earlier runs on the schematics (2026-12-23) and on the extracted core with bias_ref as a schematic (2026-12-24) held
every limit too and are replaced by this one.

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
     - 20.33 / 20.02
     - 22.12 / 21.85
     - 20.31 / 20.09
     - 21.43 / 21.44
   * - S11 L2 / L1, worst in band (dB)
     - -8.5 / -9.6
     - -10.9 / -11.8
     - -15.3 / -14.2
     - -9.5 / -10.7
   * - NF L2 / L1, worst in band (dB)
     - 1.05 / 1.42
     - 0.60 / 0.84
     - 0.66 / 0.96
     - 0.96 / 1.28
   * - K min L2 / L1
     - 4.51 / 2.26
     - 4.44 / 1.85
     - 5.80 / 2.79
     - 4.40 / 1.99
   * - B1 min L2 / L1
     - 0.051 / 0.012
     - 0.046 / 0.008
     - 0.035 / 0.010
     - 0.054 / 0.010
   * - settle L2 / L1 (%)
     - < 1e-6
     - < 1e-6
     - < 2e-6
     - < 1e-6
   * - supply power L2 / L1 (mW)
     - 4.69 / 2.54
     - 5.81 / 3.13
     - 5.47 / 2.95
     - 6.01 / 3.25
   * - tone gain in transient L2 / L1 (dB)
     - 20.60 / 20.16
     - 22.40 / 21.98
     - 19.79 / 19.41
     - 21.69 / 21.54

Every figure holds its every-corner limit at every crossing. The tightest is S11 in L2 at ff_hot_low, -8.5 dB against
-8 dB, where the MIM's best case moves the input resonance up, as at ff_cold. The L1 K falls to 1.85 at
ss_cold_bcs, still well above 1. No case was taken further, so no new row was added, and the S11 margin at
ff_hot_low stands in the pending list with the S11 target.

The switch-node check of the design review (both pull-ups within 0.2 V of VDD in L1 at ff_hot_low) was made on the
schematic run of 2026-12-23, which read 1.058 V and 1.074 V with VDD at 1.08 V. It was not repeated on the extraction.
