lobandmixer two tones at 900 and 905 MHz
.include ../spice/lbm_mixer.spice
.include sources.spice

* Each tone's available power; the deck runs -20 dBm, 3 dB lower, and no RF.
.param ptone=-20
.param on=1
.param vtone={on*sqrt(8*100*1e-3*pwr(10, ptone/10))}
vrfp sourcep tonep sin(0 {vtone/2} 900e6)
vtonep tonep 0 sin(0 {vtone/2} 905e6)
vrfn sourcen tonen sin(0 {-vtone/2} 900e6)
vtonen tonen 0 sin(0 {-vtone/2} 905e6)

.tran 10p 500n 0 10p

.control
set num_threads=1
run
write twotone_high.raw v(rfp) v(rfn) v(ifp) v(ifn) v(lo)
alterparam ptone=-23
reset
run
write twotone_low.raw v(rfp) v(rfn) v(ifp) v(ifn) v(lo)
alterparam on=0
reset
run
write twotone_quiet.raw v(rfp) v(rfn) v(ifp) v(ifn) v(lo)
.endc
