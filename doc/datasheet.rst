..
   Written by lobandmixer.datasheet (make datasheet); edit the generator, not this file.

lobandmixer datasheet
=====================

lobandmixer is a double-balanced downconversion mixer for the 900 MHz receive path of a sub-GHz radio on IHP
SG13G2 at 1.2 V. It is a current folded mirror mixer: the transconductor and the switching quad sit in
separate branches joined by PMOS current mirrors with a ratio of 3, so no branch stacks more than two
transistors. Every block is drawn, and the macro lbm_mixer places the five cells with its own rails, straps
and pins. The IP has no digital logic: the LO buffer is transistor-level, so the sign-off's logic items (a
self-checking bench, a reset test in Icarus, the OpenROAD flow and a logic fault) do not apply. With en low the
macro draws only leakage.

Figures come from the `signoff run` of every configuration whose committed inputs, as its report lists them, are those of commit 3a2d32e
(lobandmixer: PASS, 2026-12-25 10:48 UTC; lbm_mixer: PASS, 2026-12-25 10:42 UTC; lbm_core: PASS, 2026-12-25 10:35 UTC; lbm_gmbias: PASS, 2026-12-25 10:36 UTC; lbm_load: PASS, 2026-12-25 10:36 UTC; lbm_lobuf: PASS, 2026-12-25 10:38 UTC; lbm_bias: PASS, 2026-12-25 10:35 UTC), from `make model`
(make model MODEL_CORNER=slow_cold at commit 3a2d32e) and from `make power` at tt.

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
     - 50 uA reference current pushed into the pin while en is high; stopped by the SoC while en is low
   * - en
     - input
     - power-down, CMOS levels, high is on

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

Worst is the value nearest the limit over the three corners (and over the 16 mismatch samples for iip2).
The corners do not include slow transistors at 85 C and 1.08 V, where the conversion gain is the lowest
that any of our runs reads: 3.362 dB (`make tran CORNER=ss VDD=1.08 TEMP=85` at commit 3fcd5a7). In
signoff/lobandmixer.toml every block is its merged extraction and the nets between them carry the capacitance
that Magic extracts from the macro's own wires; signoff/lbm_mixer.toml simulates the whole macro's one merged
extraction. The noise figure is an estimate from .noise at frozen LO states, since ngspice has no periodic
noise analysis.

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
     - 74.72 dB (tt)
     -  
     - blocks' merged extractions, macro's wires
     - met
   * - function
     - whole mixer at every corner: the 20 MHz IF line stands above every other IF line from 5 to 400 MHz, RF -30 dBm
     - at least 30 dB
     -  
     - 69.56 dB (slow_cold)
     - 69.56 to 82.15 dB
     - blocks' merged extractions, macro's wires
     - met
   * - conv_gain
     - conversion voltage gain, differential IF at 20 MHz over differential RF at the pins, extracted transistors
     - 3 to 12 dB
     - 5.28 to 5.96 dB
     - 4.442 dB (slow_cold)
     - 4.442 to 5.512 dB
     - blocks' merged extractions, macro's wires
     - met
   * - iip3
     - input IP3, available power from the 100 ohm source, worse of the 15 and 30 MHz products, extracted transistors
     - at least -5 dBm
     - 1.30 to 2.52 dBm
     - 2.303 dBm (slow_cold)
     - 2.303 to 3.643 dBm
     - blocks' merged extractions, macro's wires
     - met
   * - icp1db
     - input 1 dB compression, available power from the 100 ohm source, extracted transistors
     - at least -16 dBm
     -  
     - -7.658 dBm (slow_cold)
     - -7.658 to -5.916 dBm
     - blocks' merged extractions, macro's wires
     - met
   * - iip2
     - input IP2 from the 5 MHz product, worst of 16 mismatch samples at typical
     - at least 25 dBm
     -  
     - 54.37 dBm (tt sample 8)
     - 54.37 to 95.23 dBm
     - blocks' merged extractions, macro's wires
     - met
   * - cmfb_pm
     - phase margin of the common-mode feedback loop
     - at least 55 deg
     -  
     - 76.99 deg (fast_hot)
     - 76.99 to 77.62 deg
     - blocks' merged extractions, macro's wires
     - met
   * - cmfb_cm
     - IF common mode, magnitude of its distance from the common-mode target, LO running
     - at most 50 mV
     -  
     - 3.252 mV (tt)
     - 2.267 to 3.252 mV
     - blocks' merged extractions, macro's wires
     - met
   * - power
     - supply power with the LO running, reference current included
     - at most 8 mW
     -  
     - 4.626 mW (tt)
     -  
     - blocks' merged extractions, macro's wires
     - met
   * - model_gain
     - magnitude of the Verilog-A model's conversion gain less the extracted transistors', same corner
     - at most 0.5 dB
     -  
     - 0.08849 dB (slow_cold)
     - 0.03653 to 0.08849 dB
     - model against extracted blocks
     - met
   * - nf_ssb
     - SSB noise figure, an estimate from .noise at frozen LO phases
     - at most 15 dB
     -  
     - 24.55 dB (slow_cold)
     - 24.09 to 24.55 dB
     - blocks' merged extractions, macro's wires
     - missed, stretch
   * - iip3_stretch
     - input IP3, stretch
     - at least 0 dBm
     -  
     - 2.303 dBm (slow_cold)
     - 2.303 to 3.643 dBm
     - blocks' merged extractions, macro's wires
     - met, stretch
   * - model_conv_gain
     - the Verilog-A model's conversion gain, fitted at the corner, held to the specification's gain limits
     - 3 to 12 dB
     -  
     - 4.535 dB (slow_cold)
     - 4.535 to 5.553 dB
     - model
     - met
   * - model_iip3
     - the Verilog-A model's IIP3 from the two-tone bench, held to the specification's IIP3 limit
     - at least -5 dBm
     -  
     - 2.31 dBm (slow_cold)
     - 2.31 to 3.607 dBm
     - model
     - met
   * - model_iip3_error
     - the model's IIP3 against the transistors', both from two tones with the LO running, magnitude of the difference
     - at most 1 dB
     -  
     - 0.03494 dB (fast_hot)
     - 0.005257 to 0.03494 dB
     - model against extracted blocks
     - met
   * - wake_us
     - from en rising until the 20 MHz IF line stays within 1 dB of its settled value, LO running, RF at -30 dBm
     - at most 1 us
     -  
     - 0.56 us (slow_cold)
     - 0.33 to 0.56 us
     - blocks' merged extractions, macro's wires
     - met
   * - pd_current
     - magnitude of the mean supply current with en low, LO running and RF at -30 dBm, over whole LO periods of a transient
     - at most 10 uA
     -  
     - 1.689 uA (fast_hot)
     - 0.08746 to 1.689 uA
     - blocks' merged extractions, macro's wires
     - met
   * - gm_loop_pm
     - phase margin of lbm_gmbias's replica bias loop, Tian's probe with the core as its gate-bias load
     - at least 60 deg
     -  
     - 101.1 deg (fast_hot)
     - 101.1 to 110.3 deg
     - blocks' merged extractions, macro's wires
     - met
   * - gm_startup
     - lbm_gmbias's output after a 1 us supply and iref ramp from zero, against its operating point
     - at most 1 mV
     -  
     - 2.065e-08 mV (tt)
     - 4.371e-09 to 2.065e-08 mV
     - blocks' merged extractions, macro's wires
     - met
   * - gm_diode
     - mirror diode current set by lbm_gmbias's replica loop, trim held at 120 uA by the bench
     - 150 to 260 uA
     -  
     - 213.1 uA (fast_hot)
     - 198.3 to 213.1 uA
     - blocks' merged extractions, macro's wires
     - met
   * - lobuf_loop_pm
     - phase margin of lbm_lobuf's vbq replica loop, Tian's probe at the follower's gate
     - at least 60 deg
     -  
     - 85.98 deg (tt)
     - 85.98 to 88.11 deg
     - blocks' merged extractions, macro's wires
     - met
   * - lobuf_startup
     - vbq after a 1 us supply and iref ramp from zero, against its operating point
     - at most 1 mV
     -  
     - 6.814e-08 mV (fast_hot)
     - 1.416e-08 to 6.814e-08 mV
     - blocks' merged extractions, macro's wires
     - met
   * - conv_gain
     - the specification's conversion gain row on the whole macro's merged extraction
     - 3 to 12 dB
     - 5.28 to 5.96 dB
     - 4.442 dB (slow_cold)
     - 4.442 to 5.512 dB
     - macro's merged extraction
     - met
   * - lu_b
     - N+ areas with any part more than 20 um from a substrate tie
     - at most 0
     -  
     - 0 (tt)
     - 0 to 0
     - macro's merged extraction
     - met
   * - metal1_wide_space
     - Metal1 closer than 0.22 um beside a line wider than 0.3 um over a run above 1 um
     - at most 0
     -  
     - 0 (tt)
     - 0 to 0
     - macro's merged extraction
     - met
   * - metal1_wide10_space
     - Metal1 closer than 0.6 um where width and run pass 10 um
     - at most 0
     -  
     - 0 (tt)
     - 0 to 0
     - macro's merged extraction
     - met
   * - metal2_5_wide_space
     - Metal2 to Metal5 closer than 0.24 um beside a line wider than 0.39 um over a run above 1 um
     - at most 0
     -  
     - 0 (tt)
     - 0 to 0
     - macro's merged extraction
     - met
   * - metal2_5_wide10_space
     - Metal2 to Metal5 closer than 0.6 um where width and run pass 10 um
     - at most 0
     -  
     - 0 (tt)
     - 0 to 0
     - macro's merged extraction
     - met
   * - topmetal2_wide_space
     - TopMetal2 closer than 5 um beside a line wider than 5 um over a run above 50 um
     - at most 0
     -  
     - 0 (tt)
     - 0 to 0
     - macro's merged extraction
     - met

The budget column is what `make budget` prints for today's blocks at tt, slow_cold and fast_hot: the
schematics with the macro's wire loads and the LO frozen with the pair on. Its gain is 2/pi times the folded
current at 900 MHz times the IF impedance at 20 MHz, and its IIP3 is the one that a memoryless cubic with the
third harmonic at the quad's output at -20 dBm would have. The measured figures stand -0.73, -0.83, -0.45 dB from
the budget's gain and +1.37, +1.00, +1.13 dB from its IIP3 at the three corners. The gain falls below the budget
because the quad, switching, moves charge between the IF pins every half cycle, which no frozen state shows
(with the LO running the IF impedance is 773 ohm against 808 ohm with the pair on at slow_cold), and the drawn
blocks carry wiring that the schematics leave out; we have not split the two further. The third harmonic at
2.7 GHz and the IM3 products beside the tones take different paths through the mirror and the quad, so the
harmonic predicts the two-tone IIP3 only to about a dB.

The model's own rows (model_conv_gain, model_iip3) hold the Verilog-A model to the specification's limits,
since its fit follows any slip in the core, and model_iip3_error holds its IIP3 within 1 dB of the
transistors' from two tones with the LO running. Against the transistors at slow_cold (make model):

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
     - -22.30
     - -22.38
     - +0.08
   * - twotone
     - -20.0
     - im3_dbv
     - -66.84
     - -67.00
     - +0.16
   * - twotone
     - -23.0
     - fundamental_dbv
     - -25.22
     - -25.31
     - +0.09
   * - twotone
     - -23.0
     - im3_dbv
     - -75.80
     - -76.23
     - +0.42
   * - compression
     - -20.0
     - gain_db
     - -1.22
     - -1.31
     - +0.08
   * - compression
     - -4.0
     - gain_db
     - -3.45
     - -4.04
     - +0.60

The model's conversion gain is fitted within 0.1 dB, and its cubic comes from a two-tone with the LO running,
so it carries the quad's distortion while it switches.

Curves
------

.. image:: datasheet_compression.png

.. image:: datasheet_intercept.png

.. image:: datasheet_spectrum.png

.. image:: datasheet_cmfb.png

Power by block
--------------

Supply power of each block's vdd pin with the LO running and no RF, tt, extracted blocks (`make power`).
lbm_bias only sinks: the currents it sets are drawn through the other blocks' own vdd pins.

.. list-table::
   :header-rows: 1

   * - Block
     - Power (mW)
   * - lbm_core: transconductor, mirrors and quad
     - 3.113
   * - lbm_gmbias: replica bias loop
     - 0.269
   * - lbm_load: IF load and CMFB
     - 0.250
   * - lbm_lobuf: LO buffer
     - 0.935
   * - lbm_bias
     - 0.000
   * - reference current at the iref pin
     - 0.060
   * - total
     - 4.626

Area
----

The macro lbm_mixer is 38808 um2, its pins on metal at its edges.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
   * - lbm_mixer
     - 38808
   * - lbm_core
     - 6156
   * - lbm_gmbias
     - 1863
   * - lbm_load
     - 2964
   * - lbm_lobuf
     - 2458
   * - lbm_bias
     - 420

.. image:: lbm_mixer.png

CPU time
--------

Each bench's runs, timed from the files of its run folders in the signoff run above (one core a run, with
other runs beside it on the same machine); 96 CPU-minutes in all, faults not included.

.. list-table::
   :header-rows: 1

   * - Configuration: bench
     - Runs
     - CPU-minutes
   * - lobandmixer: cmfb
     - 3
     - 7.3
   * - lobandmixer: compression
     - 3
     - 8.8
   * - lobandmixer: conversion
     - 3
     - 3.2
   * - lobandmixer: gm_loop
     - 3
     - 0.2
   * - lobandmixer: lobuf_loop
     - 3
     - 0.5
   * - lobandmixer: model
     - 3
     - 12.2
   * - lobandmixer: model_conversion
     - 3
     - 2.9
   * - lobandmixer: noise
     - 3
     - 0.1
   * - lobandmixer: powerdown
     - 3
     - 0.7
   * - lobandmixer: twotone
     - 19
     - 38.7
   * - lobandmixer: wake
     - 3
     - 8.4
   * - lbm_mixer: conversion
     - 3
     - 5.9
   * - lbm_mixer: layout_rules
     - 3
     - 1.3
   * - lbm_core: core_gain
     - 3
     - 0.4
   * - lbm_core: layout_rules
     - 3
     - 0.1
   * - lbm_gmbias: layout_rules
     - 3
     - 0.4
   * - lbm_gmbias: replica_loop
     - 3
     - 0.1
   * - lbm_load: cmfb_amplifier
     - 3
     - 0.3
   * - lbm_load: layout_rules
     - 3
     - 0.2
   * - lbm_lobuf: layout_rules
     - 3
     - 0.7
   * - lbm_lobuf: lobuf_edges
     - 3
     - 2.7
   * - lbm_bias: bias_ratios
     - 3
     - 0.1
   * - lbm_bias: layout_rules
     - 3
     - 0.4
