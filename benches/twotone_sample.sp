lobandmixer two tones at 900 and 905 MHz, one level, for the mismatch samples
.include ../spice/lbm_mixer.spice
.include sources.spice
.include enabled.spice
.include stimulus.spice

* The samples feed only the IIP2 row, so the tones run at one level and stop, with no second level; the
* timing is twotone.sp's.
* Keep trtol at 1000: no step is then cut for truncation error, so tmax and the LO's breakpoints alone set the
* steps, and they repeat in every LO period. Steps that follow the RF spread the solver's error over every bin,
* where it buried the 5 MHz line (doc/iip2_convergence.rst); with the fixed grid, halving reltol from 1.25e-5
* moved no sample by more than 0.26 dB. Below a reltol of about 3e-6 Newton failures cut steps and the grid
* loses its period, which the post script refuses.
.option klu reltol=1.25e-5 trtol=1000 method=gear
.param ptone=-20
.param high_end={settle+window}
vlevel level 0 {ptone}
von on 0 pwl(0 1 {high_end} 1 {high_end+1p} 0)
brfp sourcep 0 v=0.5*v(on)*emf(v(level))*(sin(2*3.14159265358979*900e6*time) + sin(2*3.14159265358979*905e6*time))
brfn sourcen 0 v=-0.5*v(on)*emf(v(level))*(sin(2*3.14159265358979*900e6*time) + sin(2*3.14159265358979*905e6*time))

.save v(rfp) v(rfn) v(ifp) v(ifn) v(lo) v(level) v(on)
.tran 10p {high_end+recovery+window} 0 10p

.control
set num_threads=1
run
write twotone.raw v(rfp) v(rfn) v(ifp) v(ifn) v(lo) v(level) v(on)
.endc
