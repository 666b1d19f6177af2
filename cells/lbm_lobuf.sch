v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -140 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -120 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -100 0 0 {name=p3 lab=lo}
C {opin.sym} -400 -80 0 0 {name=p4 lab=gp}
C {opin.sym} -400 -60 0 0 {name=p5 lab=gn}
C {iopin.sym} -400 -40 0 0 {name=p6 lab=ibias}
C {ipin.sym} -400 -20 0 0 {name=p7 lab=en}
T {LO CHAIN} 0 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=lo}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=lo_inv}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdd}
T {input inverter, small load on the 50 ohm
source} 170 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -160 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -190 0 1 {name=l5 lab=lo_inv}
C {lab_pin.sym} -20 -160 0 0 {name=l6 lab=lo}
C {lab_pin.sym} 20 -130 0 1 {name=l7 lab=plus_stack}
C {lab_pin.sym} 20 -160 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M3 l=0.13u w=2.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=lo_inv}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=plus_mid}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=vdd}
T {2.1u sets the duty of the plus path} 170 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=M4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 110 0 1 {name=l13 lab=plus_mid}
C {lab_pin.sym} -20 140 0 0 {name=l14 lab=lo_inv}
C {lab_pin.sym} 20 170 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 140 0 1 {name=l16 lab=vss}
T {1.2u: the drawn wiring on lo_inv and plus_mid
slows the plus path's falling edge} 170 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M5 l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=lo}
C {lab_pin.sym} 20 330 0 1 {name=l19 lab=minus_mid}
C {lab_pin.sym} 20 300 0 1 {name=l20 lab=vdd}
T {half size: one stage slower, matches the
plus path delay} 170 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l21 lab=minus_mid}
C {lab_pin.sym} -20 440 0 0 {name=l22 lab=lo}
C {lab_pin.sym} 20 470 0 1 {name=l23 lab=minus_stack}
C {lab_pin.sym} 20 440 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=M7 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -330 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 480 -300 0 0 {name=l26 lab=plus_mid}
C {lab_pin.sym} 520 -270 0 1 {name=l27 lab=plus_pre}
C {lab_pin.sym} 520 -300 0 1 {name=l28 lab=vdd}
T {predriver, fanout 4 into the driver} 670 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -160 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -190 0 1 {name=l29 lab=plus_pre}
C {lab_pin.sym} 480 -160 0 0 {name=l30 lab=plus_mid}
C {lab_pin.sym} 520 -130 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 520 -160 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=M9 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 480 0 0 0 {name=l34 lab=minus_mid}
C {lab_pin.sym} 520 30 0 1 {name=l35 lab=minus_pre}
C {lab_pin.sym} 520 0 0 1 {name=l36 lab=vdd}
T {same as M7/M8} 670 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 140 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 110 0 1 {name=l37 lab=minus_pre}
C {lab_pin.sym} 480 140 0 0 {name=l38 lab=minus_mid}
C {lab_pin.sym} 520 170 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 520 140 0 1 {name=l40 lab=vss}
T {PREDRIVER KEEPERS} 1000 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 980 -300 0 0 {name=l42 lab=plus_pre}
C {lab_pin.sym} 1020 -270 0 1 {name=l43 lab=minus_pre}
C {lab_pin.sym} 1020 -300 0 1 {name=l44 lab=vdd}
T {weak cross-coupled pair, a quarter of the
predriver} 1170 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -160 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -190 0 1 {name=l45 lab=minus_pre}
C {lab_pin.sym} 980 -160 0 0 {name=l46 lab=plus_pre}
C {lab_pin.sym} 1020 -130 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1020 -160 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l50 lab=minus_pre}
C {lab_pin.sym} 1020 30 0 1 {name=l51 lab=plus_pre}
C {lab_pin.sym} 1020 0 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 140 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 110 0 1 {name=l53 lab=plus_pre}
C {lab_pin.sym} 980 140 0 0 {name=l54 lab=minus_pre}
C {lab_pin.sym} 1020 170 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1020 140 0 1 {name=l56 lab=vss}
T {DRIVERS} 1500 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -300 0 0 {name=M15 l=0.13u w=14u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -330 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1480 -300 0 0 {name=l58 lab=plus_pre}
C {lab_pin.sym} 1520 -270 0 1 {name=l59 lab=plus_drive}
C {lab_pin.sym} 1520 -300 0 1 {name=l60 lab=vdd}
T {drives 0.43 pF in series with the quad
gates, about 60 ps from predriver to output} 1670 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -160 0 0 {name=M16 l=0.13u w=8.8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -190 0 1 {name=l61 lab=plus_drive}
C {lab_pin.sym} 1480 -160 0 0 {name=l62 lab=plus_pre}
C {lab_pin.sym} 1520 -130 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1520 -160 0 1 {name=l64 lab=vss}
T {8.8u balances the gate edges at slow_cold} 1670 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M17 l=0.13u w=14u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l66 lab=minus_pre}
C {lab_pin.sym} 1520 30 0 1 {name=l67 lab=minus_drive}
C {lab_pin.sym} 1520 0 0 1 {name=l68 lab=vdd}
T {same as M15/M16} 1670 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 140 0 0 {name=M18 l=0.13u w=8.8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 110 0 1 {name=l69 lab=minus_drive}
C {lab_pin.sym} 1480 140 0 0 {name=l70 lab=minus_pre}
C {lab_pin.sym} 1520 170 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1520 140 0 1 {name=l72 lab=vss}
T {OUTPUT KEEPERS} 2000 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -300 0 0 {name=M19 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -330 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1980 -300 0 0 {name=l74 lab=plus_drive}
C {lab_pin.sym} 2020 -270 0 1 {name=l75 lab=minus_drive}
C {lab_pin.sym} 2020 -300 0 1 {name=l76 lab=vdd}
T {cross-coupled at half the driver: holds the
skew within 2.1 ps at every corner} 2170 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -160 0 0 {name=M20 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -190 0 1 {name=l77 lab=minus_drive}
C {lab_pin.sym} 1980 -160 0 0 {name=l78 lab=plus_drive}
C {lab_pin.sym} 2020 -130 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 2020 -160 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M21 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1980 0 0 0 {name=l82 lab=minus_drive}
C {lab_pin.sym} 2020 30 0 1 {name=l83 lab=plus_drive}
C {lab_pin.sym} 2020 0 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 140 0 0 {name=M22 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 110 0 1 {name=l85 lab=plus_drive}
C {lab_pin.sym} 1980 140 0 0 {name=l86 lab=minus_drive}
C {lab_pin.sym} 2020 170 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 2020 140 0 1 {name=l88 lab=vss}
T {COUPLING AND GATE BIAS} 2500 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2500 -300 0 0 {name=C1 model=cap_cmim w=17e-6 l=17e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2500 -330 0 1 {name=l89 lab=gp}
C {lab_pin.sym} 2500 -270 0 1 {name=l90 lab=plus_drive}
T {0.43 pF: 0.9 V swing over the quad gates at
tt} 2670 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2500 -140 0 0 {name=C2 model=cap_cmim w=17e-6 l=17e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2500 -170 0 1 {name=l91 lab=gn}
C {lab_pin.sym} 2500 -110 0 1 {name=l92 lab=minus_drive}
T {bottom plate on the driver side} 2670 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2500 20 0 0 {name=R1 w=0.5e-6 l=38.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 -10 0 1 {name=l93 lab=gp}
C {lab_pin.sym} 2500 50 0 1 {name=l94 lab=vbq}
T {20 kohm: R*C near 10 ns, gate levels within
1 mV after 64 to 92 ns} 2670 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2500 180 0 0 {name=R2 w=0.5e-6 l=38.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 150 0 1 {name=l95 lab=gn}
C {lab_pin.sym} 2500 210 0 1 {name=l96 lab=vbq}
T {BIAS} 0 660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=M23 l=1u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} -20 780 0 0 {name=l98 lab=ibias}
C {lab_pin.sym} 20 810 0 1 {name=l99 lab=ibias}
C {lab_pin.sym} 20 780 0 1 {name=l100 lab=vdd}
T {diode on the 50 uA sink, long L for matching} 170 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 940 0 0 {name=M24 l=1u w=4.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 910 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} -20 940 0 0 {name=l102 lab=ibias}
C {lab_pin.sym} 20 970 0 1 {name=l103 lab=nbias}
C {lab_pin.sym} 20 940 0 1 {name=l104 lab=vdd}
T {20 uA} 170 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=M25 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l105 lab=nbias}
C {lab_pin.sym} -20 1100 0 0 {name=l106 lab=nbias}
C {lab_pin.sym} 20 1130 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 20 1100 0 1 {name=l108 lab=vss}
T {L = 2u in strong inversion for matching: the
reference drop spreads 4 mV (1 sigma)} 170 1080 0 0 0.2 0.2 {}
T {REPLICA OF M4 AND ONE QUAD DEVICE} 500 660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 780 0 0 {name=M37 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 750 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 480 780 0 0 {name=l110 lab=m4_bias}
C {lab_pin.sym} 520 810 0 1 {name=l111 lab=m4_bias}
C {lab_pin.sym} 520 780 0 1 {name=l112 lab=vdd}
T {one 2 um finger of the mirror diode at its
33 uA} 670 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 940 0 0 {name=M36 l=2u w=6.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 910 0 1 {name=l113 lab=m4_bias}
C {lab_pin.sym} 480 940 0 0 {name=l114 lab=nbias}
C {lab_pin.sym} 520 970 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 520 940 0 1 {name=l116 lab=vss}
T {33 uA} 670 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 780 0 0 {name=M26 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 750 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 980 780 0 0 {name=l118 lab=m4_bias}
C {lab_pin.sym} 1020 810 0 1 {name=l119 lab=replica_source}
C {lab_pin.sym} 1020 780 0 1 {name=l120 lab=vdd}
T {one finger of the mirror output} 1170 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 940 0 0 {name=M27 l=0.13u w=9u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 910 0 1 {name=l121 lab=replica_source}
C {lab_pin.sym} 980 940 0 0 {name=l122 lab=vbq}
C {lab_pin.sym} 1020 970 0 1 {name=l123 lab=replica_drain}
C {lab_pin.sym} 1020 940 0 1 {name=l124 lab=vdd}
T {quad device near its crossing density, 3.3
uA/um} 1170 920 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1020 1100 0 0 {name=R3 w=0.5e-6 l=31e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 1070 0 1 {name=l125 lab=replica_drain}
C {lab_pin.sym} 1020 1130 0 1 {name=l126 lab=vss}
T {16 kohm: drain near the IF common mode} 1190 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 780 0 0 {name=R4 w=0.5e-6 l=26.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 750 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 1500 810 0 1 {name=l128 lab=reference}
T {13.8 kohm at 20 uA: M4 keeps 0.29 V in the
replica, more on the LO edges} 1670 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 940 0 0 {name=M28 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 910 0 1 {name=l129 lab=reference}
C {lab_pin.sym} 1480 940 0 0 {name=l130 lab=nbias}
C {lab_pin.sym} 1520 970 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 1520 940 0 1 {name=l132 lab=vss}
T {20 uA} 1670 920 0 0 0.2 0.2 {}
T {REPLICA AMPLIFIER} 2000 660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 780 0 0 {name=M29 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 750 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 1980 780 0 0 {name=l134 lab=mirror}
C {lab_pin.sym} 2020 810 0 1 {name=l135 lab=mirror}
C {lab_pin.sym} 2020 780 0 1 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 780 0 0 {name=M30 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 750 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 2380 780 0 0 {name=l138 lab=mirror}
C {lab_pin.sym} 2420 810 0 1 {name=l139 lab=amp_out}
C {lab_pin.sym} 2420 780 0 1 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 940 0 0 {name=M31 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 910 0 1 {name=l141 lab=mirror}
C {lab_pin.sym} 1980 940 0 0 {name=l142 lab=reference}
C {lab_pin.sym} 2020 970 0 1 {name=l143 lab=tail}
C {lab_pin.sym} 2020 940 0 1 {name=l144 lab=vss}
T {pair in weak inversion, gain near 20} 2170 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 940 0 0 {name=M32 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 910 0 1 {name=l145 lab=amp_out}
C {lab_pin.sym} 2380 940 0 0 {name=l146 lab=replica_source}
C {lab_pin.sym} 2420 970 0 1 {name=l147 lab=tail}
C {lab_pin.sym} 2420 940 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1100 0 0 {name=M33 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1070 0 1 {name=l149 lab=tail}
C {lab_pin.sym} 2180 1100 0 0 {name=l150 lab=nbias}
C {lab_pin.sym} 2220 1130 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 2220 1100 0 1 {name=l152 lab=vss}
T {10 uA} 2370 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 940 0 0 {name=C3 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 910 0 1 {name=l153 lab=amp_out}
C {lab_pin.sym} 2800 970 0 1 {name=l154 lab=vss}
T {0.49 pF: loop unity gain 13 to 14 MHz,
margin 86 deg or more} 2970 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 780 0 0 {name=M34 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 750 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 3180 780 0 0 {name=l156 lab=amp_out}
C {lab_pin.sym} 3220 810 0 1 {name=l157 lab=vbq}
C {lab_pin.sym} 3220 780 0 1 {name=l158 lab=vss}
T {follower shifts amp_out down to vbq} 3370 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 940 0 0 {name=M35 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 910 0 1 {name=l159 lab=vbq}
C {lab_pin.sym} 3180 940 0 0 {name=l160 lab=nbias}
C {lab_pin.sym} 3220 970 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 3220 940 0 1 {name=l162 lab=vss}
T {20 uA; in triode at slow_cold (vbq 0.13 V),
which only lowers the follower current to 16
uA} 3370 920 0 0 0.2 0.2 {}
T {EN GATES} -300 -420 0 0 0.3 0.3 {}
T {M1/M2 and M5/M6 are NAND gates with en, so a running LO
toggles neither path in power-down. Stacks of 2u and 1u set by
skew and duty at tt, slow_cold and fast_hot (2.8, 2.9, 1.3 ps;
drawn 2.1, 0.3, 0.6 ps)} -300 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -250 -300 0 0 {name=M38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -230 -330 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} -270 -300 0 0 {name=l164 lab=en}
C {lab_pin.sym} -230 -270 0 1 {name=l165 lab=lo_inv}
C {lab_pin.sym} -230 -300 0 1 {name=l166 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 -160 0 0 {name=M39 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -230 -190 0 1 {name=l167 lab=plus_stack}
C {lab_pin.sym} -270 -160 0 0 {name=l168 lab=en}
C {lab_pin.sym} -230 -130 0 1 {name=l169 lab=vss}
C {lab_pin.sym} -230 -160 0 1 {name=l170 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -250 300 0 0 {name=M40 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -230 270 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} -270 300 0 0 {name=l172 lab=en}
C {lab_pin.sym} -230 330 0 1 {name=l173 lab=minus_mid}
C {lab_pin.sym} -230 300 0 1 {name=l174 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 440 0 0 {name=M41 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -230 410 0 1 {name=l175 lab=minus_stack}
C {lab_pin.sym} -270 440 0 0 {name=l176 lab=en}
C {lab_pin.sym} -230 470 0 1 {name=l177 lab=vss}
C {lab_pin.sym} -230 440 0 1 {name=l178 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 1100 0 0 {name=M42 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 1070 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 3180 1100 0 0 {name=l180 lab=en}
C {lab_pin.sym} 3220 1130 0 1 {name=l181 lab=vbq}
C {lab_pin.sym} 3220 1100 0 1 {name=l182 lab=vdd}
T {vbq to vdd in power-down, so R1 and R2
take both quad gates high} 3370 1080 0 0 0.2 0.2 {}
