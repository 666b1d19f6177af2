lobandmixer common-mode loop margin at frozen LO states, and a step with the LO running
.include ../spice/lbm_mixer.spice

vsupply vdd 0 {vdd}

* FROZEN LO STATES
* A bench stand-in for the periodic analyses ngspice lacks. The LO input is held low and the quad gates sit
* {swing} above or below the buffer's outputs, whose DC level is vbq, so each state keeps the real vbq.
.param state=1
.param swing=0.45
ifrozen vdd frozen_iref 50u
xfrozen_gm vdd 0 frozen_rfp frozen_rfn frozen_dp frozen_dn frozen_ib_gm lbm_gm
xfrozen_mirror vdd 0 frozen_dp frozen_dn frozen_sp frozen_sn trim_gate frozen_ib_mirror lbm_mirror
xfrozen_quad vdd frozen_sp frozen_sn frozen_qgp frozen_qgn frozen_ifp frozen_ifn lbm_quad
xfrozen_load vdd 0 frozen_ifp frozen_ifn trim_drive frozen_ib_load lbm_load
xfrozen_lobuf vdd 0 frozen_lo frozen_gp frozen_gn frozen_ib_lobuf lbm_lobuf
xfrozen_bias vdd 0 frozen_iref frozen_ib_gm frozen_ib_mirror frozen_ib_load frozen_ib_lobuf lbm_bias
xfrozen_wires 0 frozen_rfp frozen_rfn frozen_dp frozen_dn frozen_sp frozen_sn frozen_qgp frozen_qgn frozen_ifp frozen_ifn trim_drive lbm_wires
vfrozen_gp frozen_qgp frozen_gp dc {-swing*state}
vfrozen_gn frozen_qgn frozen_gn dc {swing*state}
rfrozen_lo frozen_lo 0 50
rfrozen_rfp frozen_rfp 0 50
rfrozen_rfn frozen_rfn 0 50
rfrozen_loadp frozen_ifp frozen_ifmid 1k
rfrozen_loadn frozen_ifn frozen_ifmid 1k
cfrozen_loadp frozen_ifp 0 1p
cfrozen_loadn frozen_ifn 0 1p

* Tian's probe: the loop is broken between the amplifier's output (trim_drive, with the dominant cap) and the
* trim gates (trim_gate), once with a series voltage and once with a shunt current.
vprobe trim_gate trim_drive dc 0 ac 0
iprobe 0 trim_gate dc 0 ac 0

* LO RUNNING
* The same cells with the LO on; a 20 uA step into vtrim at 250 ns shows the loop's damping.
irunning vdd running_iref 50u
xrunning_gm vdd 0 running_rfp running_rfn running_dp running_dn running_ib_gm lbm_gm
xrunning_mirror vdd 0 running_dp running_dn running_sp running_sn running_trim running_ib_mirror lbm_mirror
xrunning_quad vdd running_sp running_sn running_gp running_gn running_ifp running_ifn lbm_quad
xrunning_load vdd 0 running_ifp running_ifn running_trim running_ib_load lbm_load
xrunning_lobuf vdd 0 running_lo running_gp running_gn running_ib_lobuf lbm_lobuf
xrunning_bias vdd 0 running_iref running_ib_gm running_ib_mirror running_ib_load running_ib_lobuf lbm_bias
xrunning_wires 0 running_rfp running_rfn running_dp running_dn running_sp running_sn running_gp running_gn running_ifp running_ifn running_trim lbm_wires
vrunning_lo running_losource 0 pulse(0 {vdd} 0 30p 30p {0.5/880e6-30p} {1/880e6})
rrunning_lo running_losource running_lo 50
rrunning_rfp running_rfp 0 50
rrunning_rfn running_rfn 0 50
rrunning_loadp running_ifp running_ifmid 1k
rrunning_loadn running_ifn running_ifmid 1k
crunning_loadp running_ifp 0 1p
crunning_loadn running_ifn 0 1p
irunning_step running_trim 0 pulse(0 20u 250n 1n 1n 1 2)

.control
set num_threads=1
* state 1 is the pair on, 0 the crossing, -1 the pair off
foreach state 1 0 -1
  alterparam state=$state
  reset
  op
  let trim_p_ua = abs(@n.xfrozen_mirror.xmbt3.nsg13_lv_pmos[ids])*1e6
  let trim_n_ua = abs(@n.xfrozen_mirror.xmbt5.nsg13_lv_pmos[ids])*1e6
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
tran 10p 400n 0 10p
write cmfb_running.raw v(running_ifp) v(running_ifn) v(xrunning_load.tgt) v(running_trim) v(running_lo)
.endc
