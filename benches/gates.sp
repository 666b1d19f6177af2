lobandmixer conversion at one tone, with the quad's gate lines written for their skew and duty
.include ../spice/lbm_mixer.spice
.include sources.spice
.include enabled.spice
.include stimulus.spice
.option klu

.param prf=-30
vrfp sourcep 0 sin(0 {emf(prf)/2} 900e6)
vrfn sourcen 0 sin(0 {-emf(prf)/2} 900e6)

.save v(rfp) v(rfn) v(ifp) v(ifn) v(lo) i(vsupply) v(vdd) v(xdut.gp) v(xdut.gn)
.tran 10p {settle+window} 0 10p

.control
set num_threads=1
run
write conversion.raw v(rfp) v(rfn) v(ifp) v(ifn) v(lo) i(vsupply) v(vdd) v(xdut.gp) v(xdut.gn)
.endc
