lobandmixer two tones at 900 and 905 MHz
.include ../spice/lbm_mixer.spice
.include sources.spice
.include enabled.spice
.include stimulus.spice
.option klu

* Each tone's available power is -20 dBm, then 3 dB lower, then off. Each level lasts one window after the
* settling or the recovery from the step before it, and the post script reads it over that window. Every step
* falls where both tones pass zero, which holds while settle, window and recovery are multiples of 100 ns.
.param ptone=-20
.param high_end={settle+window}
.param low_end={high_end+recovery+window}
vlevel level 0 pwl(0 {ptone} {high_end} {ptone} {high_end+1p} {ptone-3})
von on 0 pwl(0 1 {low_end} 1 {low_end+1p} 0)
brfp sourcep 0 v=0.5*v(on)*emf(v(level))*(sin(2*3.14159265358979*900e6*time) + sin(2*3.14159265358979*905e6*time))
brfn sourcen 0 v=-0.5*v(on)*emf(v(level))*(sin(2*3.14159265358979*900e6*time) + sin(2*3.14159265358979*905e6*time))

.save v(rfp) v(rfn) v(ifp) v(ifn) v(lo) v(level) v(on)
.tran 10p {low_end+recovery+window} 0 10p

.control
set num_threads=1
run
write twotone.raw v(rfp) v(rfn) v(ifp) v(ifn) v(lo) v(level) v(on)
.endc
