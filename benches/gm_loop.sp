lbm_gmbias replica bias loop: start-up ramp, supply step and loop margin

.param ibench=50u
.param itrim=120u
.param vgates=0.25

* START-UP
* vdd and the bench currents ramp from zero in 1 us; vdd then drops by 5 % at 4 us.
vsupply vdd 0 pwl 0 0 1u {vdd} 4u {vdd} 4.01u {0.95*vdd}
ibias ibias 0 pwl 0 0 1u {ibench}
xdut vdd 0 dut_gate_bias ibias 0 lbm_gmbias

* CORE AS LOAD
* The trim gate comes from a diode copy of the trim device at a mid-range current, and the quad gates sit at
* the crossing, so the diode node and M1's drain are where the running mixer puts them.
imirror ib_mirror 0 pwl 0 0 1u {ibench}
itrim_bias vtrim 0 pwl 0 0 1u {itrim}
xtrim_diode vtrim vtrim vdd vdd sg13_lv_pmos w=20u l=0.5u ng=10 m=1
vgates gates 0 pwl 0 0 1u {vgates}
xcore vdd 0 rfp rfn dut_gate_bias ib_mirror vtrim gates gates ifp ifn lbm_core
rsource_p rfp 0 50
rsource_n rfn 0 50
rifp ifp 0 750
rifn ifn 0 750

* LOOP PROBE
* lbm_gmbias_probe is lbm_gmbias with the replica's gate moved to probe_gate, written by lobandmixer.loop. The
* bias resistors, coupling caps and M1/M2 in the core and the compensation cap stay on gate_bias, the
* amplifier's side.
vprobe_supply probe_vdd 0 {vdd}
iprobe_bias probe_ibias 0 {ibench}
xprobe gate_bias probe_gate probe_vdd 0 probe_ibias 0 lbm_gmbias_probe
vprobe probe_gate gate_bias dc 0 ac 0
iprobe 0 probe_gate dc 0 ac 0
iprobe_mirror probe_ib_mirror 0 {ibench}
iprobe_trim probe_vtrim 0 {itrim}
xprobe_trim_diode probe_vtrim probe_vtrim probe_vdd probe_vdd sg13_lv_pmos w=20u l=0.5u ng=10 m=1
vprobe_gates probe_gates 0 {vgates}
xprobe_core probe_vdd 0 probe_rfp probe_rfn gate_bias probe_ib_mirror probe_vtrim probe_gates probe_gates probe_ifp probe_ifn lbm_core
rprobe_source_p probe_rfp 0 50
rprobe_source_n probe_rfn 0 50
rprobe_ifp probe_ifp 0 750
rprobe_ifn probe_ifn 0 750

* DIODE CURRENT
* A copy of M3 at the diode node's voltage, since the core's devices are renamed in its extraction
ediode probe_diode_copy 0 xprobe_core.dp 0 1
vdiode_meter probe_diode_copy probe_diode 0
xdiode_copy probe_diode probe_diode probe_vdd probe_vdd sg13_lv_pmos w=12u l=0.13u ng=6 m=1

.control
set num_threads=1
* uic: every node starts at 0 V, as at power-up
tran 1n 6u uic
let watched = v(dut_gate_bias)
write loop_startup.raw watched
* The probe's copy has steady supplies, so its operating point is where the ramp must end.
op
let watched_op = v(gate_bias)
let diode_ua = -1e6*i(vdiode_meter)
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
