lbm_lobuf vbq replica loop: start-up ramp, supply step and loop margin

.param ibench=50u

* START-UP
* vdd and the bias current ramp from zero in 1 us with the LO held low; vdd then drops by 5 % at 4 us.
vsupply vdd 0 pwl 0 0 1u {vdd} 4u {vdd} 4.01u {0.95*vdd}
ibias ibias 0 pwl 0 0 1u {ibench}
rlo lo 0 50
xdut vdd 0 lo gp gn ibias lbm_lobuf
xquad vdd sp sn gp gn ifp ifn lbm_quad
* M4 stand-in at about 0.6 mA per side, its gate held by the bench
xmirror_p sp mirror_gate vdd vdd sg13_lv_pmos w=36u l=0.13u ng=18 m=1
xmirror_n sn mirror_gate vdd vdd sg13_lv_pmos w=36u l=0.13u ng=18 m=1
vmirror_gate mirror_gate 0 {vdd-0.6}
rifp ifp 0 750
rifn ifn 0 750

* LOOP PROBE
* lbm_lobuf_probe is lbm_lobuf with the follower's gate moved to probe_gate, written by lobandmixer.loop; the
* amplifier's output amp_out keeps its dominant cap.
vprobe_supply probe_vdd 0 {vdd}
iprobe_bias probe_ibias 0 {ibench}
rprobe_lo probe_lo 0 50
xprobe amp_out probe_gate probe_vdd 0 probe_lo probe_gp probe_gn probe_ibias lbm_lobuf_probe
vprobe probe_gate amp_out dc 0 ac 0
iprobe 0 probe_gate dc 0 ac 0
xprobe_quad probe_vdd probe_sp probe_sn probe_gp probe_gn probe_ifp probe_ifn lbm_quad
xprobe_mirror_p probe_sp probe_mirror_gate probe_vdd probe_vdd sg13_lv_pmos w=36u l=0.13u ng=18 m=1
xprobe_mirror_n probe_sn probe_mirror_gate probe_vdd probe_vdd sg13_lv_pmos w=36u l=0.13u ng=18 m=1
vprobe_mirror_gate probe_mirror_gate 0 {vdd-0.6}
rprobe_ifp probe_ifp 0 750
rprobe_ifn probe_ifn 0 750

.control
set num_threads=1
* uic: every node starts at 0 V, as at power-up
tran 1n 6u uic
let watched = v(xdut.vbq)
write loop_startup.raw watched
* The probe's copy has steady supplies, so its operating point is where the ramp must end.
op
let watched_op = v(xprobe.vbq)
let vbq_v = v(xprobe.vbq)
let sp_v = v(probe_sp)
write loop_op.raw watched_op vbq_v sp_v
alter vprobe ac=1
alter iprobe ac=0
ac dec 40 1k 10g
set voltage_plot = $curplot
alter vprobe ac=0
alter iprobe ac=1
ac dec 40 1k 10g
let voltage_ratio = -{$voltage_plot}.v(amp_out)/{$voltage_plot}.v(probe_gate)
let current_ratio = i(vprobe)/(1 - i(vprobe))
let loop = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
write loop_ac.raw loop
.endc
