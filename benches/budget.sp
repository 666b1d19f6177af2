lobandmixer budget: each block's share of gain, distortion and noise, LO frozen with the pair on
.include ../spice/lbm_mixer.spice
.include frozen.spice
.include stimulus.spice

* METERED CORE
* lbm_core's schematic with 0 V meters between its blocks. The deck runs outside the configuration (make budget),
* on the schematics, and this copy stands in for the netlisted lbm_core.
.subckt lbm_core vdd vss rfp rfn gate_bias ib_mirror vtrim gp gn ifp ifn
xgm vss rfp rfn gm_dp gm_dn gate_bias lbm_gm
vmeter_dp dp gm_dp 0
vmeter_dn dn gm_dn 0
xmirror vdd vss dp dn mirror_sp mirror_sn vtrim ib_mirror lbm_mirror
vmeter_sp mirror_sp sp 0
vmeter_sn mirror_sn sn 0
xquad vdd sp sn gp gn ifp ifn lbm_quad
.ends

* The gain run holds the IF pins at ground, as the model's fit does: read through the bench's load at 900 MHz,
* the quad's current lost 9 % into the core's own drain capacitance, which a running LO converts to the IF.
.param short=1f
cshort_p frozen_ifp 0 {short}
cshort_n frozen_ifn 0 {short}

.control
set num_threads=1

* GAIN AT 900 MHZ
alterparam state=1
alterparam rf_ac=1
alterparam short=1u
reset
ac lin 1 900e6 900e6
let pins = v(frozen_rfp) - v(frozen_rfn)
let gates = v(xfrozen_core.xgm.gate_p) - v(xfrozen_core.xgm.gate_n)
let gm_current = i(v.xfrozen_core.vmeter_dp) - i(v.xfrozen_core.vmeter_dn)
let mirror_current = i(v.xfrozen_core.vmeter_sp) - i(v.xfrozen_core.vmeter_sn)
let quad_current = i(vmeter_ifp) - i(vmeter_ifn)
write budget_ac.raw pins gates gm_current mirror_current quad_current

* NOISE AT 900 MHZ
alterparam short=1f
reset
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
alterparam rf_on=1
alterparam rf_level=-20
reset
tran 10p 250n 0 10p
let gm_p = i(v.xfrozen_core.vmeter_dp)
let gm_diff = i(v.xfrozen_core.vmeter_dp) - i(v.xfrozen_core.vmeter_dn)
let mirror_p = i(v.xfrozen_core.vmeter_sp)
let mirror_diff = i(v.xfrozen_core.vmeter_sp) - i(v.xfrozen_core.vmeter_sn)
let quad_p = i(vmeter_ifp)
let quad_diff = i(vmeter_ifp) - i(vmeter_ifn)
write budget_tran.raw gm_p gm_diff mirror_p mirror_diff quad_p quad_diff v(rf_level)
.endc
