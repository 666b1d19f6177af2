v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -160 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -140 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=dp}
C {iopin.sym} -300 -100 0 0 {name=p4 lab=dn}
C {iopin.sym} -300 -80 0 0 {name=p5 lab=sp}
C {iopin.sym} -300 -60 0 0 {name=p6 lab=sn}
C {ipin.sym} -300 -40 0 0 {name=p7 lab=vtrim}
C {iopin.sym} -300 -20 0 0 {name=p8 lab=ibias}
T {BLEED BIAS} -100 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 -220 0 0 {name=MB0 l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -40 -250 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -80 -220 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} -40 -190 0 1 {name=l3 lab=ibias}
C {lab_pin.sym} -40 -220 0 1 {name=l4 lab=vdd}
T {two bleed units at 25 uA each} -20 -180 0 0 0.2 0.2 {}
T {P SIDE} 100 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -220 0 0 {name=M3 l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 -250 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 120 -220 0 0 {name=l6 lab=dp}
C {lab_pin.sym} 160 -190 0 1 {name=l7 lab=dp}
C {lab_pin.sym} 160 -220 0 1 {name=l8 lab=vdd}
T {diode, 0.2 mA; short L keeps the dp pole
at 1.9 to 2.4 GHz with its wiring} 180 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -80 0 0 {name=M4a l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 -110 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 120 -80 0 0 {name=l10 lab=dp}
C {lab_pin.sym} 160 -50 0 1 {name=l11 lab=sp}
C {lab_pin.sym} 160 -80 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -80 0 0 {name=M4b l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -110 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 320 -80 0 0 {name=l14 lab=dp}
C {lab_pin.sym} 360 -50 0 1 {name=l15 lab=sp}
C {lab_pin.sym} 360 -80 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -80 0 0 {name=M4c l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 560 -110 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 520 -80 0 0 {name=l18 lab=dp}
C {lab_pin.sym} 560 -50 0 1 {name=l19 lab=sp}
C {lab_pin.sym} 560 -80 0 1 {name=l20 lab=vdd}
T {k = 3 as three copies of the diode} 580 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -220 0 0 {name=MBF3 l=0.5u w=44u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -250 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 320 -220 0 0 {name=l22 lab=ibias}
C {lab_pin.sym} 360 -190 0 1 {name=l23 lab=dp}
C {lab_pin.sym} 360 -220 0 1 {name=l24 lab=vdd}
T {fixed bleed, 11 units, 0.275 mA
L = 0.5 um keeps ro far above 1/gm3} 380 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -220 0 0 {name=MBT3 l=0.5u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 560 -250 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 520 -220 0 0 {name=l26 lab=vtrim}
C {lab_pin.sym} 560 -190 0 1 {name=l27 lab=dp}
C {lab_pin.sym} 560 -220 0 1 {name=l28 lab=vdd}
T {trim bleed, 5 units, 0 to 0.25 mA} 580 -180 0 0 0.2 0.2 {}
T {N SIDE} 100 100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 180 0 0 {name=M5 l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 150 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 120 180 0 0 {name=l30 lab=dn}
C {lab_pin.sym} 160 210 0 1 {name=l31 lab=dn}
C {lab_pin.sym} 160 180 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 320 0 0 {name=M6a l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 290 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 120 320 0 0 {name=l34 lab=dn}
C {lab_pin.sym} 160 350 0 1 {name=l35 lab=sn}
C {lab_pin.sym} 160 320 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 320 0 0 {name=M6b l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 290 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 320 320 0 0 {name=l38 lab=dn}
C {lab_pin.sym} 360 350 0 1 {name=l39 lab=sn}
C {lab_pin.sym} 360 320 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 320 0 0 {name=M6c l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 560 290 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 520 320 0 0 {name=l42 lab=dn}
C {lab_pin.sym} 560 350 0 1 {name=l43 lab=sn}
C {lab_pin.sym} 560 320 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 180 0 0 {name=MBF5 l=0.5u w=44u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 150 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 320 180 0 0 {name=l46 lab=ibias}
C {lab_pin.sym} 360 210 0 1 {name=l47 lab=dn}
C {lab_pin.sym} 360 180 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 180 0 0 {name=MBT5 l=0.5u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 560 150 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 520 180 0 0 {name=l50 lab=vtrim}
C {lab_pin.sym} 560 210 0 1 {name=l51 lab=dn}
C {lab_pin.sym} 560 180 0 1 {name=l52 lab=vdd}
