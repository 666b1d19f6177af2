lobandmixer conversion at one tone
.include ../spice/lbm_mixer.spice
.include sources.spice
.include enabled.spice

.param prf=-30
.param vrf={sqrt(8*100*1e-3*pwr(10, prf/10))}
vrfp sourcep 0 sin(0 {vrf/2} 900e6)
vrfn sourcen 0 sin(0 {-vrf/2} 900e6)

* The IF is read from 200 ns, ten time constants of the RF coupling (10 kohm and 2 pF).
.tran 10p 400n 0 10p

.control
set num_threads=1
run
write conversion.raw v(rfp) v(rfn) v(ifp) v(ifn) v(lo) i(vsupply) v(vdd)
.endc
