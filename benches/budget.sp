lobandmixer budget: each block's share of gain, distortion and noise, LO frozen with the pair on
.include ../spice/lbm_mixer.spice
.include frozen.spice

.control
set num_threads=1

* GAIN AT 900 MHZ
alterparam state=1
alterparam rf_ac=1
reset
ac lin 1 900e6 900e6
let pins = v(frozen_rfp) - v(frozen_rfn)
let gates = v(xfrozen_gm.gate_p) - v(xfrozen_gm.gate_n)
let gm_current = i(vmeter_dp) - i(vmeter_dn)
let mirror_current = i(vmeter_sp) - i(vmeter_sn)
let quad_current = i(vmeter_ifp) - i(vmeter_ifn)
write budget_ac.raw pins gates gm_current mirror_current quad_current

* NOISE AT 900 MHZ
noise v(frozen_ifp, frozen_ifn) vrf lin 1 900e6 900e6 1
write budget_noise.raw all

* IF IMPEDANCE AT 20 MHZ
alterparam rf_ac=0
alterparam idrive=1
reset
ac lin 1 20e6 20e6
let if_impedance = v(frozen_ifp) - v(frozen_ifn)
write budget_if.raw if_impedance

* DISTORTION
* -20 dBm available at 900 MHz; the window from 150 to 250 ns puts 900 MHz and its harmonics on a 10 MHz grid.
alterparam idrive=0
alterparam rf_tone=0.06325
reset
tran 10p 250n 0 10p
let gm_p = i(vmeter_dp)
let gm_diff = i(vmeter_dp) - i(vmeter_dn)
let mirror_p = i(vmeter_sp)
let mirror_diff = i(vmeter_sp) - i(vmeter_sn)
let quad_p = i(vmeter_ifp)
let quad_diff = i(vmeter_ifp) - i(vmeter_ifn)
write budget_tran.raw gm_p gm_diff mirror_p mirror_diff quad_p quad_diff
.endc
