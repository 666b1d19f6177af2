lobandmixer model compression, RF stepped every 50 ns from -40 to +4 dBm
.include ../../spice/lbm_mixer.spice
.include ../sources.spice
.include ../enabled.spice

* Steps of 2 dB, each from a zero of the RF, as in the compression bench but over a wider range.
.param settle=200n
.param step=50n
.param first=-40
.param steps=23
.func emf(p) {sqrt(8*100*1e-3*pwr(10, p/10))}
bamplitude amplitude 0 v=emf(first + 2*max(0, floor((time - settle)/step)))
brfp sourcep 0 v=0.5*v(amplitude)*sin(2*3.14159265358979*900e6*time)
brfn sourcen 0 v=-0.5*v(amplitude)*sin(2*3.14159265358979*900e6*time)

.tran 10p {settle+steps*step} 0 10p

.control
set num_threads=1
run
write compression.raw v(rfp) v(rfn) v(ifp) v(ifn) v(lo) v(amplitude)
.endc
