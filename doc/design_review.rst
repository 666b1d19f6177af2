Design review
=============

The plan was reviewed before any circuit was drawn by reviewers who had no part in it. They worked
concrete cases by hand at the worst corner and reported only faults they could show. The plan was
changed as listed here, and no limit was eased. A second reading of the plan added row 12, and a review
of the drawn-core plan added rows 13 to 17, a review of the whole-macro plan rows 18, 19 and 22 (its
rows 20, 21 and 23 concern the quadrature pair, which is not built yet), and a review of the macro's mode
changes and sign-off cost rows 28 and 29 (its rows 24 to 27, the LO gates at mode changes, are not mended
yet), and a reading of the documents row 30. The last column names the run or test that covers each row
and says where that run is still to come.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - With 0.62 V for the mirror diode at slow_cold, M3/M4 grow to 100/300 um, the diode node carries
       0.35 to 0.75 pF and the mirror pole falls to 0.7 to 1.75 GHz, so the gain at fast_hot drops to
       about 3 dB.
     - blocks conv_gain
     - Headroom re-split: RS about 130 ohm (0.09 V), M1 keeps 0.2 V, the diode gets 0.79 V and about
       0.2 V of overdrive, so M3 is 12/0.13 um and M4 three copies of it. Long-L bleed.
     - ``make budget`` prints the 900 MHz current gain factor by factor (mirror 2.36 to 2.54 of 3 over
       the corners); conversion at every corner, 4.8 to 5.7 dB on the schematic and 4.47 to 5.51 dB with
       the core's merged extraction (``signoff run``, README).
   * - 2
     - Gain losses missing from the budget: M4's output resistance against the quad, the input
       coupling divider, a short-L bleed beside 1/gm3.
     - risks conv_gain
     - Every loss budgeted per corner; the power reserve goes into folded current before gain is
       traded against compression.
     - ``make budget``; conversion at every corner. The budget bench shows M4's output resistance against
       the IF load as the largest loss (about 0.88).
   * - 3
     - The IF common mode is 0.49 V at slow_cold, below the input range of either pair type at
       L = 0.13 um.
     - risks cmfb_cm, cmfb_pm
     - Sense and target shifted toward vdd by matched rppd dividers to about 0.75 V; NMOS pair near
       L = 0.5 um.
     - cmfb bench at every corner; the block bench of lbm_load at slow_cold with wcs and bcs
       passives and at 1.32 V, printing the tail's drain voltage (doc/crossings.rst).
   * - 4
     - CMFB margin at slow_cold: unity gain rises to 60 MHz while the IF common-mode pole falls to
       125 to 160 MHz, leaving 50 to 57 degrees.
     - risks cmfb_pm
     - Unity gain 25 to 30 MHz at tt and at most 35 MHz at slow_cold with a MIM cap on vtrim;
       sense resistors bypassed by MIM caps.
     - cmfb bench at every corner: 77.2 to 77.6 deg, unity gain 20 to 29 MHz.
   * - 5
     - The quad gates are AC-coupled, so .op and .ac see every gate at vbq whatever the LO state. A
       single injection at vtrim reads a margin that depends on where the cap is drawn, and a
       crossing-state noise run has no conversion at all.
     - risks cmfb_pm, voids nf_ssb
     - Tian's two-injection probe at vtrim; frozen LO states set by the bench through the quad gate
       nets gp and gn, which are ports of lbm_quad; a common-mode step with the LO running as the
       cross-check; the same frozen states for .noise.
     - cmfb bench (worst state, and a target step overshooting 0.2 to 0.5 %); noise bench.
   * - 6
     - At the IIP2 limit the 5 MHz line is about 50 uV beside millivolts of DC per mismatch sample,
       and charged coupling caps leave a slow tail. Either leaks into the first bin.
     - risks iip2
     - Coupling networks with R*C at most 30 ns, windows after ten time constants, a rectangular
       window of exactly 200 ns, two levels with the slopes checked, and a run with no RF that must
       read 20 dB below the line. The no-RF run is also taken off the two-tone runs before the
       transform.
     - pytest (2 mV of DC, a 30 uV tail and a 49 uV line at eight phases); the no-RF run of the
       twotone bench.
   * - 7
     - A typed LO period of 1.1364 ns puts every IF line 28 kHz off the grid and leaks -42 to
       -46 dBc into the IM bins.
     - risks iip3, iip2
     - Period and width written as expressions of 880e6; every bench's post script measures the
       LO and fails one that is more than 2 ppm off.
     - pytest: a synthetic two-tone with the deck's period keeps the IM bins below -120 dBc, and a
       1.1364 ns period fails.
   * - 8
     - DIBL moves M1's current by -97 to +70 uA over corners, so a fixed replica leaves the diode
       current anywhere from 0.10 to 0.27 mA and a 40 uA trim rails.
     - risks cmfb_cm
     - Replica branch with its own scaled diode and bleed, so its drain sits where M1's does; trim
       range at least +-120 uA per side, its current printed.
     - cmfb bench at every corner: trim current 69 to 162 uA per side; lbm_load's block bench at the
       crossings: 51 to 151 uA (doc/crossings.rst).
   * - 9
     - The model's linear gain fitted on schematic blocks misses the extracted core by 0.23 to
       0.6 dB per 10 % of diode-node capacitance.
     - risks model_gain
     - Linear gain fitted on the extracted core at the corner's closed-loop operating point;
       leaf benches fit only the nonlinear terms.
     - model bench at three corners on the extraction: the model's gain within 0.04 to 0.08 dB of the
       transistors' (model_gain). The fit also needed the core's short-circuit current and the IF
       impedance with the LO running (doc/failures.rst). Not run: the fit from schematic blocks and with
       d1's wire load moved by 10 %.
   * - 10
     - CI time counted to 105 to 140 CPU minutes.
     - risks landing
     - Compression stepped every 55 ns in one run; faults aimed at rows of one short run; bench
       CPU times recorded in the README.
     - ``signoff run`` with per-bench times in the README. The ``.ci/run`` of commit 3a2d32e, every block
       extracted, with the model bench and the three faults: 14.8 minutes and 88.6 CPU-minutes on 8 cores,
       43.4 minutes pinned to two cores. The run of 059cba6 took 126.1 minutes pinned to two cores
       (rows 22 and 29).
   * - 11
     - The LO buffer draws about 0.9 mA, not 0.5 mA, and the bias about 0.28 mA.
     - minor
     - Budget corrected to about 4.3 mW.
     - power_mw in the conversion bench: 4.67 mW at tt; lbm_lobuf alone draws 0.68 to 0.87 mA.
   * - 12
     - The transconductor's replica cannot be diode-connected at slow_cold, so its bias needs a
       feedback amplifier whose stability and start-up nothing checked.
     - risks every row
     - The sensing amplifier and its compensation are defined in lbm_gmbias, beside the replica.
     - Bench ``gm_loop`` in every signoff run: phase margin 101 to 110 deg with the real gate-bias load,
       and a supply and iref ramp from zero at three corners (rows gm_loop_pm and gm_startup). The LO
       buffer's vbq replica loop has the same bench (lobuf_loop).
   * - 13
     - Magic extracts every finger as a device of its own, and the kit's cards divide the fringe
       capacitance by ng, so each finger gets a one-finger device's fringe: more gate capacitance and a
       lower gain than the merged form that the schematics and the cards expect (README, Drawn macro).
     - misreads conv_gain
     - We sign off on our own extraction: Magic's C-only netlist with each device's parallel fingers
       merged into one instance (``lobandmixer.extraction``, ``make pex``), named as lbm_core's
       ``extracted``.
     - pytest ``tests/test_extraction.py``; one conversion on Magic's netlists against the merged ones,
       outside CI (README, Drawn macro).
   * - 14
     - Benches that reach into the core by device name (the trim current, the loop loads, the noise split,
       the budget meters) break once the core is simulated from its extraction.
     - breaks cmfb_pm, cmfb_cm and the loop rows
     - cmfb reads the trim current from a bench copy of the trim device held at the core's gate and drain
       voltages; gm_loop and lobuf_loop take lbm_core as their load; the noise post script splits the
       noise by the nets each core device touches; the budget bench left the configuration
       (``make budget``, on the schematics).
     - every bench of ``signoff run`` on the extraction; pytest on the noise split by nets.
   * - 15
     - Magic's cap_cmim generator clamps a cap above 30 x 30 um with only a message, and a pair dummy tied
       to vss beside a source stripe is a real device.
     - breaks LVS
     - Each 2 pF coupling cap is two 25.8 um units in the schematic and the layout alike. The pair is
       drawn as 2-finger units with sources on the outer stripes, so the end dummies lie wholly on vss.
     - LVS of lbm_core in ``signoff/lbm_core.toml``.
   * - 16
     - A slip planted in a core schematic changes no simulated netlist once the extraction is simulated,
       so the planted faults could not fail the rows they name.
     - breaks CI
     - The circuit fault goes into lbm_gmbias and is patched into its schematic and its Magic script alike,
       since lbm_gmbias is simulated from its extraction too, and fails the replica loop's diode-current
       row; the layout fault goes into the Magic script. The model's fault
       (one M4 copy with its gate on its drain) is patched into the schematic and the Magic script alike,
       and the model has rows of its own at the specification's limits.
     - faults ``gmbias_inputs_swapped``, ``substrate_ring_left_out`` and ``mirror_copy_diode`` (the last
       caught by model_conv_gain).
   * - 17
     - dp already carries about 155 fF in its devices, so the mirror pole sits near 2 GHz and wiring on dp
       and sp costs gain at 900 MHz.
     - risks conv_gain
     - The core's own row holds the extraction's folded current gain at 900 MHz within 0.5 dB of the
       schematic's worst corner; dp and dn kept short, crossing each other only at right angles (three
       times).
     - row core_gain of ``signoff/lbm_core.toml`` at three corners (-4.09 to -4.54 dB against -4.80 dB);
       conv_gain on the extraction (4.47 to 5.51 dB).
   * - 18
     - In power-down lbm_load's two level-shift dividers (RB, and RBT2 with RBT1) still run from vdd through
       rppd alone, 37 uA at tt and 45 uA at fast_hot. Gating only the plus path's first stage in lbm_lobuf
       leaves the minus path, which lo drives alike, switching about 0.3 pF at 880 MHz.
     - breaks pd_current
     - Both dividers are fed through one PMOS switch (MSW, gate disable), so both see the same drop and the
       target keeps its ratio. Both first stages of lbm_lobuf are NAND gates with en. The on-state rows
       were rerun on the schematic at tt and slow_cold with the switches in (conversion, cmfb, loops,
       model).
     - row pd_current of ``signoff/lobandmixer.toml`` at three corners; the planted fault
       ``lobuf_enable_tied`` (both NAND gates' en inputs on vdd) fails it.
   * - 19
     - In power-down the bench's iref source forces 50 uA into a pin with no path, which climbs until some
       drain gives way, and the 50 uA shows in the supply.
     - breaks pd_current
     - lbm_bias shunts iref to vss with MSHUNT while en is low, and pulls every block's PMOS bias line to
       vdd. The SoC stops iref while en is low, and the benches step iref with en.
     - the powerdown bench prints iref's pin voltage with en low; lbm_bias's own row off_current holds the
       sinks' leakage with en low and iref stopped.
   * - 22
     - The wake-up runs, the top level's conversions and the quadrature pair's runs push CI past 120
       minutes on two cores.
     - breaks CI
     - Power-down current from one 100 ns run a corner and wake-up from one 900 ns run a corner; each drawn
       block's own row from a bench of a few seconds; the 16 IIP2 samples run one level and the quiet window;
       the whole run timed pinned to two cores. Rows 28 and 29 took the cost further.
     - the README's CPU table and the pinned run it records.
   * - 28
     - IIP2 is the solver's error: at reltol 1e-4 samples 1 and 2 read +68.0 and +64.9 dBm, at 1e-5 +73.7
       and +84.9, and tmax, trap and reltol 1e-3 move it by -7 to +10 dB while the gain moves under 0.02 dB.
     - misstates iip2 (met either way)
     - The mismatch samples' bench runs on a time grid that repeats with the LO (trtol 1000, so that only
       tmax and the LO's breakpoints set the steps) at reltol 1.25e-5, where halving the tolerance moved no
       sample of 1 to 6, 7, 8, 9 or 12 by more than 0.26 dB; its post script fails a run whose grid has
       lost its period. Worst of 16: +54.37 dBm (sample 8).
     - doc/iip2_convergence.rst; row iip2 of ``signoff/lobandmixer.toml``.
   * - 29
     - The whole ``.ci/run`` took 126.1 minutes pinned to two cores (217 CPU-minutes of user time) against
       120, and the quadrature pair adds about 3.5 mixer runs a corner.
     - breaks CI on a 2-core machine
     - KLU in every transient deck (0.73 to 0.77 of Sparse's CPU, the same steps and figures; the noise
       bench stays on Sparse); only the traces that the post scripts read are saved; every first window
       from 100 ns, sized from the slowest corner's settling (50 ns, fast_hot) with a margin of 2; the
       wake-up run to 900 ns, rerun to 1.3 us only for a wake-up that ends after 680 ns; the model's own
       gain row on a short bench of its own, which the model's fault reruns; the configurations' signoff
       runs side by side in make check, the longest benches first.
     - the README's CPU table, the before-and-after table of every changed bench, and the whole run's user
       and system time and its time pinned to two cores, in the README.
   * - 30
     - The worst conv_gain covers three corners only; slow transistors at 85 C and 1.08 V read 3.362 dB.
     - misstates conv_gain (met)
     - The datasheet and README say so.
     - ``make tran CORNER=ss VDD=1.08 TEMP=85``, outside CI.

