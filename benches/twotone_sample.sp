lobandmixer two tones at 900 and 905 MHz, one level, for the mismatch samples
.include ../spice/lbm_mixer.spice
.include sources.spice
.include enabled.spice

* The samples feed only the IIP2 row, so the tones run at -20 dBm and stop at 400 ns, with no second level.
* The windows start at 200 and 500 ns, as in twotone.sp.
.param ptone=-20
.func emf(p) {sqrt(8*100*1e-3*pwr(10, p/10))}
vamplitude amplitude 0 pwl(0 {emf(ptone)} 400n {emf(ptone)} 400.001n 0)
brfp sourcep 0 v=0.5*v(amplitude)*(sin(2*3.14159265358979*900e6*time) + sin(2*3.14159265358979*905e6*time))
brfn sourcen 0 v=-0.5*v(amplitude)*(sin(2*3.14159265358979*900e6*time) + sin(2*3.14159265358979*905e6*time))

.tran 10p 700n 0 10p

.control
set num_threads=1
run
write twotone.raw v(rfp) v(rfn) v(ifp) v(ifn) v(lo) v(amplitude)
.endc
