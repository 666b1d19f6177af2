lobandmixer conversion at one tone, with the quad's gate lines written for their skew and duty
.include ../spice/lbm_mixer.spice
.include sources.spice
.include enabled.spice

.param prf=-30
.param vrf={sqrt(8*100*1e-3*pwr(10, prf/10))}
vrfp sourcep 0 sin(0 {vrf/2} 900e6)
vrfn sourcen 0 sin(0 {-vrf/2} 900e6)

.tran 10p 500n 0 10p

.control
set num_threads=1
run
write conversion.raw v(rfp) v(rfn) v(ifp) v(ifn) v(lo) i(vsupply) v(vdd) v(xdut.gp) v(xdut.gn)
.endc
