..
   Written by lobandmixer.datasheet (make datasheet); edit the generator, not this file.

lobandmixer datasheet
=====================

lobandmixer is a double-balanced downconversion mixer for the 900 MHz receive path of a sub-GHz radio on IHP
SG13G2 at 1.2 V. It is a current folded mirror mixer: the transconductor and the switching quad sit in
separate branches joined by PMOS current mirrors with a ratio of 3, so no branch stacks more than two
transistors. The transconductor, mirrors and quad are drawn and extracted (lbm_core); the replica bias loop,
IF load with its common-mode loop, LO buffer and bias are transistor schematics. The IP has no digital logic:
the LO buffer is transistor-level, so the sign-off's logic items (a self-checking bench, a reset test in
Icarus, the OpenROAD flow and a logic fault) do not apply.

Figures come from the `signoff run` of both configurations at commit dda1b4f
(lobandmixer: PASS, 2026-12-24 15:06 UTC; lbm_core: PASS,
2026-12-24 14:43 UTC), from `make model` (make model MODEL_CORNER=slow_cold at commit dda1b4f) and from `make power` at tt.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - rfp, rfn
     - input
     - RF at 900 MHz, 100 ohm differential termination on chip, pins at 0 V DC
   * - lo
     - input
     - LO clock at 880 MHz, CMOS levels (benches: a pulse behind 50 ohm with 30 ps edges)
   * - ifp, ifn
     - output
     - IF at 20 MHz into 1 kohm per side to a floating midpoint and 1 pF per side
   * - iref
     - input
     - 50 uA reference current pushed into the pin

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - supply
     - 1.08 to 1.32 V
   * - temperature
     - -40 to 85 C
   * - RF
     - 900 MHz
   * - LO
     - 880 MHz
   * - IF
     - 20 MHz
   * - reference current
     - 50 uA
   * - corners
     - tt (tt, 1.2 V, 27 C); slow_cold (ss, 1.08 V, -40 C, wcs passives); fast_hot (ff, 1.32 V, 85 C, bcs passives)

Rows against their limits
-------------------------

Worst is the value nearest the limit over the corners (and over the 16 mismatch samples for iip2). In
signoff/lobandmixer.toml the core is its merged extraction and the other blocks their schematics with
estimated wire loads; signoff/lbm_core.toml judges the core alone. The noise figure is an estimate from .noise
at frozen LO states, since ngspice has no periodic noise analysis.

.. list-table::
   :header-rows: 1

   * - Row
     - What
     - Limit
     - Budget
     - Worst (where)
     - Range
     - View
     - Status
   * - function_tt
     - whole mixer at typical: the 20 MHz IF line stands above every other IF line from 5 to 400 MHz, RF -30 dBm
     - at least 30 dB
     -  
     - 74.54 dB (tt)
     -  
     - extracted core, other blocks schematic
     - met
   * - function
     - whole mixer at every corner: the 20 MHz IF line stands above every other IF line from 5 to 400 MHz, RF -30 dBm
     - at least 30 dB
     -  
     - 72.55 dB (slow_cold)
     - 72.55 to 81.7 dB
     - extracted core, other blocks schematic
     - met
   * - conv_gain
     - conversion voltage gain, differential IF at 20 MHz over differential RF at the pins, extracted transistors
     - 3 to 12 dB
     - 6.4 dB at tt, at least 4.5 dB at fast_hot
     - 4.474 dB (slow_cold)
     - 4.474 to 5.515 dB
     - extracted core, other blocks schematic
     - met
   * - iip3
     - input IP3, available power from the 100 ohm source, worse of the 15 and 30 MHz products, extracted transistors
     - at least -5 dBm
     - 0 to +3 dBm
     - 2.242 dBm (slow_cold)
     - 2.242 to 3.711 dBm
     - extracted core, other blocks schematic
     - met
   * - icp1db
     - input 1 dB compression, available power from the 100 ohm source, extracted transistors
     - at least -16 dBm
     - about -13 dBm
     - -7.762 dBm (slow_cold)
     - -7.762 to -6.038 dBm
     - extracted core, other blocks schematic
     - met
   * - iip2
     - input IP2 from the 5 MHz product, worst of 16 mismatch samples at typical
     - at least 25 dBm
     - above +40 dBm
     - 55.5 dBm (tt sample 8)
     - 55.5 to 70.04 dBm
     - extracted core, other blocks schematic
     - met
   * - cmfb_pm
     - phase margin of the common-mode feedback loop
     - at least 55 deg
     - above 60 deg
     - 77.42 deg (tt)
     - 77.42 to 77.9 deg
     - extracted core, other blocks schematic
     - met
   * - cmfb_cm
     - IF common mode, magnitude of its distance from the common-mode target, LO running
     - at most 50 mV
     -  
     - 3.373 mV (tt)
     - 2.377 to 3.373 mV
     - extracted core, other blocks schematic
     - met
   * - power
     - supply power with the LO running, reference current included
     - at most 8 mW
     - about 4.3 mW
     - 4.593 mW (tt)
     -  
     - extracted core, other blocks schematic
     - met
   * - model_gain
     - magnitude of the Verilog-A model's conversion gain less the extracted transistors', same corner
     - at most 0.5 dB
     - 0.2 dB
     - 0.08465 dB (slow_cold)
     - 0.03604 to 0.08465 dB
     - model against extracted core
     - met
   * - nf_ssb
     - SSB noise figure, an estimate from .noise at frozen LO phases
     - at most 15 dB
     - 19 to 21 dB
     - 24.54 dB (slow_cold)
     - 24.08 to 24.54 dB
     - extracted core, other blocks schematic
     - missed, stretch
   * - iip3_stretch
     - input IP3, stretch
     - at least 0 dBm
     -  
     - 2.242 dBm (slow_cold)
     - 2.242 to 3.711 dBm
     - extracted core, other blocks schematic
     - met, stretch
   * - gm_loop_pm
     - phase margin of lbm_gmbias's replica bias loop, Tian's probe with the core as its gate-bias load
     - at least 60 deg
     -  
     - 101.3 deg (fast_hot)
     - 101.3 to 110.4 deg
     - extracted core, other blocks schematic
     - met
   * - gm_startup
     - lbm_gmbias's output after a 1 us supply and iref ramp from zero, against its operating point
     - at most 1 mV
     -  
     - 1.237e-08 mV (slow_cold)
     - 3.856e-09 to 1.237e-08 mV
     - extracted core, other blocks schematic
     - met
   * - gm_diode
     - mirror diode current set by lbm_gmbias's replica loop, trim held at 120 uA by the bench
     - 150 to 260 uA
     -  
     - 213.1 uA (fast_hot)
     - 198.3 to 213.1 uA
     - extracted core, other blocks schematic
     - met
   * - lobuf_loop_pm
     - phase margin of lbm_lobuf's vbq replica loop, Tian's probe at the follower's gate
     - at least 60 deg
     -  
     - 86.3 deg (tt)
     - 86.3 to 88.45 deg
     - extracted core, other blocks schematic
     - met
   * - lobuf_startup
     - vbq after a 1 us supply and iref ramp from zero, against its operating point
     - at most 1 mV
     -  
     - 5.574e-08 mV (tt)
     - 1.132e-08 to 5.574e-08 mV
     - extracted core, other blocks schematic
     - met
   * - model_conv_gain
     - the Verilog-A model's conversion gain, fitted at the corner, held to the specification's gain limits
     - 3 to 12 dB
     -  
     - 4.558 dB (slow_cold)
     - 4.558 to 5.551 dB
     - model
     - met
   * - model_iip3
     - the Verilog-A model's IIP3 from the two-tone bench, held to the specification's IIP3 limit
     - at least -5 dBm
     -  
     - 4.476 dBm (slow_cold)
     - 4.476 to 6.475 dBm
     - model
     - met
   * - core_gain
     - differential IF current over RF source current at 900 MHz, pair on, LO frozen, bench bias, IF pins loaded as in the mixer
     - at least -4.8 dB
     -  
     - -4.543 dB (fast_hot)
     - -4.543 to -4.088 dB
     - extracted
     - met
   * - lu_b
     - N+ areas with any part more than 20 um from a substrate tie
     - at most 0
     -  
     - 0 (tt)
     - 0 to 0
     - extracted
     - met
   * - metal1_wide_space
     - Metal1 closer than 0.22 um beside a line wider than 0.3 um over a run above 1 um
     - at most 0
     -  
     - 0 (tt)
     - 0 to 0
     - extracted
     - met
   * - metal1_wide10_space
     - Metal1 closer than 0.6 um where width and run pass 10 um
     - at most 0
     -  
     - 0 (tt)
     - 0 to 0
     - extracted
     - met
   * - metal2_5_wide_space
     - Metal2 to Metal5 closer than 0.24 um beside a line wider than 0.39 um over a run above 1 um
     - at most 0
     -  
     - 0 (tt)
     - 0 to 0
     - extracted
     - met
   * - metal2_5_wide10_space
     - Metal2 to Metal5 closer than 0.6 um where width and run pass 10 um
     - at most 0
     -  
     - 0 (tt)
     - 0 to 0
     - extracted
     - met
   * - topmetal2_wide_space
     - TopMetal2 closer than 5 um beside a line wider than 5 um over a run above 50 um
     - at most 0
     -  
     - 0 (tt)
     - 0 to 0
     - extracted
     - met

The model's own rows (model_conv_gain, model_iip3) hold the Verilog-A model to the specification's limits,
since its fit follows any slip in the core. Against the transistors at slow_cold (make model):

.. list-table::
   :header-rows: 1

   * - Bench
     - Input (dBm)
     - Figure
     - Model
     - Transistors
     - Difference (dB)
   * - twotone
     - -20.0
     - fundamental_dbv
     - -22.21
     - -22.35
     - +0.14
   * - twotone
     - -20.0
     - im3_dbv
     - -71.04
     - -66.83
     - -4.22
   * - twotone
     - -23.0
     - fundamental_dbv
     - -25.17
     - -25.28
     - +0.11
   * - twotone
     - -23.0
     - im3_dbv
     - -80.00
     - -76.04
     - -3.96
   * - compression
     - -20.0
     - gain_db
     - -1.22
     - -1.30
     - +0.09
   * - compression
     - -4.0
     - gain_db
     - -2.50
     - -4.07
     - +1.57

The model's conversion gain is fitted within 0.1 dB; its cubic comes from a two-tone with the pair fully on,
so it leaves out the quad's distortion while it switches and reads IIP3 about 2 dB high, and its compression
is softer than the transistors' above -10 dBm.

Curves
------

.. image:: datasheet_compression.png

.. image:: datasheet_intercept.png

.. image:: datasheet_spectrum.png

.. image:: datasheet_cmfb.png

Power by block
--------------

Supply power of each block's vdd pin with the LO running and no RF, tt, extracted core (`make power`).
lbm_bias only sinks: the currents it sets are drawn through the other blocks' own vdd pins.

.. list-table::
   :header-rows: 1

   * - Block
     - Power (mW)
   * - lbm_core: transconductor, mirrors and quad
     - 3.107
   * - lbm_gmbias: replica bias loop
     - 0.269
   * - lbm_load: IF load and CMFB
     - 0.250
   * - lbm_lobuf: LO buffer
     - 0.908
   * - lbm_bias
     - 0.000
   * - reference current at the iref pin
     - 0.060
   * - total
     - 4.593

Area
----

The drawn core lbm_core is 6156 um2 (57.8 x 106.5 um). The other blocks are not drawn yet.

.. image:: lbm_core.png

CPU time
--------

Each bench's runs, timed from the files of its run folders in the signoff run above (one core a run, with
other runs beside it on the same machine); 132 CPU-minutes in all, faults not included.

.. list-table::
   :header-rows: 1

   * - Configuration: bench
     - Runs
     - CPU-minutes
   * - lobandmixer: cmfb
     - 3
     - 8.5
   * - lobandmixer: compression
     - 3
     - 12.8
   * - lobandmixer: conversion
     - 3
     - 6.2
   * - lobandmixer: gm_loop
     - 3
     - 0.4
   * - lobandmixer: lobuf_loop
     - 3
     - 0.6
   * - lobandmixer: model
     - 3
     - 11.5
   * - lobandmixer: noise
     - 3
     - 0.1
   * - lobandmixer: twotone
     - 19
     - 92.0
   * - lbm_core: core_gain
     - 3
     - 0.0
   * - lbm_core: layout_rules
     - 3
     - 0.0
