lobandmixer conversion at one tone
.include ../spice/lbm_mixer.spice
.include sources.spice
.include enabled.spice
.include stimulus.spice
.option klu

.param prf=-30
vrfp sourcep 0 sin(0 {emf(prf)/2} 900e6)
vrfn sourcen 0 sin(0 {-emf(prf)/2} 900e6)

* The IF is read over the run's last window.
.save v(rfp) v(rfn) v(ifp) v(ifn) v(lo) i(vsupply) v(vdd)
.tran 10p {settle+window} 0 10p

.control
set num_threads=1
run
write conversion.raw v(rfp) v(rfn) v(ifp) v(ifn) v(lo) i(vsupply) v(vdd)
.endc
