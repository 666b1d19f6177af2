Crossings
=========

The signoff corners pair slow transistors with cold, low supply and wcs passives, and fast transistors with
hot, high supply and bcs passives. We ran each block's shortest bench once, outside CI, where those pairs
cross: fast and hot at 1.08 V, and each process corner with the passives of the other end. Slow and cold is
the slow_cold corner itself. Every figure below is from a schematic run of this commit's cells.

Block benches
-------------

``make block BENCH=... CORNER=... VDD=... PASSIVES=...`` for the transconductor, its replica loop, the CMFB
load and the LO buffer. lbm_mirror and lbm_quad have no bench of their own; the budget bench covers them with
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
   * - lbm_gm_loop: phase margin (deg), start-up error (mV)
     - 100.9, below 0.001
     - 105.7, below 0.001
     - 105.1, below 0.001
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

At slow transistors with bcs passives the LO buffer's skew is 5.5 ps, just over its 5 ps budget. No row of
the specification depends on that budget alone; IIP2 at that crossing, where the skew matters, has not been
run.

Whole mixer
-----------

The conversion bench at the supply crossings ran through ``signoff sim --at vdd=...``. The passive crossings
ran the deck that signoff wrote for slow_cold and fast_hot with the resistor and capacitor libraries swapped,
and its post script on the result.

.. list-table::
   :header-rows: 1

   * - crossing
     - gain (dB)
     - IF purity (dB)
     - power (mW)
     - IF common mode (V)
   * - ff, 85 C, 1.08 V
     - 4.60
     - 75.8
     - 4.13
     - 0.430
   * - ss, -40 C, 1.32 V
     - 6.14
     - 73.9
     - 5.25
     - 0.518
   * - ss, -40 C, 1.08 V, bcs
     - 5.05
     - 74.3
     - 3.78
     - 0.391
   * - ff, 85 C, 1.32 V, wcs
     - 5.26
     - 76.2
     - 5.59
     - 0.555

The budget bench at the same crossings estimates 3.8 to 4.9 dB of gain, and its harmonics and noise shares
stay within 2 dB and 3 points of the corners' own.
