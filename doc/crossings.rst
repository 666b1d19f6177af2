Crossings
=========

The signoff corners pair slow transistors with cold, low supply and wcs passives, and fast transistors with
hot, high supply and bcs passives. We ran each block's shortest bench once, outside CI, where those pairs
cross: fast and hot at 1.08 V, and each process corner with the passives of the other end. Slow and cold is
the slow_cold corner itself. The block benches below ran on the schematics of this commit's cells, and the
whole mixer and the replica loop on the merged extraction of the drawn core with the other blocks as
schematics.

Block benches
-------------

``make block BENCH=... CORNER=... VDD=... PASSIVES=...`` for the transconductor with its bias, the CMFB load
and the LO buffer. lbm_mirror and lbm_quad have no bench of their own; the budget bench covers them with
the transconductor and load around them.

.. list-table::
   :header-rows: 1

   * - bench, figure
     - ff, 85 C, 1.08 V
     - ss, -40 C, 1.08 V, bcs
     - ff, 85 C, 1.32 V, wcs
   * - lbm_gm: diode current (uA), gm into the diode at 900 MHz (mS)
     - 199.7, 2.72
     - 194.9, 3.08
     - 205.2, 2.59
   * - lbm_gm: M1's drain-source voltage (V)
     - 0.479
     - 0.299
     - 0.700
   * - lbm_load: worst phase margin (deg), worst CM error (mV)
     - 84.7, 4.9
     - 77.9, 5.0
     - 75.9, 3.4
   * - lbm_load: trim current per side (uA), tail voltage over its saturation voltage (V)
     - 115 to 137, 0.269 / 0.182
     - 51 to 109, 0.176 / 0.125
     - 136 to 151, 0.406 / 0.182
   * - lbm_lobuf: gate swing (V), skew (ps), duty error (%)
     - 0.78, 1.7, 0.24
     - 0.79, 5.5, 0.54
     - 1.02, 0.6, 0.12
   * - lbm_lobuf: vbq (V), least source-drain voltage of M4 (V)
     - 0.379, 0.322
     - 0.195, 0.278
     - 0.543, 0.483

At slow transistors with bcs passives the LO buffer's skew is 5.5 ps, just over its 5 ps budget. We list it
rather than mend it: IIP2, the row that the skew moves, reads +62.6 dBm there on the extracted core (twotone,
no mismatch, the 5 MHz line resolved 70 dB above the no-RF window), against +25 dBm.

Whole mixer and replica loop
----------------------------

The supply crossings ran through ``signoff sim signoff/lobandmixer.toml conversion gm_loop --corner ...
--at vdd=... --out ...``. The passive crossings ran the decks that signoff wrote for slow_cold and fast_hot
(conversion, twotone and the replica loop's deck) with the resistor and capacitor libraries swapped, and
their post scripts on the results. The core is its merged extraction in every column.

.. list-table::
   :header-rows: 1

   * - crossing
     - gain (dB)
     - IF purity (dB)
     - power (mW)
     - IF common mode (V)
     - replica loop margin (deg), diode current (uA)
   * - ff, 85 C, 1.08 V
     - 4.33
     - 77.7
     - 4.08
     - 0.431
     - 100.9, 206
   * - ss, -40 C, 1.32 V
     - 5.81
     - 79.5
     - 5.16
     - 0.519
     - 110.8, 211
   * - ss, -40 C, 1.08 V, bcs
     - 4.94
     - 71.0
     - 3.73
     - 0.392
     - 105.8, 201
   * - ff, 85 C, 1.32 V, wcs
     - 4.84
     - 78.1
     - 5.49
     - 0.555
     - 105.1, 212

At ss with bcs passives the two-tone run gives IIP3 +2.15 dBm and IIP2 +62.6 dBm. Every crossing meets every row
that its benches print.
