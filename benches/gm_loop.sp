lbm_gm replica bias loop: start-up ramp, supply step and loop margin

.param ibench=50u

* START-UP
* vdd and both bench currents ramp from zero in 1 us; vdd then drops by 5 % at 4 us.
vsupply vdd 0 pwl 0 0 1u {vdd} 4u {vdd} 4.01u {0.95*vdd}
ibias ibias 0 pwl 0 0 1u {ibench}
xdut vdd 0 rfp rfn dp dn ibias lbm_gm

* MIRROR STAND-IN
* The diode and a 0.4 mA bleed of lbm_mirror, with meters for the diode and bleed currents.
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
rsource_p rfp 0 50
rsource_n rfn 0 50

* LOOP PROBE
* lbm_gm_probe is lbm_gm with the replica's gate moved to probe_gate, written by lobandmixer.loop. The bias
* resistors, coupling caps, M1/M2 and the compensation cap stay on gate_bias, the amplifier's side.
vprobe_supply probe_vdd 0 {vdd}
iprobe_bias probe_ibias 0 {ibench}
xprobe gate_bias probe_gate probe_vdd 0 probe_rfp probe_rfn probe_dp probe_dn probe_ibias lbm_gm_probe
vprobe probe_gate gate_bias dc 0 ac 0
iprobe 0 probe_gate dc 0 ac 0
xprobe_diode_p probe_diode probe_diode probe_vdd probe_vdd sg13_lv_pmos w=12u l=0.13u ng=6 m=1
vprobe_diode probe_diode probe_dp 0
xprobe_diode_n probe_dn probe_dn probe_vdd probe_vdd sg13_lv_pmos w=12u l=0.13u ng=6 m=1
iprobe_bleed probe_bleed_gate 0 {ibench}
xprobe_bleed_diode probe_bleed_gate probe_bleed_gate probe_vdd probe_vdd sg13_lv_pmos w=12u l=0.5u ng=3 m=1
xprobe_bleed_p probe_dp probe_bleed_gate probe_vdd probe_vdd sg13_lv_pmos w=96u l=0.5u ng=24 m=1
xprobe_bleed_n probe_dn probe_bleed_gate probe_vdd probe_vdd sg13_lv_pmos w=96u l=0.5u ng=24 m=1
rprobe_source_p probe_rfp 0 50
rprobe_source_n probe_rfn 0 50

.control
set num_threads=1
* uic: every node starts at 0 V, as at power-up
tran 1n 6u uic
let watched = v(xdut.gate_bias)
write loop_startup.raw watched
* The probe's copy has steady supplies, so its operating point is where the ramp must end.
op
let watched_op = v(gate_bias)
let diode_ua = 1e6*i(vprobe_diode)
write loop_op.raw watched_op diode_ua
alter vprobe ac=1
alter iprobe ac=0
ac dec 40 1k 10g
set voltage_plot = $curplot
alter vprobe ac=0
alter iprobe ac=1
ac dec 40 1k 10g
let voltage_ratio = -{$voltage_plot}.v(gate_bias)/{$voltage_plot}.v(probe_gate)
let current_ratio = i(vprobe)/(1 - i(vprobe))
let loop = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
write loop_ac.raw loop
.endc
