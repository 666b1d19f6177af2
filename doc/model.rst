..
   Written by lobandmixer.sweeps (make model); edit the generator, not this file.

Model sweeps
============

The long sweeps run on the Verilog-A model (model/lbm_mixer.va) fitted by the model bench on the extracted
core at slow_cold. Run: make model MODEL_CORNER=slow_cold at commit dda1b4f. Transistor spot points come from the twotone and compression
benches at the same corner on the extracted core (signoff sim, mismatch off), in the same run. The model's
runs take 5 ps steps at reltol 1e-6, where the benches' 10 ps at 1e-4 leave a numerical floor near -95 dBV.

Two-tone sweep
--------------

Tones at 900 and 905 MHz, each at the available power given, the 200 ns window of the twotone bench. The
intercept from the levels at or below -20 dBm per tone is +4.39 dBm.

.. list-table::
   :header-rows: 1

   * - Tone (dBm)
     - Fundamental (dBV)
     - IM3 (dBV)
     - IIP3 (dBm)
   * - -40.0
     - -42.12
     - -130.12
     - +4.00
   * - -38.0
     - -40.12
     - -125.11
     - +4.49
   * - -36.0
     - -38.12
     - -119.03
     - +4.45
   * - -34.0
     - -36.12
     - -113.19
     - +4.53
   * - -32.0
     - -34.13
     - -107.01
     - +4.44
   * - -30.0
     - -32.13
     - -101.04
     - +4.45
   * - -28.0
     - -30.14
     - -94.86
     - +4.36
   * - -26.0
     - -28.14
     - -88.81
     - +4.33
   * - -24.0
     - -26.16
     - -82.95
     - +4.40
   * - -22.0
     - -24.18
     - -77.06
     - +4.44
   * - -20.0
     - -22.21
     - -71.04
     - +4.41
   * - -18.0
     - -20.27
     - -65.10
     - +4.41
   * - -16.0
     - -18.36
     - -59.13
     - +4.39
   * - -14.0
     - -16.50
     - -53.13
     - +4.32
   * - -12.0
     - -14.72
     - -47.15
     - +4.21
   * - -10.0
     - -13.10
     - -41.13
     - +4.02
   * - -8.0
     - -11.72
     - -35.13
     - +3.71
   * - -6.0
     - -10.76
     - -29.49
     - +3.37
   * - -4.0
     - -10.16
     - -25.65
     - +3.75
   * - -2.0
     - -9.76
     - -23.18
     - +4.71
   * - 0.0
     - -9.50
     - -21.69
     - +6.09

Compression
-----------

Gain from the source's EMF to the 20 MHz line, one IF period a step. The 1 dB point is
-5.39 dBm.

.. list-table::
   :header-rows: 1

   * - Input (dBm)
     - Gain (dB)
   * - -40.0
     - -1.15
   * - -38.0
     - -1.19
   * - -36.0
     - -1.19
   * - -34.0
     - -1.19
   * - -32.0
     - -1.19
   * - -30.0
     - -1.19
   * - -28.0
     - -1.19
   * - -26.0
     - -1.19
   * - -24.0
     - -1.20
   * - -22.0
     - -1.21
   * - -20.0
     - -1.22
   * - -18.0
     - -1.24
   * - -16.0
     - -1.26
   * - -14.0
     - -1.31
   * - -12.0
     - -1.38
   * - -10.0
     - -1.50
   * - -8.0
     - -1.69
   * - -6.0
     - -1.99
   * - -4.0
     - -2.50
   * - -2.0
     - -3.37
   * - 0.0
     - -4.80
   * - 2.0
     - -6.51
   * - 4.0
     - -8.34

Spot points against the transistors
-----------------------------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Input (dBm)
     - Figure
     - Model
     - Transistors
     - Model less transistors (dB)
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

The model is fitted with the pair fully on, so the quad's own distortion while it switches is not in its
cubic term; where the IM3 points differ, that is the part it leaves out.
