lobandmixer two tones at 900 and 905 MHz
.include ../spice/lbm_mixer.spice
.include sources.spice
.include enabled.spice

* Each tone's available power is -20 dBm, then 3 dB lower from 400 ns, then off from 700 ns. Both tones pass
* zero at those instants. The windows start at 200, 500 and 800 ns: ten time constants of the RF coupling
* (10 kohm and 2 pF) before the first, and 100 ns after each step, which leaves the step's tail 120 dB under
* the tones.
.param ptone=-20
.func emf(p) {sqrt(8*100*1e-3*pwr(10, p/10))}
vamplitude amplitude 0 pwl(0 {emf(ptone)} 400n {emf(ptone)} 400.001n {emf(ptone-3)} 700n {emf(ptone-3)} 700.001n 0)
brfp sourcep 0 v=0.5*v(amplitude)*(sin(2*3.14159265358979*900e6*time) + sin(2*3.14159265358979*905e6*time))
brfn sourcen 0 v=-0.5*v(amplitude)*(sin(2*3.14159265358979*900e6*time) + sin(2*3.14159265358979*905e6*time))

.tran 10p 1000n 0 10p

.control
set num_threads=1
run
write twotone.raw v(rfp) v(rfn) v(ifp) v(ifn) v(lo) v(amplitude)
.endc
