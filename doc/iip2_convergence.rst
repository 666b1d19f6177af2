IIP2 of the mismatch samples
============================

The iip2 row reads a 5 MHz line of 0.1 to 10 uV at the IF pins, beside a 0.47 V common mode. At the benches'
reltol of 1e-4, reltol times that common mode is of the line's own size, and the figure moved by 6 to 20 dB
when the tolerance was tightened. We ran benches/twotone_sample.sp on the tt mismatch samples with signoff's
own headers and netlists (every block extracted, KLU, gear, tmax 10 ps, tones of -20 dBm from 0 to 300 ns, the
tones' window from 100 ns and the quiet window from 400 ns), halving reltol each time, and read each run with
lobandmixer.post.

Tightening reltol alone did not converge. With ngspice's truncation-error control on (trtol 7) the time steps
follow the RF, so the solver's error has no period: it spreads over every bin of the window at 2 to 5 uV, and
each halving shrank it by only about 1.3. Sample 2 moved 25 dB in one halving. With trtol 1000 no step is cut
for truncation error, so tmax and the LO's breakpoints alone set the steps: 126 in every LO period, with the
same time points in both windows from run to run. The solver's error then repeats with the LO and stays out of
the 5 MHz bin. The bench runs at reltol 1.25e-5 with trtol 1000, and the post script fails a sample whose
windows do not hold the same number of points in every LO period.

.. list-table:: IIP2 (dBm) of samples 1 to 6
   :header-rows: 1

   * - Setting
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
   * - steps from truncation error, reltol 1e-4 (the bench before)
     - 68.08
     - 64.78
     - 63.94
     - 63.47
     - 70.18
     - 66.96
   * - trtol 1000, reltol 2.5e-5
     - 80.70
     - 90.14
     - 63.19
     - 64.60
     - 73.19
     - 78.94
   * - trtol 1000, reltol 1.25e-5 (chosen)
     - 79.45
     - 95.23
     - 63.18
     - 64.68
     - 73.07
     - 79.18
   * - trtol 1000, reltol 6.25e-6
     - 79.57
     - 95.49
     - 63.17
     - 64.66
     - 73.06
     - 79.32

From 1.25e-5 to 6.25e-6 no sample moves by more than 0.26 dB; from 2.5e-5 samples 1 and 2 move by 1.25 and
5.08 dB, so 1.25e-5 is the first setting that passes. The worst samples of the 16 moved as little: samples 7,
8, 9 and 12 read 58.14, 54.37, 59.18 and 59.20 dBm at 1.25e-5 and 58.17, 54.37, 59.23 and 59.20 at 6.25e-6.
The 16 samples at the chosen setting (``signoff sim signoff/lobandmixer.toml twotone --corner tt --samples
16``) read 54.37 to 95.23 dBm, worst sample 8, every line resolved (71 to 106 dB above the quiet window). The
bench before read sample 8 at 53.63 dBm.

A run takes about 100 CPU-seconds at the chosen setting, against 123 with adaptive steps at 1e-4 in the same
600 ns and 199 for the 700 ns Sparse bench before. Fewer rejected steps pay for the tighter tolerance.

Judged against the converged figure, the other settings hold: the tones' window from 200 ns instead of 100 ns
moved samples 3 and 4 by +0.12 and +0.04 dB, and tmax 5 ps at reltol 2.5e-5 moved them by +0.06 and +0.01 dB.
Tones at -17 dBm would raise the IM2 line by only 6 dB while the fundamental compresses by 0.22 dB (sample 1),
so the level stays at -20 dBm; the worst samples' IM2 lines rise 1.7 to 1.8 dB/dB between -23 and -20 dBm
(reltol 2.5e-5).

Limits. A line under 1 uV (IIP2 above about 78 dBm) keeps about 0.2 uV of error from the 10 ps steps: tmax 5 ps
moved samples 1 and 2 by +2.5 and -5.1 dB (reltol 5e-5), so those figures are good to a few dB only, while the
samples near the worst, which set the row, are not affected. Below a reltol of about 3e-6 Newton failures cut
steps, the grid lost its period and sample 2 read 73.5 dBm; the post script's grid check refuses such a run.
Not run: tmax 5 ps at the chosen reltol, any trtol between 7 and 1000, and corners other than tt.
