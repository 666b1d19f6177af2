lobandmixer model compression, RF stepped every 50 ns from -40 to +4 dBm
.include ../../spice/lbm_mixer.spice
.include ../sources.spice
.include ../enabled.spice
.include ../stimulus.spice

* Steps of 2 dB, each from a zero of the RF, as in the compression bench but over a wider range.
.param step=50n
.param first=-40
.param steps=23
blevel level 0 v=first + 2*max(0, floor((time - settle)/step))
brfp sourcep 0 v=0.5*emf(v(level))*sin(2*3.14159265358979*900e6*time)
brfn sourcen 0 v=-0.5*emf(v(level))*sin(2*3.14159265358979*900e6*time)

.tran 10p {settle+steps*step} 0 10p

.control
set num_threads=1
run
write compression.raw v(sourcep) v(sourcen) v(ifp) v(ifn) v(lo) v(level)
.endc
