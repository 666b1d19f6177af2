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
C {ipin.sym} -300 -20 0 0 {name=p8 lab=en}
C {opin.sym} -300 0 0 0 {name=p9 lab=disable}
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
T {POWER-DOWN} 0 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 100 0 0 {name=MINVP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 70 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 20 100 0 0 {name=l22 lab=en}
C {lab_pin.sym} 60 130 0 1 {name=l23 lab=disable}
C {lab_pin.sym} 60 100 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 240 0 0 {name=MINVN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 210 0 1 {name=l25 lab=disable}
C {lab_pin.sym} 20 240 0 0 {name=l26 lab=en}
C {lab_pin.sym} 60 270 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 60 240 0 1 {name=l28 lab=vss}
T {disable drives a few gates in lbm_gmbias and lbm_load} 80 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 240 0 0 {name=MSHUNT l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 210 0 1 {name=l29 lab=iref}
C {lab_pin.sym} 220 240 0 0 {name=l30 lab=disable}
C {lab_pin.sym} 260 270 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 260 240 0 1 {name=l32 lab=vss}
T {shunts iref and every sink gate to vss;
sinks 50 uA at 30 mV should the SoC leave iref on} 200 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 100 0 0 {name=MPGM l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 70 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 420 100 0 0 {name=l34 lab=en}
C {lab_pin.sym} 460 130 0 1 {name=l35 lab=ib_gm}
C {lab_pin.sym} 460 100 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 100 0 0 {name=MPMIRROR l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 70 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 620 100 0 0 {name=l38 lab=en}
C {lab_pin.sym} 660 130 0 1 {name=l39 lab=ib_mirror}
C {lab_pin.sym} 660 100 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 100 0 0 {name=MPLOAD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 70 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 820 100 0 0 {name=l42 lab=en}
C {lab_pin.sym} 860 130 0 1 {name=l43 lab=ib_load}
C {lab_pin.sym} 860 100 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 100 0 0 {name=MPLOBUF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 70 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1020 100 0 0 {name=l46 lab=en}
C {lab_pin.sym} 1060 130 0 1 {name=l47 lab=ib_lobuf}
C {lab_pin.sym} 1060 100 0 1 {name=l48 lab=vdd}
T {pull each block's PMOS bias diode to vdd,
so every mirror it feeds is off} 440 160 0 0 0.2 0.2 {}
