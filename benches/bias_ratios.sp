lbm_bias output currents against iref, on and off

vsupply vdd 0 {vdd}
iref vdd iref 50u
ven en 0 {vdd}
xbias vdd 0 iref ib_gm ib_mirror ib_load ib_lobuf en disable lbm_bias

* LOADS
* Each output held by a bench follower at the reference diode's own voltage, so that the ratios show the
* matching of the drawn row alone; in the mixer the PMOS diodes that the outputs feed sit 0.2 to 0.35 V higher,
* which adds 4 to 14 % to every sink alike.
eholder held 0 iref 0 1
vmeter_gm held ib_gm 0
vmeter_mirror held ib_mirror 0
vmeter_load held ib_load 0
vmeter_lobuf held ib_lobuf 0

.control
set num_threads=1
op
let ratios = vector(4)
let ratios[0] = vmeter_gm#branch/50u
let ratios[1] = vmeter_mirror#branch/50u
let ratios[2] = vmeter_load#branch/50u
let ratios[3] = vmeter_lobuf#branch/50u
let ratio_error_pct = vecmax(abs(ratios-1))*100
let iref_v = v(iref)
print ratio_error_pct iref_v

* POWER-DOWN
* en low and iref stopped by the SoC; the outputs held at vdd, where the switches take them, carry only what
* the sinks leak
let below = -v(vdd)
alter ven dc=0
alter iref dc=0
alter eholder gain=0
alter vmeter_gm dc=$&below
alter vmeter_mirror dc=$&below
alter vmeter_load dc=$&below
alter vmeter_lobuf dc=$&below
op
let leaks = vector(4)
let leaks[0] = vmeter_gm#branch
let leaks[1] = vmeter_mirror#branch
let leaks[2] = vmeter_load#branch
let leaks[3] = vmeter_lobuf#branch
let off_current_na = vecmax(abs(leaks))*1e9
let off_iref_v = v(iref)
let off_disable_v = v(disable)
print off_current_na off_iref_v off_disable_v
.endc
