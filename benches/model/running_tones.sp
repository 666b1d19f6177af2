lobandmixer two tones at 900 and 905 MHz with the LO running, for the model's cubic
.include ../../spice/lbm_mixer.spice
.include ../sources.spice
.include ../enabled.spice
.include ../stimulus.spice
.option klu

* Each tone's available power is -20 dBm, then 3 dB lower; each level is read over its last window, as in
* twotone.sp, and every product of 900/905 MHz with the 880 MHz LO lies on the 5 MHz grid.
.param ptone=-20
.param high_end={settle+window}
vlevel level 0 pwl(0 {ptone} {high_end} {ptone} {high_end+1p} {ptone-3})
brfp sourcep 0 v=0.5*emf(v(level))*(sin(2*3.14159265358979*900e6*time) + sin(2*3.14159265358979*905e6*time))
brfn sourcen 0 v=-0.5*emf(v(level))*(sin(2*3.14159265358979*900e6*time) + sin(2*3.14159265358979*905e6*time))

.save v(rfp) v(rfn) v(ifp) v(ifn) v(lo) v(level)
.tran 10p {high_end+recovery+window} 0 10p

.control
set num_threads=1
run
write running_tones.raw v(rfp) v(rfn) v(ifp) v(ifn) v(lo) v(level)
.endc
