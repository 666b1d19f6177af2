v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -160 0 0 {name=p3 lab=rfp}
C {ipin.sym} -600 -140 0 0 {name=p4 lab=rfn}
C {ipin.sym} -600 -120 0 0 {name=p5 lab=gate_bias}
C {iopin.sym} -600 -100 0 0 {name=p6 lab=ib_mirror}
C {ipin.sym} -600 -80 0 0 {name=p7 lab=vtrim}
C {ipin.sym} -600 -60 0 0 {name=p8 lab=gp}
C {ipin.sym} -600 -40 0 0 {name=p9 lab=gn}
C {opin.sym} -600 -20 0 0 {name=p10 lab=ifp}
C {opin.sym} -600 0 0 0 {name=p11 lab=ifn}
T {TRANSCONDUCTOR} -150 -100 0 0 0.3 0.3 {}
C {lbm_gm.sym} 0 0 0 0 {name=xgm}
C {lab_pin.sym} 150 -20 0 1 {name=l1 lab=vss}
C {lab_pin.sym} -150 -20 0 0 {name=l2 lab=rfp}
C {lab_pin.sym} -150 0 0 0 {name=l3 lab=rfn}
C {lab_pin.sym} 150 0 0 1 {name=l4 lab=dp}
C {lab_pin.sym} 150 20 0 1 {name=l5 lab=dn}
C {lab_pin.sym} -150 20 0 0 {name=l6 lab=gate_bias}
T {MIRRORS} -150 280 0 0 0.3 0.3 {}
C {lbm_mirror.sym} 0 400 0 0 {name=xmirror}
C {lab_pin.sym} 150 340 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 150 360 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 150 380 0 1 {name=l9 lab=dp}
C {lab_pin.sym} 150 400 0 1 {name=l10 lab=dn}
C {lab_pin.sym} 150 420 0 1 {name=l11 lab=sp}
C {lab_pin.sym} 150 440 0 1 {name=l12 lab=sn}
C {lab_pin.sym} -150 340 0 0 {name=l13 lab=vtrim}
C {lab_pin.sym} 150 460 0 1 {name=l14 lab=ib_mirror}
T {QUAD} -150 700 0 0 0.3 0.3 {}
C {lbm_quad.sym} 0 800 0 0 {name=xquad}
C {lab_pin.sym} 150 760 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 150 780 0 1 {name=l16 lab=sp}
C {lab_pin.sym} 150 800 0 1 {name=l17 lab=sn}
C {lab_pin.sym} -150 760 0 0 {name=l18 lab=gp}
C {lab_pin.sym} -150 780 0 0 {name=l19 lab=gn}
C {lab_pin.sym} 150 820 0 1 {name=l20 lab=ifp}
C {lab_pin.sym} 150 840 0 1 {name=l21 lab=ifn}
