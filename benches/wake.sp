lobandmixer wake-up from power-down, LO running and RF on
.include ../spice/lbm_mixer.spice
.include sources.spice
.include stimulus.spice
.option klu

* WAKE-UP
* en rises at 20 ns with a 1 ns edge; the SoC starts iref with it. The post script takes the settled value from
* the run's last 200 ns, so a run to 900 ns measures a wake-up up to 680 ns; lobandmixer.wake reruns the deck
* to 1.3 us, which covers the row's 1 us, when the wake-up ends later.
.param rise=20n
.param stop=900n
ven enable_source 0 pwl(0 0 {rise} 0 {rise+1n} {vdd})
renable enable_source en 1k
iref vdd iref pwl(0 0 {rise} 0 {rise+1n} 50u)

.param prf=-30
vrfp sourcep 0 sin(0 {emf(prf)/2} 900e6)
vrfn sourcen 0 sin(0 {-emf(prf)/2} 900e6)

.save v(ifp) v(ifn) v(lo) v(en) v(vdd)
.tran 10p {stop} 0 10p

.control
set num_threads=1
run
write wake.raw v(ifp) v(ifn) v(lo) v(en) v(vdd)
.endc
