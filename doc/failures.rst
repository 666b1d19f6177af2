Design failures
===============

Each failure met while designing, with its cause and the fix. Figures name the bench and corner that showed
them.

lbm_gm
------

- **Diode current 35 uA low.** The replica's first amplifier (inputs at L = 1 um, wide loads) had a gain of
  about 20 and an 18 mV offset, which the replica turned into diode current. Inputs at L = 2 um and long,
  narrow loads whose voltage sits near the replica gate bring the offset within 1.2 mV (block bench
  ``lbm_gm``, three corners).
- **Amplifier tail out of saturation.** The PMOS tail had only 0.14 V at slow_cold. A 32 um input pair in
  weak inversion leaves it 0.19 to 0.20 V.
- **Reference current 28 % high at fast_hot.** The NMOS sink that sets the reference diode's current ran in
  weak inversion against a much lower diode voltage. L = 4 um devices in moderate inversion with 0.15 V of
  rppd degeneration, and a feed device at L = 1 um, narrowed the diode-current spread from -39/+20 uA to
  -8/+7 uA over corners.
- **Probe netlist not written.** ngspice's ``shell`` drops single-quoted arguments and takes ``>`` as its own
  redirect. The loop bench now writes its probe copy of the cell from Python (``lobandmixer.loop``).

lbm_load
--------

- **Wrong frozen LO states.** ngspice read ``0.2 -0.25`` in a source value as one subtraction, so the crossing
  ran with gn at -0.05 V. Negative offsets are now written in their own parameters.
- **Stand-in current off by up to 10 % over corners.** A diode replica for the transconductor in the block
  bench sat far from the diode node's voltage, and DIBL at L = 0.13 um moved its current from 544 to 656 uA,
  which made the unity gain look corner-dependent. The block bench servoes the stand-in's gate instead.
- **CMFB pair at its saturation voltage at slow_cold.** With a shift ratio of 0.5 the output-side device had
  0.183 V against 0.164 V. A ratio of 0.43 and a tail twice as wide fixed it.
- **CMFB offset.** A 2/0.5 um pair gave about 10 mV rms of IF common-mode offset over 12 mismatch samples. A
  4/1 um pair gives 5.7 mV rms over 24 samples at tt (block bench ``lbm_load``, schematic).

lbm_lobuf
---------

- **Gate swing too large (1.06 V).** The first 1.1 pF coupling caps assumed 0.35 pF per gate net, but the
  quad's large-signal gate capacitance is only about 0.14 pF. Caps of 0.43 pF give 0.82 to 0.97 V over the
  corners and less supply current (block bench ``lbm_lobuf``).
- **Skew of 6 to 8 ps at slow_cold.** A transmission-gate splitter slows at low supply and cold, so the two
  paths drifted apart. The chain now splits straight from lo with inverters only (three stages against two,
  the shorter path at half size) and keepers at the driver outputs: skew 0.3 to 1.3 ps.
- **Skew at the gates differed from skew at the drivers.** The quad's nonlinear gate capacitance moves each
  gate's 50 % point, so the chain was tuned on the gates themselves.
- **vbq moved 28 mV under mismatch.** The reference current came from a short-L PMOS mirror in weak
  inversion. A long-L bias diode and L = 2 um NMOS sinks in strong inversion bring it to 10 mV (one sigma,
  30 seeds at tt).
- **Duty error up to 0.81 % once the first stages became NAND gates.** The power-down gates first kept the old
  inverters' strength with stacks twice as wide (2 and 1.1 um), which moved the differential duty error from
  0.09 to 0.81 % at slow_cold; wider stacks made it worse (2.6 %) and narrower ones swung it the other way. The
  minus path's stack at 1 um with the plus path's at 2 um gives 0.36, 0.44 and 0.04 % and a skew of 0.7, 2.5
  and 0.7 ps at tt, slow_cold and fast_hot (block bench ``lbm_lobuf``, schematic).
- **Replica loop railed with vbq at 0.65 V.** The M4 replica's bias diode was fed by a PMOS source instead of
  a sink; it is now an NMOS sink.

lbm_core
--------

- **dp at 78 fF of wiring.** The first drawn core put 78 fF of wiring on dp, on top of the 155 fF in its devices.
  Narrower tracks, the dp and dn risers beside the transconductor and the bleed gates on the generator's own
  Metal2 straps brought it to 63.6 fF (``make pex``, Magic's C-only extraction).
- **The core's gain bench loaded the IF pins with resistors alone.** At 900 MHz the sp to ifp and ifn coupling
  (24 fF per pair) then drove resistive IF nodes, and the folded current gain read 1.1 dB below the
  schematic at fast_hot. The bench now loads each IF pin as the mixer does (750 ohm, the next filter's 1 kohm
  and 1 pF), and the loss is 0.55 dB (core_gain bench, first drawn core).
- **Quad sources and drains side by side.** Even so, the extraction's folded gain at fast_hot was -4.85 dB
  against a -4.80 dB row, since the quad's source and drain stripes and tracks ran over every finger. Sources
  now leave at the gate end and drains at the far end, the tracks are narrower and the mirror's vdd runs
  between sp and sn: sp fell from 84.8 to 54.7 fF and the gain rose to -4.54 dB (core_gain, fast_hot).
- **make pex merged its own output.** With ``extracted`` set, ``signoff extract`` copies the project's merged
  netlist instead of writing Magic's, so the merge ran on a merged file. ``make lvs`` now clears the merged
  path for that one call.

lbm_bias
--------

- **Metal2 notches inside the generator's own devices.** At l = 1 um the sink fingers' full-length Metal2
  stripes end 0.15 um from the gate strap (M2.b, 42 errors); ``viasrc 80 viadrn 80`` shortens them, as in the
  core's bleeds. A one-sided gate strap with a via on it is below Metal2's minimum area, so each gets a pad.
- **Via rows off the gate straps.** A device drawn with its gate contact on one side only is centred off its
  own origin by 0.1 um, so the first script put its vias beside the strap.
- **Sink ratios 4 to 14 % off iref.** Into the PMOS diodes of the blocks the sinks' drains sit 0.2 to 0.35 V
  above the reference diode's, which DIBL turns into current, on the schematic as much as on the drawing. The
  cell's row therefore holds each drain at the reference's voltage, where the drawn row's matching alone
  shows (below 0.01 % on the schematic); the blocks were designed with the currents as they are.

lbm_mixer
---------

- **gate_bias open between lbm_gmbias and the core.** The macro script's Metal4 riser stopped 0.2 um short of
  its via wherever a line turned down onto a track, since it was drawn to end above the track; LVS found the
  core's gate_bias apart from lbm_gmbias's. A riser now ends 0.2 um past the track on either side.
- **Metal3 endcaps at Via3 (V3.c1).** The 0.2 um stubs into lbm_load's pins began 0.1 um before their vias,
  which left 5 nm of Metal3 around the cut on three sides. They begin 0.15 um before it.
- **Magic's hierarchical extraction was no use for the wire loads.** It put 3.1 pF on gp and 0.45 pF from rfp
  to vdd, since it counts the cells' MIM plates where the top's wires touch them. The wire loads are now the
  macro's flat extraction less each cell's own (lobandmixer.wires).

Benches
-------

- **Power-down current read negative.** The LO's edges couple charge through the first stage's gates into
  vdd, and the mean over whole LO periods kept about 0.1 uA of it, of either sign with the integration method
  and tolerance (-0.11 uA at tt with gear at reltol 1e-4, +0.07 uA with trap, -0.008 uA at reltol 1e-5). The
  leakage itself is below that at tt and slow_cold, so the bench prints the magnitude.
- **Loop probe lost its device.** The loop benches moved a device's gate by its name, which an extraction
  renumbers; they now find the one MOS with its gate on the amplifier's net and a channel end on a named net.

- **A latched loop crashed its bench.** With the sensing amplifier's inputs swapped, the replica loop has no
  unity crossing, and the loop bench stopped without printing the diode current, which is a crash rather
  than a failed row. The bench now leaves the margin out and still prints the bias figures, so the
  diode-current row fails. Its first note began with ``error:``, which signoff takes as a failed run, so the
  clean-clone run still saw no figure; the note now says "no phase margin".
- **Runs of one bench at three corners overwrote each other.** Separate ``signoff sim`` calls of the same
  bench share one run folder; one call with every corner runs them side by side.

- **Two-tone CPU time.** Three transients of 500 ns took 9.7 minutes of one core for each two-tone run, so
  the 16 mismatch samples alone came to over two CPU hours. One run of 1.1 us now steps the level at 500 ns
  and turns the RF off at 800 ns, at instants where both tones pass zero, and reads three windows.
- **Two-tone CPU time again, with every block extracted.** In the ``.ci/run`` of commit 391501e pinned to
  two cores, one two-tone run took 440 to 494 s, one conversion 221 to 238 s and one compression 354 to
  434 s, where the CPU table of the run with only the core extracted gave 291, 125 and 256 s; the whole run
  was on course for about 150 minutes, and we stopped it in the twotone samples. Windows read from 200 ns in those runs agreed with the
  ones from 300 ns within 0.001 dB in the conversion and compression, and within 0.01 dB on the two-tone's
  tone and IM3 lines at tt and slow_cold; its 5 MHz line, 45 dB above the numerical floor at slow_cold,
  moved 0.24 dB. The first window now starts at 200 ns in all three benches, ten
  time constants of the RF coupling (10 kohm and 2 pF); the two-tone steps at 400 and 700 ns and reads each
  window 100 ns after its step (1 us in all); and a mismatch sample, which feeds only the IIP2 row, runs
  benches/twotone_sample.sp, the high level and the quiet window in 700 ns (lobandmixer.tones picks the deck
  from the kit's mismatch section in the run's header).
- **Model's compression sweep read across its steps.** The sweep's deck kept its 300 ns settle while the
  shared reader moved to 200 ns, so every window straddled a step and make model stopped with "compression
  needs three or more rising input levels". The sweep now settles for 200 ns as well.

- **Compression levels read from their step.** Each 50 ns level was read from the instant of its step,
  where the IF still trails the RF by under 1 ns, so a 2 dB step read 0.02 to 0.04 dB low and ICP1dB 0.06 to
  0.17 dB low (tt, slow_cold, fast_hot), while the first level, the small-signal reference, was read settled.
  Each level now lasts 55 ns and is read over its last 50 ns.
- **The cmfb step read half a nanosecond late.** Once the step came from a trace, the post script took it
  where v(step) passed 0.5, 0.49 ns after the step began, and the overshoot's averages over whole LO periods,
  no longer aligned with the LO, read 0.35 % against 0.25 % at tt. It now takes the step where v(step) leaves
  zero, a breakpoint that falls on a whole number of LO periods.
- **KLU slowed the LO buffer's bench.** With ``.option klu`` lobuf_edges took 158 s and 55447 steps at tt
  against 27 s and 39396 with Sparse, and its duty read 0.303 % against 0.295 %, so that bench stays on Sparse.
- **Budget gain 0.2 to 0.5 dB below the measured gain.** The budget bench read the quad's 900 MHz current
  through meters into the bench's load, which missed the current into the core's own drain capacitance: the
  quad passed 0.907 of the mirror's current at tt, as in the model's first fit. Its gain run now holds the IF
  pins at ground, where the quad passes 0.997.
- **Budget harmonics 3 dB below their level.** The budget bench drove 0.06325 V of EMF for "-20 dBm
  available", which behind 100 ohm is -23 dBm (the RMS of the peak EMF had been taken for the peak), so its
  harmonics read 3 dB (HD2) and 6 dB (HD3) low. The level is now given in dBm and turned into EMF by the one
  formula in benches/stimulus.spice.

- **State names in ngspice loops.** ``if $position eq on`` compares vectors, not strings, so the cmfb bench
  ran every state as the pair on. The loop now runs over the numbers 1, 0 and -1.
- **Saved vectors.** A ``save`` before the start-up transient of the replica-loop bench also limited the
  later .ac, so the probe's node was missing. The bench saves everything.
- **Start-up compared with the wrong operating point.** An .op after a PWL supply ramp takes the sources at
  t = 0, where vdd is 0 V. The bench compares the ramp's end with the probe copy, whose supply is steady.
- **Noise shares the raw reader refused.** The OSDI devices name several noise parts alike, and the raw
  reader rejects repeated names. The noise benches read their real-valued raw files with a small reader of
  their own that keeps the first of each name and checks the data's size.

Model
-----

- **Model 0.78 dB below the transistors.** The first fit took the core's gain at 900 MHz as the current
  through the meters into the bench's IF load. About 0.45 pF of the quad's drain capacitance sits inside the
  core, so at 900 MHz part of the current never reached the meters, while in the running mixer that current
  is commutated to 20 MHz like the rest (model 3.70 against 4.47 dB, slow_cold). The fit now holds the IF pins
  at ground with 1 uF, which gives the short-circuit current: 6.92 against 6.00 mS.
- **Then 0.5 to 0.6 dB above them.** With the short-circuit current the model read 4.95 dB with the IF
  impedance of the pair on, and 5.10 dB with the frozen impedances averaged over the LO cycle. The quad's
  source nodes carry charge from one IF pin to the other every half cycle, a shunt that no frozen state
  shows: with the LO running the IF impedance is 773 ohm against 808 ohm with the pair on (slow_cold). The
  switching run now drives a 20 MHz test current into the IF pins and the fit takes the impedance from it;
  the model reads 4.56 against 4.47 dB.
- **Switching fundamental above 4/pi.** The gain with the pair on peaks near a drive state of 0.8 and falls
  1 % by state 1, so the share of the running drive, taken against state 1, went above 1 and no tanh could
  match it. The fit now takes the share against its value at the drive's peak and moves that factor into
  the model's transconductance.
- **Both two-tone levels the same.** ``if $level eq high`` in the fit deck compared vectors, as in the cmfb
  bench before; the two levels are now written out in turn.
- **IM3 on a numerical floor.** At the benches' 10 ps steps and reltol 1e-4 the model's IM3 lines stood near
  -95 dBV, so the sweep read IIP3 of -14 dBm at -40 dBm per tone. The sweeps run at 5 ps and reltol 1e-6,
  where the line at -40 dBm reads -130 dBV against -131 from the fitted cubic.
- **Time that did not run forward.** At 2 ps steps ngspice wrote repeated time points into the model's
  two-tone raw file, which the reader refuses; 5 ps steps do not.
- **Power by block not printed.** ``par()`` expressions work in a deck's ``.meas`` but not in ``meas`` inside
  ``.control``; the power bench forms each block's power with ``let`` and averages that.
- **xschem netlists from the wrong kit.** The IHP kit's xschemrc sources the set-up of ``$PDK``, which this
  machine sets to another kit, so the netlists came out with a Tcl error. The Makefile now exports
  PDK=ihp-sg13g2 for every tool it starts.
- **Stale core netlist.** lbm_core's netlist holds its blocks inline, but make rebuilt it only when
  lbm_core.sch changed, so a patch to lbm_mirror.sch reached LVS as a mismatch. Every netlist now depends on
  every schematic.
