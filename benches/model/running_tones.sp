lobandmixer two tones at 900 and 905 MHz with the LO running, for the model's cubic
.include ../../spice/lbm_mixer.spice
.include ../sources.spice
.include ../enabled.spice

* Each tone's available power is -20 dBm, then 3 dB lower from 300 ns, where both tones pass zero. The windows
* start at 100 and 350 ns: every product of 900/905 MHz with the 880 MHz LO lies on their 5 MHz grid. In the
* twotone bench at slow_cold, windows 100 ns after the start and 50 ns after the step gave the lines of its
* own windows (300 and 600 ns) within 0.03 dB.
.param ptone=-20
.func emf(p) {sqrt(8*100*1e-3*pwr(10, p/10))}
vamplitude amplitude 0 pwl(0 {emf(ptone)} 300n {emf(ptone)} 300.001n {emf(ptone-3)})
brfp sourcep 0 v=0.5*v(amplitude)*(sin(2*3.14159265358979*900e6*time) + sin(2*3.14159265358979*905e6*time))
brfn sourcen 0 v=-0.5*v(amplitude)*(sin(2*3.14159265358979*900e6*time) + sin(2*3.14159265358979*905e6*time))

.tran 10p 550n 0 10p

.control
set num_threads=1
run
write running_tones.raw v(rfp) v(rfn) v(ifp) v(ifn) v(lo) v(amplitude)
.endc
