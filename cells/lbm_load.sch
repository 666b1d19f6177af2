v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -500 -280 0 0 {name=p2 lab=vss}
C {iopin.sym} -500 -260 0 0 {name=p3 lab=ifp}
C {iopin.sym} -500 -240 0 0 {name=p4 lab=ifn}
C {opin.sym} -500 -220 0 0 {name=p5 lab=vtrim}
C {iopin.sym} -500 -200 0 0 {name=p6 lab=ibias}
C {ipin.sym} -500 -180 0 0 {name=p7 lab=en}
C {ipin.sym} -500 -160 0 0 {name=p8 lab=disable}
T {IF LOADS} -300 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -260 -300 0 0 {name=RL1 w=4u l=11.29u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -260 -330 0 1 {name=l1 lab=ifp}
C {lab_pin.sym} -260 -270 0 1 {name=l2 lab=vss}
C {sg13g2_pr/rppd.sym} -140 -300 0 0 {name=RL2 w=4u l=11.29u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -140 -330 0 1 {name=l3 lab=ifn}
C {lab_pin.sym} -140 -270 0 1 {name=l4 lab=vss}
T {750 ohm; 0.6 mA gives the 0.45 V CM
4 um wide for matching} -300 -240 0 0 0.2 0.2 {}
T {BIAS} 0 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -300 0 0 {name=MP0 l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -330 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 20 -300 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 60 -270 0 1 {name=l7 lab=ibias}
C {lab_pin.sym} 60 -300 0 1 {name=l8 lab=vdd}
T {diode, 50 uA; 2 um fingers
at the bleed's 25 uA per unit} 0 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MPT l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 180 -300 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 220 -270 0 1 {name=l11 lab=tgt}
C {lab_pin.sym} 220 -300 0 1 {name=l12 lab=vdd}
T {target current, 50 uA} 160 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -300 0 0 {name=MPN l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -330 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 340 -300 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 380 -270 0 1 {name=l15 lab=nb}
C {lab_pin.sym} 380 -300 0 1 {name=l16 lab=vdd}
T {25 uA to the NMOS diode} 320 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -100 0 0 {name=MN0 l=1u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -130 0 1 {name=l17 lab=nb}
C {lab_pin.sym} 20 -100 0 0 {name=l18 lab=nb}
C {lab_pin.sym} 60 -70 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 60 -100 0 1 {name=l20 lab=vss}
T {diode, 25 uA} 0 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=MNT l=1u w=20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l21 lab=tail}
C {lab_pin.sym} 180 -100 0 0 {name=l22 lab=nb}
C {lab_pin.sym} 220 -70 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 220 -100 0 1 {name=l24 lab=vss}
T {tail, 50 uA; wide for a VDSAT of 0.12 to 0.18 V,
since ss with bcs passives leaves it 0.18 V} 160 -50 0 0 0.2 0.2 {}
T {CM TARGET} 560 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 600 -300 0 0 {name=RT w=4u l=118u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -330 0 1 {name=l25 lab=tgt}
C {lab_pin.sym} 600 -270 0 1 {name=l26 lab=vss}
T {7.7 kohm at RL's width, so the target
tracks RL: 0.45 V at 58 uA} 560 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 760 -300 0 0 {name=RST1 w=1u l=77.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 -330 0 1 {name=l27 lab=tgt}
C {lab_pin.sym} 760 -270 0 1 {name=l28 lab=t1}
C {sg13g2_pr/rppd.sym} 760 -180 0 0 {name=RST2 w=1u l=77.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 -210 0 1 {name=l29 lab=t1}
C {lab_pin.sym} 760 -150 0 1 {name=l30 lab=cmt}
C {sg13g2_pr/rppd.sym} 880 -300 0 0 {name=RBT2 w=1u l=102.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 -330 0 1 {name=l31 lab=divider_supply}
C {lab_pin.sym} 880 -270 0 1 {name=l32 lab=t2}
C {sg13g2_pr/rppd.sym} 880 -180 0 0 {name=RBT1 w=1u l=102.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 -210 0 1 {name=l33 lab=t2}
C {lab_pin.sym} 880 -150 0 1 {name=l34 lab=cmt}
T {sense divider at twice the impedance
(8 uA): same units, same 0.43 ratio} 720 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -300 0 0 {name=CST model=cap_cmim w=11.55u l=11.55u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -330 0 1 {name=l35 lab=cmt}
C {lab_pin.sym} 1000 -270 0 1 {name=l36 lab=tgt}
C {sg13g2_pr/cap_cmim.sym} 1000 -180 0 0 {name=CBT model=cap_cmim w=9.3u l=9.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -210 0 1 {name=l37 lab=cmt}
C {lab_pin.sym} 1000 -150 0 1 {name=l38 lab=vdd}
T {200 and 130 fF: same 8 ns on both legs
as the sense, so vdd reaches cms and cmt alike} 960 -120 0 0 0.2 0.2 {}
T {CM SENSE} 1160 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1200 -300 0 0 {name=RS1 w=1u l=77.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -330 0 1 {name=l39 lab=ifp}
C {lab_pin.sym} 1200 -270 0 1 {name=l40 lab=s1}
C {sg13g2_pr/rppd.sym} 1200 -180 0 0 {name=RS2 w=1u l=77.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -210 0 1 {name=l41 lab=s1}
C {lab_pin.sym} 1200 -150 0 1 {name=l42 lab=cms}
C {sg13g2_pr/rppd.sym} 1320 -300 0 0 {name=RS3 w=1u l=77.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 -330 0 1 {name=l43 lab=ifn}
C {lab_pin.sym} 1320 -270 0 1 {name=l44 lab=s2}
C {sg13g2_pr/rppd.sym} 1320 -180 0 0 {name=RS4 w=1u l=77.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 -210 0 1 {name=l45 lab=s2}
C {lab_pin.sym} 1320 -150 0 1 {name=l46 lab=cms}
T {40 kohm per side of 20 kohm units;
80 kohm across the IF costs 0.1 dB} 1160 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 -300 0 0 {name=RB w=1u l=102.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 -330 0 1 {name=l47 lab=divider_supply}
C {lab_pin.sym} 1440 -270 0 1 {name=l48 lab=cms}
T {26.5 kohm: cms = CM + 0.43 (vdd - CM),
0.7 to 0.8 V, 16 uA into the IF} 1400 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1640 -300 0 0 {name=CS1 model=cap_cmim w=11.55u l=11.55u m=1 spiceprefix=X}
C {lab_pin.sym} 1640 -330 0 1 {name=l49 lab=cms}
C {lab_pin.sym} 1640 -270 0 1 {name=l50 lab=ifp}
C {sg13g2_pr/cap_cmim.sym} 1760 -300 0 0 {name=CS2 model=cap_cmim w=11.55u l=11.55u m=1 spiceprefix=X}
C {lab_pin.sym} 1760 -330 0 1 {name=l51 lab=cms}
C {lab_pin.sym} 1760 -270 0 1 {name=l52 lab=ifn}
C {sg13g2_pr/cap_cmim.sym} 1880 -300 0 0 {name=CB model=cap_cmim w=13.4u l=13.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1880 -330 0 1 {name=l53 lab=cms}
C {lab_pin.sym} 1880 -270 0 1 {name=l54 lab=vdd}
T {200 fF per side, 270 fF to vdd with the pair's gate:
divider flat within 3 % to 300 MHz, so the sense adds no pole} 1600 -240 0 0 0.2 0.2 {}
T {CMFB AMPLIFIER} 0 60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 150 0 0 {name=M3 l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 120 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 20 150 0 0 {name=l56 lab=md}
C {lab_pin.sym} 60 180 0 1 {name=l57 lab=md}
C {lab_pin.sym} 60 150 0 1 {name=l58 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 150 0 0 {name=M4 l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 120 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 220 150 0 0 {name=l60 lab=md}
C {lab_pin.sym} 260 180 0 1 {name=l61 lab=vtrim}
C {lab_pin.sym} 260 150 0 1 {name=l62 lab=vdd}
T {mirror load, 25 uA each; W/L of the bleed
unit, so a balanced pair sits at 125 uA of trim} 280 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 300 0 0 {name=M1 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 270 0 1 {name=l63 lab=md}
C {lab_pin.sym} 20 300 0 0 {name=l64 lab=cmt}
C {lab_pin.sym} 60 330 0 1 {name=l65 lab=tail}
C {lab_pin.sym} 60 300 0 1 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 300 0 0 {name=M2 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 270 0 1 {name=l67 lab=vtrim}
C {lab_pin.sym} 220 300 0 0 {name=l68 lab=cms}
C {lab_pin.sym} 260 330 0 1 {name=l69 lab=tail}
C {lab_pin.sym} 260 300 0 1 {name=l70 lab=vss}
T {sense on the output side: vtrim falls as the CM rises
L = 1 um for offset: 5.7 mV rms at the IF CM, half that of 2u/0.5u} 280 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 200 0 0 {name=CC model=cap_cmim w=22.4u l=22.4u m=1 spiceprefix=X}
C {lab_pin.sym} 640 170 0 1 {name=l71 lab=vtrim}
C {lab_pin.sym} 640 230 0 1 {name=l72 lab=vdd}
T {0.75 pF dominant pole: 25 to 28 MHz at tt,
returned to vdd like the trim sources} 680 190 0 0 0.2 0.2 {}
T {POWER-DOWN} 1000 60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 150 0 0 {name=MSW l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 120 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1020 150 0 0 {name=l74 lab=disable}
C {lab_pin.sym} 1060 180 0 1 {name=l75 lab=divider_supply}
C {lab_pin.sym} 1060 150 0 1 {name=l76 lab=vdd}
T {feeds RB and RBT2 together: the same few mV
of drop in both, so the target error cancels} 1080 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 150 0 0 {name=MVT l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 120 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1420 150 0 0 {name=l78 lab=en}
C {lab_pin.sym} 1460 180 0 1 {name=l79 lab=vtrim}
C {lab_pin.sym} 1460 150 0 1 {name=l80 lab=vdd}
T {trim bleeds off} 1480 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 300 0 0 {name=MNB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 270 0 1 {name=l81 lab=nb}
C {lab_pin.sym} 1620 300 0 0 {name=l82 lab=disable}
C {lab_pin.sym} 1660 330 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1660 300 0 1 {name=l84 lab=vss}
T {CMFB tail off} 1680 340 0 0 0.2 0.2 {}
