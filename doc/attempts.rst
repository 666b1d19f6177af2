Attempts at unmet rows
======================

Each row of the specification that a run has missed, with every attempt at it and its best figure. A row may
be shown out of reach only after analysis and three recorded attempts.

nf_ssb (stretch, at most 15 dB)
-------------------------------

The figure is an estimate from .noise at frozen LO states (noise bench). The budget bench at tt puts two
thirds of the output noise at 900 MHz in lbm_mirror (the diodes and the bleed) and most of the rest in
lbm_gm. The architecture's own estimate for this topology is 19 to 21 dB, and it says that 15 dB needs more
transconductance than the linearity allows.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Figure (noise bench, schematic)
   * - 1
     - First cut: RS 129 ohm, gm*RS 0.94, bleed 0.4 mA per side at L = 0.5 um
     - 23.7 to 24.0 dB over tt, slow_cold and fast_hot
