* lbm_gm replica bias loop: start-up ramp, supply step and loop margin
.include header.spice
.include lbm_gm.spice

.param ibench=50u

* SUPPLY RAMP AND STEP
* vdd and both bench currents ramp from zero in 1 us; vdd then drops by 5% at 4 us.
vdd vdd 0 pwl 0 0 1u {vdd} 4u {vdd} 4.01u {0.95*vdd}
ibias ibias 0 pwl 0 0 1u {ibench}
xdut vdd 0 rfp rfn dp dn ibias lbm_gm

* MIRROR STAND-IN
xdiode_p dp_diode dp_diode vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6 m=1
vdiode_p dp_diode dp 0
xdiode_n dn_diode dn_diode vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6 m=1
vdiode_n dn_diode dn 0
ibleed bleed_gate 0 pwl 0 0 1u {ibench}
xbleed_diode bleed_gate bleed_gate vdd vdd sg13_lv_pmos w=12u l=0.5u ng=3 m=1
xbleed_p dp_bleed bleed_gate vdd vdd sg13_lv_pmos w=96u l=0.5u ng=24 m=1
vbleed_p dp_bleed dp 0
xbleed_n dn_bleed bleed_gate vdd vdd sg13_lv_pmos w=96u l=0.5u ng=24 m=1
vbleed_n dn_bleed dn 0

* RF SOURCE
rsource_p rfp 0 50
rsource_n rfn 0 50

.control
set num_threads=1

* START-UP
* uic: every node starts at 0 V, as at power-up
save v(xdut.gate_bias) vdiode_p#branch vbleed_p#branch
tran 1n 6u uic
let gate = v(xdut.gate_bias)
let id_m1 = 1e6*(i(vdiode_p)+i(vbleed_p))
meas tran gate_final find gate at=3.9u
meas tran m1_final find id_m1 at=3.9u
meas tran gate_peak max gate from=0 to=3.9u
meas tran m1_peak max id_m1 from=0 to=3.9u
let gate_error = abs(gate/gate_final-1)
let m1_error = abs(id_m1/m1_final-1)
meas tran gate_settle when gate_error=0.01 cross=last from=0 to=3.9u
meas tran m1_settle when m1_error=0.01 cross=last from=0 to=3.9u
let vgate_final = gate_final
let id_m1_final_ua = m1_final
let gate_settle_us = 1e6*gate_settle
let m1_settle_us = 1e6*m1_settle
let gate_overshoot_pct = 100*(gate_peak/gate_final-1)
let m1_overshoot_pct = 100*(m1_peak/m1_final-1)
print vgate_final id_m1_final_ua gate_settle_us m1_settle_us gate_overshoot_pct m1_overshoot_pct

* SUPPLY STEP
* overshoot is measured past the new final value, on the side away from the old one
meas tran gate_step_final find gate at=5.9u
meas tran gate_step_max max gate from=4u to=5.9u
meas tran gate_step_min min gate from=4u to=5.9u
meas tran m1_step_final find id_m1 at=5.9u
meas tran m1_step_min min id_m1 from=4u to=5.9u
let gate_shift = abs(gate-gate_step_final)
let gate_step_mv = 1000*(gate_step_final-gate_final)
if gate_step_final > gate_final
  let gate_step_overshoot_mv = 1000*(gate_step_max-gate_step_final)
else
  let gate_step_overshoot_mv = 1000*(gate_step_final-gate_step_min)
end
meas tran gate_step_settle when gate_shift=1m cross=last from=4u to=5.9u
let gate_step_settle_ns = 1e9*(gate_step_settle-4u)
let m1_step_ua = m1_step_final-m1_final
let m1_step_dip_ua = m1_final-m1_step_min
print gate_step_mv gate_step_overshoot_mv gate_step_settle_ns m1_step_ua m1_step_dip_ua

* LOOP PROBE
* Tian's two injections at the amplifier output. The cut moves only the replica gate onto
* probe_gate; the bias resistors, the coupling caps, M1/M2 and the 1 pF stay on gate_bias.
shell sed -n -e "s/^.subckt lbm_gm /.subckt lbm_gm_probe gate_bias probe_gate /" -e "/^XMreplica /s/ gate_bias / probe_gate /" -e "w lbm_gm_probe.spice" lbm_gm.spice
circbyline * lbm_gm loop probe
circbyline .include header.spice
circbyline .include lbm_gm_probe.spice
circbyline .param ibench=50u
circbyline vdd vdd 0 {vdd}
circbyline ibias ibias 0 {ibench}
circbyline xdut gate_bias probe_gate vdd 0 rfp rfn dp dn ibias lbm_gm_probe
circbyline vprobe probe_gate gate_bias dc 0 ac 0
circbyline iprobe 0 gate_bias dc 0 ac 0
circbyline xdiode_p dp dp vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6 m=1
circbyline xdiode_n dn dn vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6 m=1
circbyline ibleed bleed_gate 0 {ibench}
circbyline xbleed_diode bleed_gate bleed_gate vdd vdd sg13_lv_pmos w=12u l=0.5u ng=3 m=1
circbyline xbleed_p dp bleed_gate vdd vdd sg13_lv_pmos w=96u l=0.5u ng=24 m=1
circbyline xbleed_n dn bleed_gate vdd vdd sg13_lv_pmos w=96u l=0.5u ng=24 m=1
circbyline rsource_p rfp 0 50
circbyline rsource_n rfn 0 50
circbyline .end

op
let startup_error_mv = 1000*(tran1.vgate_final-v(gate_bias))
print startup_error_mv

alter @vprobe[acmag]=1
alter @iprobe[acmag]=0
ac dec 40 1k 10g
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 40 1k 10g
* voltage ratio from the first run, current ratio from the second
let loop_voltage = -ac1.v(gate_bias)/ac1.v(probe_gate)
let loop_current = -(1+ac2.i(vprobe))/ac2.i(vprobe)
let loop = (loop_voltage*loop_current-1)/(loop_voltage+loop_current+2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac ugf when loop_db=0 fall=1
meas ac phase_ugf find loop_phase at=ugf
meas ac f180 when loop_phase=-180 fall=1
meas ac gain_f180 find loop_db at=f180
let loop_gain_dc_db = loop_db[0]
let ugf_mhz = ugf/1e6
let pm_deg = 180+phase_ugf
let gain_margin_db = -gain_f180
print loop_gain_dc_db ugf_mhz pm_deg gain_margin_db
.endc
.end
