..
   Written by lobandmixer.sweeps (make model); edit the generator, not this file.

Model sweeps
============

The long sweeps run on the Verilog-A model (model/lbm_mixer.va) fitted by the model bench on the extracted
blocks at slow_cold. Run: make model MODEL_CORNER=slow_cold at commit 3a2d32e. Transistor spot points come from the twotone and
compression benches at the same corner on the extracted blocks with the macro's wire loads (signoff sim,
mismatch off), in the same run. The model's
runs take 5 ps steps at reltol 1e-6, where the benches' 10 ps at 1e-4 leave a numerical floor near -95 dBV.

Two-tone sweep
--------------

Tones at 900 and 905 MHz, each at the available power given, the 200 ns window of the twotone bench. The
intercept from the levels at or below -20 dBm per tone is +2.30 dBm.

.. list-table::
   :header-rows: 1

   * - Tone (dBm)
     - Fundamental (dBV)
     - IM3 (dBV)
     - IIP3 (dBm)
   * - -40.0
     - -42.15
     - -126.30
     - +2.07
   * - -38.0
     - -40.15
     - -120.89
     - +2.37
   * - -36.0
     - -38.15
     - -114.81
     - +2.33
   * - -34.0
     - -36.15
     - -108.94
     - +2.39
   * - -32.0
     - -34.16
     - -102.88
     - +2.36
   * - -30.0
     - -32.16
     - -96.80
     - +2.32
   * - -28.0
     - -30.17
     - -90.77
     - +2.30
   * - -26.0
     - -28.19
     - -84.69
     - +2.25
   * - -24.0
     - -26.21
     - -78.79
     - +2.29
   * - -22.0
     - -24.24
     - -72.83
     - +2.29
   * - -20.0
     - -22.30
     - -66.84
     - +2.27
   * - -18.0
     - -20.39
     - -60.86
     - +2.24
   * - -16.0
     - -18.54
     - -54.88
     - +2.17
   * - -14.0
     - -16.77
     - -48.89
     - +2.06
   * - -12.0
     - -15.16
     - -42.89
     - +1.87
   * - -10.0
     - -13.80
     - -36.89
     - +1.54
   * - -8.0
     - -12.87
     - -31.33
     - +1.23
   * - -6.0
     - -12.29
     - -27.61
     - +1.66
   * - -4.0
     - -11.90
     - -25.22
     - +2.66
   * - -2.0
     - -11.65
     - -23.77
     - +4.06
   * - 0.0
     - -11.48
     - -22.74
     - +5.63

Compression
-----------

Gain from the source's EMF to the 20 MHz line, one IF period a step. The 1 dB point is
-7.51 dBm.

.. list-table::
   :header-rows: 1

   * - Input (dBm)
     - Gain (dB)
   * - -40.0
     - -1.17
   * - -38.0
     - -1.21
   * - -36.0
     - -1.21
   * - -34.0
     - -1.21
   * - -32.0
     - -1.21
   * - -30.0
     - -1.22
   * - -28.0
     - -1.22
   * - -26.0
     - -1.22
   * - -24.0
     - -1.23
   * - -22.0
     - -1.24
   * - -20.0
     - -1.26
   * - -18.0
     - -1.29
   * - -16.0
     - -1.34
   * - -14.0
     - -1.41
   * - -12.0
     - -1.53
   * - -10.0
     - -1.73
   * - -8.0
     - -2.04
   * - -6.0
     - -2.57
   * - -4.0
     - -3.47
   * - -2.0
     - -4.93
   * - 0.0
     - -6.66
   * - 2.0
     - -8.50
   * - 4.0
     - -10.40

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

The model's cubic is fitted from a two-tone with the LO running, so it carries the quad's distortion while
it switches; where the IM3 points differ, that is what one cubic ahead of the switch can't hold.
