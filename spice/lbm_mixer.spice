* lobandmixer top level

.subckt lbm_mixer vdd vss rfp rfn lo ifp ifn iref en
xcore vdd vss rfp rfn gate_bias ib_mirror vtrim gp gn ifp ifn lbm_core
xgmbias vdd vss gate_bias ib_gm disable lbm_gmbias
xload vdd vss ifp ifn vtrim ib_load en disable lbm_load
xlobuf vdd vss lo gp gn ib_lobuf en lbm_lobuf
xbias vdd vss iref ib_gm ib_mirror ib_load ib_lobuf en disable lbm_bias
xwires vss gp gn ifp ifn vtrim gate_bias lbm_wires
.ends

* WIRE LOADS
* Only the nets between lbm_core and the blocks still simulated as schematics: the part of each wire outside the
* drawn core, with lbm_load and lbm_lobuf placed beside its quad side and lbm_gmbias beside its transconductor.
* The core's own nets come from its extraction.
.subckt lbm_wires vss gp gn ifp ifn vtrim gate_bias
xgp gp vss cparasitic c=20f
xgn gn vss cparasitic c=20f
xifp ifp vss cparasitic c=12f
xifn ifn vss cparasitic c=12f
xvtrim vtrim vss cparasitic c=10f
xgate_bias gate_bias vss cparasitic c=8f
.ends
