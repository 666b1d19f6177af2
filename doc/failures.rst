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
  redirect. The loop bench now writes its probe copy of the cell from Python (``lobandmixer.gm_loop``).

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
  4/1 um pair gives 5.7 mV rms over 24 samples at tt.

Benches
-------

- **State names in ngspice loops.** ``if $position eq on`` compares vectors, not strings, so the cmfb bench
  ran every state as the pair on. The loop now runs over the numbers 1, 0 and -1.
- **Saved vectors.** A ``save`` before the start-up transient of the replica-loop bench also limited the
  later .ac, so the probe's node was missing. The bench saves everything.
- **Start-up compared with the wrong operating point.** An .op after a PWL supply ramp takes the sources at
  t = 0, where vdd is 0 V. The bench compares the ramp's end with the probe copy, whose supply is steady.
- **Noise shares the raw reader refused.** The OSDI devices name several noise parts alike, and the raw
  reader rejects repeated names. The noise benches read their real-valued raw files with a small reader of
  their own that keeps the first of each name and checks the data's size.
