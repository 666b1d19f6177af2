lobandmixer compression, RF stepped every 50 ns
.include ../spice/lbm_mixer.spice
.include sources.spice
.include enabled.spice
.include stimulus.spice
.option klu

* RF, LO and IF all repeat in 50 ns, so each level is read over its last 50 ns, exactly one IF period. Hold each
* level 55 ns, a whole number of RF half periods so that every step falls on a zero of the RF: read from the step
* itself, a 2 dB step read 0.02 to 0.04 dB low, since the IF trails it by under 1 ns, and 5 ns after it within
* 0.0001 dB (tt, slow_cold, fast_hot). Steps of 2 dB from -26 to -2 dBm; the first level also holds the settling.
.param step=55n
vlevel level 0 pwl(0 -26
+ {settle+1*step} -26 {settle+1*step+1p} -24 {settle+2*step} -24 {settle+2*step+1p} -22 {settle+3*step} -22 {settle+3*step+1p} -20
+ {settle+4*step} -20 {settle+4*step+1p} -18 {settle+5*step} -18 {settle+5*step+1p} -16 {settle+6*step} -16 {settle+6*step+1p} -14
+ {settle+7*step} -14 {settle+7*step+1p} -12 {settle+8*step} -12 {settle+8*step+1p} -10 {settle+9*step} -10 {settle+9*step+1p} -8
+ {settle+10*step} -8 {settle+10*step+1p} -6 {settle+11*step} -6 {settle+11*step+1p} -4 {settle+12*step} -4 {settle+12*step+1p} -2)
brfp sourcep 0 v=0.5*emf(v(level))*sin(2*3.14159265358979*900e6*time)
brfn sourcen 0 v=-0.5*emf(v(level))*sin(2*3.14159265358979*900e6*time)

.save v(sourcep) v(sourcen) v(ifp) v(ifn) v(lo) v(level)
.tran 10p {settle+13*step} 0 10p

.control
set num_threads=1
run
write compression.raw v(sourcep) v(sourcen) v(ifp) v(ifn) v(lo) v(level)
.endc
