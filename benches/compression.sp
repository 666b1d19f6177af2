lobandmixer compression, RF stepped every 50 ns
.include ../spice/lbm_mixer.spice
.include sources.spice
.include enabled.spice

* RF, LO and IF all repeat in 50 ns, so each step is read over exactly one IF period.
* Steps of 2 dB from -26 to -2 dBm after 200 ns at the first level, ten time constants of the RF coupling;
* every step starts at a zero of the RF.
.param settle=200n
.param step=50n
vamplitude amplitude 0 pwl(0 {emf(-26)}
+ {settle+1*step} {emf(-26)} {settle+1*step+1p} {emf(-24)} {settle+2*step} {emf(-24)} {settle+2*step+1p} {emf(-22)}
+ {settle+3*step} {emf(-22)} {settle+3*step+1p} {emf(-20)} {settle+4*step} {emf(-20)} {settle+4*step+1p} {emf(-18)}
+ {settle+5*step} {emf(-18)} {settle+5*step+1p} {emf(-16)} {settle+6*step} {emf(-16)} {settle+6*step+1p} {emf(-14)}
+ {settle+7*step} {emf(-14)} {settle+7*step+1p} {emf(-12)} {settle+8*step} {emf(-12)} {settle+8*step+1p} {emf(-10)}
+ {settle+9*step} {emf(-10)} {settle+9*step+1p} {emf(-8)} {settle+10*step} {emf(-8)} {settle+10*step+1p} {emf(-6)}
+ {settle+11*step} {emf(-6)} {settle+11*step+1p} {emf(-4)} {settle+12*step} {emf(-4)} {settle+12*step+1p} {emf(-2)})
.func emf(p) {sqrt(8*100*1e-3*pwr(10, p/10))}
brfp sourcep 0 v=0.5*v(amplitude)*sin(2*3.14159265358979*900e6*time)
brfn sourcen 0 v=-0.5*v(amplitude)*sin(2*3.14159265358979*900e6*time)

.tran 10p {settle+13*step} 0 10p

.control
set num_threads=1
run
write compression.raw v(rfp) v(rfn) v(ifp) v(ifn) v(lo) v(amplitude)
.endc
