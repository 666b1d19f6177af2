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
   * - 2
     - Transconductor current doubled at the same degeneration: M1/M2 96/0.13 um (ng 24) at 1.4 mA each, RS
       64.5 ohm (24 um wide), gm*RS 1.04; fixed bleed 156/0.5 um (39 units); lbm_gmbias replica scaled with it
       (Mreplica 16 um, Rreplica 4 um wide, Mbleed 44 um for 183 uA). Power 6.62 mW at tt
     - 20.80 dB (tt), 21.06 dB (slow_cold), 20.75 dB (fast_hot); all binding rows held at tt and slow_cold
   * - 3
     - Attempt 2 with the fixed bleed degenerated: 168/0.5 um (42 units) over RBF3/RBF5, 142 ohm of rppd to vdd
       (0.15 V), and its bias diode MB0 over RB0, 3 kohm, so that the ratio holds
     - 20.09 dB (tt), 20.31 dB (slow_cold), 20.13 dB (fast_hot); all binding rows held at tt and slow_cold.
       The best of the attempts, not drawn (see below)

Attempts 2 and 3
~~~~~~~~~~~~~~~~

Every figure below comes from ``signoff sim signoff/lobandmixer.toml BENCH --corner C --schematic`` (twotone with
``--samples 0``) on the schematics of commit 6338a27 with the changes listed above in cells/lbm_gm.sch, lbm_gmbias.sch and
lbm_mirror.sch. Attempt 1 was also rerun on the schematic in the same way, so all three rows compare like with
like. The changes are not committed.

.. list-table:: Binding rows on the schematic (tt / slow_cold; fast_hot where it was run)
   :header-rows: 1

   * - Figure (bench)
     - Limit
     - Attempt 1
     - Attempt 2
     - Attempt 3
   * - nf_ssb_db (noise)
     - at most 15 dB
     - 24.04 / 24.39 / 23.92
     - 20.80 / 21.06 / 20.75
     - 20.09 / 20.31 / 20.13
   * - gain_db (conversion)
     - 3 to 12 dB
     - 5.41 / 4.94 / 5.77
     - 9.46 / 9.11
     - 9.41 / 9.09 / 9.51
   * - iip3_dbm (twotone)
     - at least -5 dBm
     - +2.97 / +1.59
     - -1.70 / -3.09
     - -1.89 / -3.16
   * - icp1db_dbm (compression)
     - at least -16 dBm
     - -6.83 / -7.90
     - -11.11 / -12.14
     - -11.22 / -12.19
   * - pm_deg (cmfb)
     - at least 55 deg
     - 77.3 / 77.8
     - 76.0 / 76.1
     - 76.7 / 77.5 / 76.0
   * - cm_error_mv (cmfb)
     - at most 50 mV
     - 3.02 / 2.11
     - 4.66 / 3.30
     - 6.27 / 7.02 / 4.38
   * - trim_ua, pair on (cmfb)
     - 0 to 250 uA (no row)
     - 146 / 118
     - 160 / 130
     - 172 / 161 / 175
   * - power_mw (conversion)
     - at most 8 mW at tt
     - 4.65
     - 6.62
     - 6.62 (7.89 at fast_hot)
   * - diode_ua (gm_loop)
     - 150 to 260 uA
     - 
     - 209 / 200 / 215
     - 174 / 166 / 181
   * - pm_deg (gm_loop)
     - at least 60 deg
     - 
     - 112 / 112 / 108
     - 112 / 112 / 108
   * - pm_deg (lobuf_loop)
     - at least 60 deg
     - 
     - 88.5 (slow_cold)
     - 86.4 / 88.5 / 87.4

Both loops start up within 1 uV of their operating points. We did not run twotone or compression at fast_hot,
the 16 IIP2 samples, the extracted core or the model bench. Neither attempt is drawn. Adopting attempt 3 means
redrawing lbm_core (M1/M2 twice as wide, RS twice as wide, two 168 um bleeds with RBF3/RBF5, and RB0), deriving
core_gain's limit again, and fitting the model again. core_gain.sp would also need its bias stand-in doubled: its
gate diode is one sixth of the old M1, so it would leave the new diode almost no current.

Where the noise goes
^^^^^^^^^^^^^^^^^^^^

The post script's factor is F = 2A + B. A is the pair-on noise at 900 MHz ahead of the quad over the source's
share. It is counted twice, once for the signal band and once for the image. B is the quad and the load at the
20 MHz IF, taken at the crossing. Each gate sees 12.5 ohm of noise resistance from its source half and another
12.5 ohm from its termination half, so A = 2 + Rn/12.5, where Rn is each device's noise referred to the gate, per
side. The table below gives Rn for each device group (noise bench, tt, pair on) and the shares from ``make budget
CORNER=tt``.

.. list-table::
   :header-rows: 1

   * - Rn per side (ohm)
     - Attempt 1
     - Attempt 2
     - Attempt 3
   * - degeneration RS
     - 185
     - 95
     - 95
   * - M1/M2
     - 116
     - 57
     - 57
   * - diode M3/M5
     - 212
     - 53
     - 53
   * - fixed bleed (MBF, with RBF in attempt 3)
     - 246
     - 216
     - 98
   * - trim bleed MBT
     - 118
     - 31
     - 32
   * - outputs M4/M6
     - 122
     - 49
     - 50
   * - load and IF
     - 43
     - 17
     - 17
   * - all but source and termination
     - 1046
     - 520
     - 404
   * - 2A + B at tt
     - 166.9 + 86.8
     - 85.4 + 34.7
     - 66.8 + 35.3
   * - budget shares gm / mirror / load / source
     - 29.3 / 65.3 / 2.3 / 1.2 %
     - 30.4 / 64.0 / 1.8 / 2.3 %
     - 38.7 / 54.1 / 2.3 / 2.9 %
   * - budget gm_ms, coupling, mirror_gain
     - 3.10, 0.964, 2.48
     - 5.72, 0.916, 2.25
     - 5.72, 0.918, 2.24

Attempt 2 doubles the current that reaches the diode node for each volt at the gates (gm_ms 3.10 to 5.72 mS),
and it keeps gm*RS near 1. The diode current stays at 0.2 mA (gm_diode row), so the diode's noise and that of the
outputs are referred through a transconductance 1.8 times larger and fall fourfold. RS and M1 halve. The bleed
carries 1 mA instead of 0.29 mA, though, and then holds 40 % of A. Attempt 3 degenerates it: with 0.15 V across
RBF3 the bleed's noise current is mostly the resistor's 1/R and falls from 216 to 98 ohm. We lose 0.4 dB between the pins
and the gates (the coupling falls to 0.92 with M1's gate capacitance)
and 0.9 dB of mirror gain (a larger capacitance at dp). The conversion gain still rises by 4.0 dB.

We also ran the other levers, each on the noise bench alone at tt. None of these was carried to the other benches.

.. list-table::
   :header-rows: 1

   * - Change from attempt 1 (noise bench, tt, schematic)
     - nf_ssb
     - Cause
   * - Fixed bleed as a 2.2 kohm rppd to vdd
     - 24.14 dB
     - A falls by 0.7 dB. The resistor's 0.46 mS beside the diode's 1.69 mS takes a fifth of the RF current,
       though, and B rises by as much
   * - Fixed bleed and MB0 at L = 1 or 2 um
     - 23.89, 23.92 dB
     - The bleed's gm halves but its noise current falls only 22 %, with VDS 0.63 V against a VDSAT of 0.43 V
   * - Fixed bleed degenerated by 0.19 V, first-cut currents
     - 23.66 dB
     - The bleed is only a quarter of A at 0.29 mA
   * - k = 2 (M4c/M6c out), RL and the CM target resistor 1.5 times, RS halved
     - 23.48 dB (21.87 with RS halved alone)
     - k multiplies the diode's and the bleed's noise as much as it multiplies the signal. A smaller k only cuts
       the RF current at the quad, so B grows. With 1.5 times the transconductor current as well: 23.46 dB
   * - RS halved, a quarter, an eleventh (replica matched)
     - 21.87, 20.50, 19.52 dB
     - The estimate's conversion gain rises by 2.3, 3.7 and 4.8 dB. IIP3 was not run
   * - Transconductor current 1.5 times, same gm*RS
     - 21.99 dB
     - As attempt 2, one step short

What 15 dB would take
^^^^^^^^^^^^^^^^^^^^^

15 dB means F at most 31.6. In attempt 3, 2A (66.8) and B (35.3) each exceed that alone.

- The front: 2A at most 31.6 needs Rn at most 172 ohm per side, against 404 ohm. RS and M1 alone hold 152 ohm
  of it. With a noiseless mirror (diode, bleeds and outputs, 233 ohm), A would still be 15.7. The figure would
  be 18.2 dB with B as it is, and 15.5 dB with the quad noiseless too (the load's 4 of B would remain). The quad's crossing term is counted
  for the whole LO period, so the estimate overstates it. Even with B at zero, the front of attempt 3 alone is
  18.2 dB.
- The transconductance: over every point we ran, the figure falls about 1 dB for each dB of conversion gain (0.95
  dB per dB over the RS sweep, 3.95 dB for 4.0 dB between attempts 1 and 3). B goes as the inverse square of the
  RF current at the quad, and A falls with the transconductance ahead of the mirror. From attempt 3's worst corner
  (20.31 dB at slow_cold), 15 dB needs about 5.3 dB more. That is a conversion gain near 14.8 dB at fast_hot,
  above the 12 dB limit.
- The linearity: IIP3 falls dB for dB with that transconductance, because the mirror and the quad see the larger
  signal current (between attempts 1 and 3, gain +4.0 dB and IIP3 -4.9 dB at tt, -4.8 dB at slow_cold; the
  budget bench's HD3 of the mirror and quad rises 7 dB at -20 dBm). Another 5.3 dB would put IIP3 near -8.5 dBm
  and ICP1dB near -17.5 dBm at slow_cold, against -5 and -16.
- The power: attempt 3 draws 6.62 mW. The 8 mW limit allows 1.15 mA more, or 1.4 times the transconductor current
  at the same gm*RS (about 3 dB of transconductance), even before the linearity stops it.

The room left on the schematic is 1.8 dB of IIP3 at slow_cold and 2.5 dB of gain at fast_hot. The best this
topology reaches within the binding rows is therefore about 18.5 dB, with no IIP3 margin left. 15 dB is out of
reach. Even a noiseless mirror and a noiseless quad at attempt 3's transconductance would miss it, and the other
route needs 5 dB more transconductance than IIP3, ICP1dB and the gain ceiling allow. With three attempts recorded, nf_ssb can take ``out_of_reach`` in
the locked limits, and the architecture's noise row would read 20 to 21 dB (attempt 3, if it is drawn) or 24 dB
(first cut).

Why attempt 3 is not drawn
^^^^^^^^^^^^^^^^^^^^^^^^^^

Attempt 3 takes 4 dB off the estimate but still misses 15 dB by 5 dB, and it gives up the other stretch row:
its IIP3 of -3.16 dBm at slow_cold (schematic) misses iip3_stretch (at least 0 dBm), which the drawn core meets
at +2.24 dBm. It would also take 2 mW more, a new layout, a new core_gain limit and a new model fit. We keep the
first cut, whose figure on the extraction stays the row's printed best: 24.1 to 24.5 dB.
