v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -160 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -140 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=iref}
C {iopin.sym} -300 -100 0 0 {name=p4 lab=ib_gm}
C {iopin.sym} -300 -80 0 0 {name=p5 lab=ib_mirror}
C {iopin.sym} -300 -60 0 0 {name=p6 lab=ib_load}
C {iopin.sym} -300 -40 0 0 {name=p7 lab=ib_lobuf}
T {REFERENCE} 0 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -200 0 0 {name=MR l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -230 0 1 {name=l1 lab=iref}
C {lab_pin.sym} 20 -200 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 60 -170 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 60 -200 0 1 {name=l4 lab=vss}
T {50 uA diode; L = 1 um for matching and ro} 80 -160 0 0 0.2 0.2 {}
T {SINKS, 50 UA EACH} 200 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -200 0 0 {name=MSGM l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -230 0 1 {name=l5 lab=ib_gm}
C {lab_pin.sym} 220 -200 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 260 -170 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 260 -200 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -200 0 0 {name=MSMIRROR l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -230 0 1 {name=l9 lab=ib_mirror}
C {lab_pin.sym} 420 -200 0 0 {name=l10 lab=iref}
C {lab_pin.sym} 460 -170 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 460 -200 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -200 0 0 {name=MSLOAD l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -230 0 1 {name=l13 lab=ib_load}
C {lab_pin.sym} 620 -200 0 0 {name=l14 lab=iref}
C {lab_pin.sym} 660 -170 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 660 -200 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -200 0 0 {name=MSLOBUF l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -230 0 1 {name=l17 lab=ib_lobuf}
C {lab_pin.sym} 820 -200 0 0 {name=l18 lab=iref}
C {lab_pin.sym} 860 -170 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 860 -200 0 1 {name=l20 lab=vss}
T {copies of MR, so every block gets iref} 240 -160 0 0 0.2 0.2 {}
