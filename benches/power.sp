lobandmixer supply current of each block with the LO running and no RF
.include ../spice/lbm_mixer.spice

* The cells are wired as in lbm_mixer, each block's vdd pin on a source of its own; iref comes from vdd as in
* the other benches and is counted apart.
vcore core_vdd 0 {vdd}
vgmbias gmbias_vdd 0 {vdd}
vload load_vdd 0 {vdd}
vlobuf lobuf_vdd 0 {vdd}
vbias bias_vdd 0 {vdd}
vreference reference_vdd 0 {vdd}
iref reference_vdd iref 50u
xcore core_vdd 0 rfp rfn gate_bias ib_mirror vtrim gp gn ifp ifn lbm_core
xgmbias gmbias_vdd 0 gate_bias ib_gm disable lbm_gmbias
xload load_vdd 0 ifp ifn vtrim ib_load load_vdd disable lbm_load
xlobuf lobuf_vdd 0 lo gp gn ib_lobuf lobuf_vdd lbm_lobuf
xbias bias_vdd 0 iref ib_gm ib_mirror ib_load ib_lobuf bias_vdd disable lbm_bias
xwires 0 core_vdd rfp rfn lo ifp ifn iref load_vdd gate_bias ib_gm ib_mirror ib_load ib_lobuf vtrim gp gn disable lbm_wires

rsourcep rfp 0 50
rsourcen rfn 0 50
vlo losource 0 pulse(0 {vdd} 0 30p 30p {0.5/880e6-30p} {1/880e6})
rlo losource lo 50
rloadp ifp ifmid 1k
rloadn ifn ifmid 1k
cloadp ifp 0 1p
cloadn ifn 0 1p

.tran 10p 200n 0 10p

.control
set num_threads=1
run
* 88 LO periods
let core_power = -1e3*i(vcore)*v(core_vdd)
meas tran core_mw avg core_power from=100n to=200n
let gmbias_power = -1e3*i(vgmbias)*v(gmbias_vdd)
meas tran gmbias_mw avg gmbias_power from=100n to=200n
let load_power = -1e3*i(vload)*v(load_vdd)
meas tran load_mw avg load_power from=100n to=200n
let lobuf_power = -1e3*i(vlobuf)*v(lobuf_vdd)
meas tran lobuf_mw avg lobuf_power from=100n to=200n
let bias_power = -1e3*i(vbias)*v(bias_vdd)
meas tran bias_mw avg bias_power from=100n to=200n
let reference_power = -1e3*i(vreference)*v(reference_vdd)
meas tran reference_mw avg reference_power from=100n to=200n
.endc
