lbm_lobuf vbq replica loop: start-up ramp, supply step and loop margin

.param ibench=50u
.param itrim=120u

* START-UP
* vdd and the bench currents ramp from zero in 1 us with the LO held low; vdd then drops by 5 % at 4 us.
vsupply vdd 0 pwl 0 0 1u {vdd} 4u {vdd} 4.01u {0.95*vdd}
ibias ibias 0 pwl 0 0 1u {ibench}
rlo lo 0 50
xdut vdd 0 lo gp gn ibias vdd lbm_lobuf

* CORE AS LOAD
* The core with its own gate bias; the trim gate comes from a diode copy of the trim device at a mid-range
* current, so M4 sits where the running mixer puts it.
igm ib_gm 0 pwl 0 0 1u {ibench}
xgmbias vdd 0 gate_bias ib_gm 0 lbm_gmbias
imirror ib_mirror 0 pwl 0 0 1u {ibench}
itrim_bias vtrim 0 pwl 0 0 1u {itrim}
xtrim_diode vtrim vtrim vdd vdd sg13_lv_pmos w=20u l=0.5u ng=10 m=1
xcore vdd 0 rfp rfn gate_bias ib_mirror vtrim gp gn ifp ifn lbm_core
rsource_p rfp 0 50
rsource_n rfn 0 50
rifp ifp 0 750
rifn ifn 0 750

* LOOP PROBE
* lbm_lobuf_probe is lbm_lobuf with the follower's gate moved to probe_gate, written by lobandmixer.loop; the
* amplifier's output amp_out keeps its dominant cap.
vprobe_supply probe_vdd 0 {vdd}
iprobe_bias probe_ibias 0 {ibench}
rprobe_lo probe_lo 0 50
xprobe amp_out probe_gate probe_vdd 0 probe_lo probe_gp probe_gn probe_ibias probe_vdd lbm_lobuf_probe
vprobe probe_gate amp_out dc 0 ac 0
iprobe 0 probe_gate dc 0 ac 0
iprobe_gm probe_ib_gm 0 {ibench}
xprobe_gmbias probe_vdd 0 probe_gate_bias probe_ib_gm 0 lbm_gmbias
iprobe_mirror probe_ib_mirror 0 {ibench}
iprobe_trim probe_vtrim 0 {itrim}
xprobe_trim_diode probe_vtrim probe_vtrim probe_vdd probe_vdd sg13_lv_pmos w=20u l=0.5u ng=10 m=1
xprobe_core probe_vdd 0 probe_rfp probe_rfn probe_gate_bias probe_ib_mirror probe_vtrim probe_gp probe_gn probe_ifp probe_ifn lbm_core
rprobe_source_p probe_rfp 0 50
rprobe_source_n probe_rfn 0 50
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
let sp_v = v(xprobe_core.sp)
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
