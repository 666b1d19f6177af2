lobandmixer quad gate drive and IF impedance with the LO running and no RF
.include ../../spice/lbm_mixer.spice
.include ../sources.spice
.include ../enabled.spice
.include ../stimulus.spice
.option klu

vrfp sourcep 0 0
vrfn sourcen 0 0

* The IF impedance is taken with the LO running: the quad's source nodes carry charge from one IF pin to the
* other every half cycle, which no frozen state shows (at slow_cold 773 ohm against 808 with the pair on).
itest_p 0 ifp sin(0 20u 20e6)
itest_n ifn 0 sin(0 20u 20e6)

* read over the last two IF periods
.save v(xdut.gn) v(xdut.gp) v(lo) v(ifp) v(ifn)
.tran 5p {settle+100n} 0 5p

.control
set num_threads=1
run
let drive = v(xdut.gn) - v(xdut.gp)
write switching.raw drive v(lo) v(ifp) v(ifn)
.endc
