lobandmixer model fit at frozen LO states
.include ../../spice/lbm_mixer.spice
.include ../frozen.spice
.include ../stimulus.spice
.option klu

* The model's current source is the core's short-circuit current, so the IF pins are held at ground. Read
* through the bench's load instead, the core's own 0.45 pF of drain capacitance took 1.3 dB of the current at
* 900 MHz (slow_cold).
.param short=1u
cshort_p frozen_ifp 0 {short}
cshort_n frozen_ifn 0 {short}

.control
set num_threads=1
alterparam state=1
reset
op
let supply_current = -i(vsupply)
let if_common = (v(frozen_ifp) + v(frozen_ifn))/2
write fit_op.raw supply_current if_common

* gain against the quad's gate drive
foreach state 1.2 1 0.8 0.6 0.5 0.4 0.3 0.25 0.2 0.15 0.1 0.05 0
  alterparam state=$state
  alterparam rf_ac=1
  reset
  ac lin 1 900e6 900e6
  let gain = (i(vmeter_ifp) - i(vmeter_ifn))/v(frozen_rfp, frozen_rfn)
  let input_admittance = (v(source_p) - v(frozen_rfp))/50/v(frozen_rfp, frozen_rfn)
  write fit_state_{$state}.raw gain input_admittance
end
.endc
