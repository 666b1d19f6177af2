lobandmixer common-mode loop margin at frozen LO states, and a step with the LO running
.include ../spice/lbm_mixer.spice

.include frozen.spice
.include stimulus.spice
.option klu

* LO RUNNING
* The same cells with the LO on. The common mode is read against its target from the settling to the step, where
* the bench draws 2.5 uA more from the load's bias input, which raises the target by 5 %: the common mode's step
* response shows the loop's damping.
irunning vdd running_iref 50u
xrunning_core vdd 0 running_rfp running_rfn running_gate_bias running_ib_mirror running_trim running_gp running_gn running_ifp running_ifn lbm_core
xrunning_gmbias vdd 0 running_gate_bias running_ib_gm running_disable lbm_gmbias
xrunning_load vdd 0 running_ifp running_ifn running_trim running_ib_load vdd running_disable lbm_load
xrunning_lobuf vdd 0 running_lo running_gp running_gn running_ib_lobuf vdd lbm_lobuf
xrunning_bias vdd 0 running_iref running_ib_gm running_ib_mirror running_ib_load running_ib_lobuf vdd running_disable lbm_bias
xrunning_wires 0 vdd running_rfp running_rfn running_lo running_ifp running_ifn running_iref vdd running_gate_bias
+ running_ib_gm running_ib_mirror running_ib_load running_ib_lobuf running_trim running_gp running_gn running_disable lbm_wires
vrunning_lo running_losource 0 pulse(0 {vdd} 0 30p 30p {0.5/880e6-30p} {1/880e6})
rrunning_lo running_losource running_lo 50
rrunning_rfp running_rfp 0 50
rrunning_rfn running_rfn 0 50
rrunning_loadp running_ifp running_ifmid 1k
rrunning_loadn running_ifn running_ifmid 1k
crunning_loadp running_ifp 0 1p
crunning_loadn running_ifn 0 1p
* The common mode is within 0.2 mV of its settled value 20 ns from the start (fast_hot, the slowest); the hold
* keeps its 100 ns of before, since its overshoot figure was not rerun with a shorter one. The overshoot reads
* within 0.02 %-points 60 ns after the step. The step falls on a whole number of LO periods (176).
.param hold=100n
.param response=100n
vstep step 0 pulse(0 1 {settle+hold} 1n 1n 1 2)
grunning_step running_ib_load 0 step 0 2.5u

* run by the control section after the frozen states
.save v(running_ifp) v(running_ifn) v(xrunning_load.tgt) v(running_trim) v(running_lo) v(step)
.save v(trim_drive) v(trim_gate) i(vprobe) i(vtrim_meter_p) i(vtrim_meter_n) v(frozen_ifp) v(frozen_ifn) v(xfrozen_load.tgt)
.tran 10p {settle+hold+response} 0 10p

* TRIM CURRENT
* Copies of the trim device with the gate and drain voltages of the core's own, since the core's devices are
* renamed in its extraction. The followers neither load nor draw current from the nets they copy.
etrim_gate trim_copy_gate 0 trim_gate 0 1
etrim_drain_p trim_copy_p 0 xfrozen_core.dp 0 1
etrim_drain_n trim_copy_n 0 xfrozen_core.dn 0 1
vtrim_meter_p trim_copy_p trim_drain_p 0
vtrim_meter_n trim_copy_n trim_drain_n 0
xtrim_copy_p trim_drain_p trim_copy_gate vdd vdd sg13_lv_pmos w=20u l=0.5u ng=10 m=1
xtrim_copy_n trim_drain_n trim_copy_gate vdd vdd sg13_lv_pmos w=20u l=0.5u ng=10 m=1

.control
set num_threads=1
* state 1 is the pair on, 0 the crossing, -1 the pair off
foreach state 1 0 -1
  alterparam state=$state
  reset
  op
  let trim_p_ua = abs(i(vtrim_meter_p))*1e6
  let trim_n_ua = abs(i(vtrim_meter_n))*1e6
  write cmfb_state{$state}_op.raw trim_p_ua trim_n_ua v(frozen_ifp) v(frozen_ifn) v(xfrozen_load.tgt)
  alter vprobe ac=1
  alter iprobe ac=0
  ac dec 40 1e5 1e10
  set voltage_plot = $curplot
  alter vprobe ac=0
  alter iprobe ac=1
  ac dec 40 1e5 1e10
  let voltage_ratio = -{$voltage_plot}.v(trim_drive)/{$voltage_plot}.v(trim_gate)
  let current_ratio = i(vprobe)/(1 - i(vprobe))
  let loop = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
  write cmfb_state{$state}.raw loop
end
alter vprobe ac=0
run
write cmfb_running.raw v(running_ifp) v(running_ifn) v(xrunning_load.tgt) v(running_trim) v(running_lo) v(step)
.endc
