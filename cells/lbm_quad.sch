v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -120 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -100 0 0 {name=p2 lab=sp}
C {iopin.sym} -200 -80 0 0 {name=p3 lab=sn}
C {ipin.sym} -200 -60 0 0 {name=p4 lab=gp}
C {ipin.sym} -200 -40 0 0 {name=p5 lab=gn}
C {opin.sym} -200 -20 0 0 {name=p6 lab=ifp}
C {opin.sym} -200 0 0 0 {name=p7 lab=ifn}
T {QUAD, SP HALF} 0 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -100 0 0 {name=M7 l=0.13u w=80u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -130 0 1 {name=l1 lab=sp}
C {lab_pin.sym} 20 -100 0 0 {name=l2 lab=gp}
C {lab_pin.sym} 60 -70 0 1 {name=l3 lab=ifp}
C {lab_pin.sym} 60 -100 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -100 0 0 {name=M8 l=0.13u w=80u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -130 0 1 {name=l5 lab=sp}
C {lab_pin.sym} 220 -100 0 0 {name=l6 lab=gn}
C {lab_pin.sym} 260 -70 0 1 {name=l7 lab=ifn}
C {lab_pin.sym} 260 -100 0 1 {name=l8 lab=vdd}
T {0.3 mA each at the crossing, moderate inversion
4 um fingers keep the gate resistance low} 80 -60 0 0 0.2 0.2 {}
T {QUAD, SN HALF} 0 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 100 0 0 {name=M9 l=0.13u w=80u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 70 0 1 {name=l9 lab=sn}
C {lab_pin.sym} 20 100 0 0 {name=l10 lab=gn}
C {lab_pin.sym} 60 130 0 1 {name=l11 lab=ifp}
C {lab_pin.sym} 60 100 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 100 0 0 {name=M10 l=0.13u w=80u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 70 0 1 {name=l13 lab=sn}
C {lab_pin.sym} 220 100 0 0 {name=l14 lab=gp}
C {lab_pin.sym} 260 130 0 1 {name=l15 lab=ifn}
C {lab_pin.sym} 260 100 0 1 {name=l16 lab=vdd}
