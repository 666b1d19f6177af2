Crossings
=========

The signoff corners pair slow transistors with cold, low supply and wcs passives, and fast transistors with
hot, high supply and bcs passives. We ran each block's shortest bench once, outside CI, where those pairs
cross: fast and hot at 1.08 V, and each process corner with the passives of the other end. Slow and cold is
the slow_cold corner itself. The block benches ran on the schematics of the cells as committed with the drawn
macro; the whole mixer and the replica loop ran on every block's merged extraction with the macro's own wire
loads, as signoff/lobandmixer.toml simulates them.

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
     - 84.5, 4.9
     - 77.9, -4.9
     - 75.9, 3.5
   * - lbm_load: trim current per side (uA), tail voltage over its saturation voltage (V)
     - 115 to 138, 0.267 / 0.182
     - 51 to 110, 0.173 / 0.125
     - 136 to 151, 0.404 / 0.182
   * - lbm_lobuf: skew (ps), worst duty error (%)
     - 2.5, 0.51
     - 6.0, 0.33
     - 1.7, 0.30
   * - lbm_lobuf: vbq (V), least source-drain voltage of M4 (V)
     - 0.379, 0.319
     - 0.195, 0.275
     - 0.543, 0.481

At slow transistors with bcs passives the LO buffer's schematic reads a skew of 6.0 ps, over its 5 ps budget.
The schematic carries estimated wire loads; the drawn buffer in the whole mixer reads 0.44 ps at the same
crossing (below), and its own row lobuf_skew holds the drawn cell at slow_cold. We list the schematic's
figure rather than mend it, since the drawn cell is what the macro uses.

Whole mixer and replica loop
----------------------------

``make crossings`` runs the gates bench (the conversion bench with the quad's gate lines written) and the
replica loop through ``signoff sim benches/crossings.toml``, which adds the four crossings as corners to
signoff/lobandmixer.toml. The skew and duty are read at gp and gn on the core's side, as lobuf_edges defines
them, over the conversion's 200 ns window.

.. list-table::
   :header-rows: 1

   * - crossing
     - gain (dB)
     - IF purity (dB)
     - power (mW)
     - IF common mode (V)
     - LO skew at gp, gn (ps), duty error (%)
     - replica loop margin (deg), diode current (uA)
   * - ff, 85 C, 1.08 V
     - 4.31
     - 77.0
     - 4.11
     - 0.432
     - 1.59, 0.47
     - 100.8, 206
   * - ss, -40 C, 1.32 V
     - 5.75
     - 73.8
     - 5.20
     - 0.521
     - 4.54, 0.72
     - 110.6, 211
   * - ss, -40 C, 1.08 V, bcs
     - 4.94
     - 77.3
     - 3.77
     - 0.394
     - 0.44, 0.31
     - 105.6, 201
   * - ff, 85 C, 1.32 V, wcs
     - 4.79
     - 75.6
     - 5.51
     - 0.558
     - 3.08, 0.41
     - 105.0, 212

At ss with bcs passives the two-tone run (``signoff sim benches/crossings.toml twotone --corner slow_cold_bcs
--samples 0``, no mismatch) gives IIP3 +2.26 dBm and IIP2 of at least +71.0 dBm: the 5 MHz line stands 61 dB
above the no-RF window but rises at 0.42 dB/dB, so the figure is the bound that the line and floor together
allow. Every crossing meets every row that its benches print.
