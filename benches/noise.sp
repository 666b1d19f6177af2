lobandmixer noise figure estimate from frozen LO states
.include ../spice/lbm_mixer.spice

.include frozen.spice
.include stimulus.spice

.control
set num_threads=1
alterparam state=1
alterparam rf_ac=1
reset
noise v(frozen_ifp, frozen_ifn) vrf lin 1 900e6 900e6 1
write noise_on_900.raw all
ac lin 1 900e6 900e6
let rf_current = i(vmeter_ifp) - i(vmeter_ifn)
write noise_on_current.raw rf_current
alterparam state=0
reset
noise v(frozen_ifp, frozen_ifn) vrf lin 1 20e6 20e6 1
write noise_crossing_20.raw all
alterparam idrive=1
alterparam rf_ac=0
reset
ac lin 1 20e6 20e6
let if_impedance = v(frozen_ifp) - v(frozen_ifn)
write noise_crossing_impedance.raw if_impedance
.endc
