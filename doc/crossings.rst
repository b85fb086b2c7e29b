Crossings
=========

The four sign-off corners pair slow transistors with slow passives and fast with fast. We also ran the crossings that
the ranges allow, once and outside CI, with ``make crossings`` (benches/crossings.toml, whole amplifier in schematic
transistors, no mismatch) on 2026-12-23. iip3 was not run there.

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
     - 20.05 / 19.65
     - 21.84 / 21.59
     - 20.21 / 19.83
     - 21.16 / 21.16
   * - S11 L2 / L1, worst in band (dB)
     - -10.1 / -13.2
     - -12.6 / -17.5
     - -18.8 / -21.1
     - -11.0 / -14.4
   * - NF L2 / L1, worst in band (dB)
     - 1.16 / 1.68
     - 0.68 / 1.02
     - 0.72 / 1.12
     - 1.08 / 1.54
   * - K min L2 / L1
     - 4.65 / 3.68
     - 4.72 / 3.59
     - 6.27 / 5.01
     - 4.54 / 3.23
   * - B1 min L2 / L1
     - 0.049 / 0.019
     - 0.044 / 0.017
     - 0.033 / 0.017
     - 0.052 / 0.018
   * - settle L2 / L1 (%)
     - < 1e-7
     - < 1e-7
     - < 1e-6
     - < 1e-6
   * - tone gain in transient L2 / L1 (dB)
     - 20.32 / 19.83
     - 22.13 / 21.78
     - 19.68 / 19.15
     - 21.45 / 21.34

Every figure holds its limit at every crossing. The tightest are S11 in L2 at ff_hot_low (-10.1 dB against -8 dB) and
the L1 tone gain at ff_cold_wcs (19.1 dB against 18 dB). Neither case was taken further, so no new row was added.

At ff_hot_low in L1 an operating point of the ac deck gave 1.058 V on the Cext switch node and 1.074 V on the tank
switch node with VDD at 1.08 V, so both pull-ups hold their node well within 0.2 V of VDD against the off switches'
leakage.
