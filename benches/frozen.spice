* FROZEN LO STATES
* A bench stand-in for the periodic analyses that ngspice lacks. The cells are wired as in lbm_mixer, the LO
* input is held low, and the quad gates sit {swing} below (gp) and above (gn) the buffer's outputs, whose DC
* level is vbq, so every state keeps the real vbq: state 1 is the pair on, 0 the crossing, -1 the pair off.
* Meters (0 V sources) between the core and the load read the IF currents.

.param state=1
.param swing=0.45
.param rf_ac=0
.param rf_on=0
.param rf_level=-20

vsupply vdd 0 {vdd}
ifrozen vdd frozen_iref 50u
xfrozen_core vdd 0 frozen_rfp frozen_rfn frozen_gate_bias frozen_ib_mirror trim_gate frozen_qgp frozen_qgn frozen_core_ifp frozen_core_ifn lbm_core
xfrozen_gmbias vdd 0 frozen_gate_bias frozen_ib_gm frozen_disable lbm_gmbias
vmeter_ifp frozen_core_ifp frozen_ifp 0
vmeter_ifn frozen_core_ifn frozen_ifn 0
xfrozen_load vdd 0 frozen_ifp frozen_ifn trim_drive frozen_ib_load vdd frozen_disable lbm_load
xfrozen_lobuf vdd 0 frozen_lo frozen_gp frozen_gn frozen_ib_lobuf vdd lbm_lobuf
xfrozen_bias vdd 0 frozen_iref frozen_ib_gm frozen_ib_mirror frozen_ib_load frozen_ib_lobuf vdd frozen_disable lbm_bias
xfrozen_wires 0 vdd frozen_rfp frozen_rfn frozen_lo frozen_ifp frozen_ifn frozen_iref vdd frozen_gate_bias frozen_ib_gm
+ frozen_ib_mirror frozen_ib_load frozen_ib_lobuf trim_drive frozen_qgp frozen_qgn frozen_disable lbm_wires
vfrozen_gp frozen_qgp frozen_gp dc {-swing*state}
vfrozen_gn frozen_qgn frozen_gn dc {swing*state}
rfrozen_lo frozen_lo 0 50

* Tian's probe on vtrim, between the amplifier's output (trim_drive, with its cap) and the trim gates
vprobe trim_gate trim_drive dc 0 ac 0
iprobe 0 trim_gate dc 0 ac 0

* One floating source between the two 50 ohm halves, so that .noise refers to the whole 100 ohm source. With
* rf_on it also carries a 900 MHz tone of rf_level dBm available, whose level the bench can write as v(rf_level).
vrf source_p source_n dc 0 ac {rf_ac} sin(0 {rf_on*emf(rf_level)} 900e6)
vrf_level rf_level 0 {rf_level}
rsource_p source_p frozen_rfp 50
rsource_n source_n frozen_rfn 50

rfrozen_loadp frozen_ifp frozen_ifmid 1k
rfrozen_loadn frozen_ifn frozen_ifmid 1k
cfrozen_loadp frozen_ifp 0 1p
cfrozen_loadn frozen_ifn 0 1p

* differential test current for the IF impedance
.param idrive=0
idrive_p 0 frozen_ifp dc 0 ac {idrive}
idrive_n frozen_ifn 0 dc 0 ac {idrive}
