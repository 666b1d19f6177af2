lobandmixer wake-up from power-down, LO running and RF on
.include ../spice/lbm_mixer.spice
.include sources.spice

* WAKE-UP
* en rises at 20 ns with a 1 ns edge; the SoC starts iref with it. The run ends 1.28 us later, which leaves
* the last 200 ns for the settled value after the longest wake-up that the row allows.
.param rise=20n
ven enable_source 0 pwl(0 0 {rise} 0 {rise+1n} {vdd})
renable enable_source en 1k
iref vdd iref pwl(0 0 {rise} 0 {rise+1n} 50u)

.param prf=-30
.param vrf={sqrt(8*100*1e-3*pwr(10, prf/10))}
vrfp sourcep 0 sin(0 {vrf/2} 900e6)
vrfn sourcen 0 sin(0 {-vrf/2} 900e6)

.tran 10p 1300n 0 10p

.control
set num_threads=1
run
write wake.raw v(ifp) v(ifn) v(lo) v(en) v(vdd)
.endc
