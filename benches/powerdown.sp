lobandmixer supply current in power-down, LO running and RF on
.include ../spice/lbm_mixer.spice
.include sources.spice
.include stimulus.spice
.option klu

* POWER-DOWN
* en low from the start, and the SoC stops iref while en is low
ven enable_source 0 0
renable enable_source en 1k
iref vdd iref 0

.param prf=-30
vrfp sourcep 0 sin(0 {emf(prf)/2} 900e6)
vrfn sourcen 0 sin(0 {-emf(prf)/2} 900e6)

.save i(vsupply) v(iref) v(ifp) v(ifn)
.tran 10p 100n 0 10p

.control
set num_threads=1
run
* 50 to 100 ns holds 44 LO and 45 RF periods
meas tran supply avg i(vsupply) from=50n to=100n
meas tran iref_pin avg v(iref) from=50n to=100n
meas tran ifp_level avg v(ifp) from=50n to=100n
meas tran ifn_level avg v(ifn) from=50n to=100n
* Take the magnitude: the LO's edges couple charge through the first stage into vdd, and the transient leaves
* about 0.1 uA of it in the mean, of either sign, which at -40 C is more than the leakage itself.
let pd_current_ua = abs(supply)*1e6
let pd_supply_draw_ua = -supply*1e6
let iref_pin_v = iref_pin
let if_common_mode_v = (ifp_level+ifn_level)/2
print pd_current_ua pd_supply_draw_ua iref_pin_v if_common_mode_v
.endc
