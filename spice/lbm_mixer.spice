* lobandmixer top level

.subckt lbm_mixer vdd vss rfp rfn lo ifp ifn iref en
xcore vdd vss rfp rfn gate_bias ib_mirror vtrim gp gn ifp ifn lbm_core
xgmbias vdd vss gate_bias ib_gm disable lbm_gmbias
xload vdd vss ifp ifn vtrim ib_load en disable lbm_load
xlobuf vdd vss lo gp gn ib_lobuf en lbm_lobuf
xbias vdd vss iref ib_gm ib_mirror ib_load ib_lobuf en disable lbm_bias
* LVS compares lbm_mixer without this line (make netlist drops it).
xwires vss vdd rfp rfn lo ifp ifn iref en gate_bias ib_gm ib_mirror ib_load ib_lobuf vtrim gp gn disable lbm_wires
.ends

* WIRE LOADS
* The capacitance of the macro's own wires, as Magic extracts it from layout/lbm_mixer.tcl's drawing (make pex).
.include ../build/extracted/lbm_wires.spice
