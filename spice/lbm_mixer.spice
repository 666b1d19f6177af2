* lobandmixer top level

.subckt lbm_mixer vdd vss rfp rfn lo ifp ifn iref
xgm vdd vss rfp rfn dp dn ib_gm lbm_gm
xmirror vdd vss dp dn sp sn vtrim ib_mirror lbm_mirror
xquad vdd sp sn gp gn ifp ifn lbm_quad
xload vdd vss ifp ifn vtrim ib_load lbm_load
xlobuf vdd vss lo gp gn ib_lobuf lbm_lobuf
xbias vdd vss iref ib_gm ib_mirror ib_load ib_lobuf lbm_bias
xwires vss rfp rfn dp dn sp sn gp gn ifp ifn vtrim lbm_wires
.ends

* WIRE LOADS
* Estimates for a core of about 60 x 60 um with the buffer and load beside it; they go once the core is drawn.
.subckt lbm_wires vss rfp rfn dp dn sp sn gp gn ifp ifn vtrim
xrfp rfp vss cparasitic c=25f
xrfn rfn vss cparasitic c=25f
xdp dp vss cparasitic c=8f
xdn dn vss cparasitic c=8f
xsp sp vss cparasitic c=15f
xsn sn vss cparasitic c=15f
xgp gp vss cparasitic c=30f
xgn gn vss cparasitic c=30f
xifp ifp vss cparasitic c=20f
xifn ifn vss cparasitic c=20f
xvtrim vtrim vss cparasitic c=10f
.ends
