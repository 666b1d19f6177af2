v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RF INPUT} 0 -720 0 0 0.3 0.3 {}
T {50 ohm per side, 100 ohm differential
8 um wide so that the contacts add under 9 ohm} 0 -540 0 0 0.2 0.2 {}
T {2 pF as two 25.8 um units, the largest that the
cap generator draws; 97.5% of the pin voltage at the gate} 400 -540 0 0 0.2 0.2 {}
T {9.8 kohm: R*C 20 ns with the 2 pF coupling cap,
23.5 ns at slow_cold, under the 30 ns limit} 800 -540 0 0 0.2 0.2 {}
T {TRANSCONDUCTOR} 0 -380 0 0 0.3 0.3 {}
T {0.6 mA each; 48 um gives gm 7.3 mS and gm*RS 0.94, so
gm/(1+(gm+gmb)*RS) is 3.56 mS with the body effect
RS 129 ohm, 78 mV; 12 um wide, six times the replica's} 0 -180 0 0 0.2 0.2 {}
C {iopin.sym} -400 -620 0 0 {name=p1 lab=vss}
C {ipin.sym} -400 -600 0 0 {name=p2 lab=rfp}
C {ipin.sym} -400 -580 0 0 {name=p3 lab=rfn}
C {iopin.sym} -400 -560 0 0 {name=p4 lab=dp}
C {iopin.sym} -400 -540 0 0 {name=p5 lab=dn}
C {ipin.sym} -400 -520 0 0 {name=p6 lab=gate_bias}
C {sg13g2_pr/rppd.sym} 0 -600 0 0 {name=RT1 w=8e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -630 0 1 {name=l1 lab=rfp}
C {lab_pin.sym} 0 -570 0 1 {name=l2 lab=vss}
C {sg13g2_pr/rppd.sym} 170 -600 0 0 {name=RT2 w=8e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 170 -630 0 1 {name=l3 lab=rfn}
C {lab_pin.sym} 170 -570 0 1 {name=l4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 -600 0 0 {name=C1a model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -630 0 1 {name=l5 lab=rfp}
C {lab_pin.sym} 400 -570 0 1 {name=l6 lab=gate_p}
C {sg13g2_pr/cap_cmim.sym} 480 -600 0 0 {name=C1b model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 -630 0 1 {name=l5b lab=rfp}
C {lab_pin.sym} 480 -570 0 1 {name=l6b lab=gate_p}
C {sg13g2_pr/cap_cmim.sym} 570 -600 0 0 {name=C2a model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 570 -630 0 1 {name=l7 lab=rfn}
C {lab_pin.sym} 570 -570 0 1 {name=l8 lab=gate_n}
C {sg13g2_pr/cap_cmim.sym} 650 -600 0 0 {name=C2b model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 650 -630 0 1 {name=l7b lab=rfn}
C {lab_pin.sym} 650 -570 0 1 {name=l8b lab=gate_n}
C {sg13g2_pr/rppd.sym} 800 -600 0 0 {name=RB1 w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -630 0 1 {name=l9 lab=gate_bias}
C {lab_pin.sym} 800 -570 0 1 {name=l10 lab=gate_p}
C {sg13g2_pr/rppd.sym} 970 -600 0 0 {name=RB2 w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 970 -630 0 1 {name=l11 lab=gate_bias}
C {lab_pin.sym} 970 -570 0 1 {name=l12 lab=gate_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -250 0 0 {name=M1 l=0.13u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -280 0 1 {name=l13 lab=dp}
C {lab_pin.sym} 20 -250 0 0 {name=l14 lab=gate_p}
C {lab_pin.sym} 60 -220 0 1 {name=l15 lab=source_p}
C {lab_pin.sym} 60 -250 0 1 {name=l16 lab=vss}
C {sg13g2_pr/rppd.sym} 220 -250 0 0 {name=RS1 w=12e-6 l=5.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 -280 0 1 {name=l17 lab=source_p}
C {lab_pin.sym} 220 -220 0 1 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -250 0 0 {name=M2 l=0.13u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -280 0 1 {name=l19 lab=dn}
C {lab_pin.sym} 400 -250 0 0 {name=l20 lab=gate_n}
C {lab_pin.sym} 440 -220 0 1 {name=l21 lab=source_n}
C {lab_pin.sym} 440 -250 0 1 {name=l22 lab=vss}
C {sg13g2_pr/rppd.sym} 540 -250 0 0 {name=RS2 w=12e-6 l=5.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 540 -280 0 1 {name=l23 lab=source_n}
C {lab_pin.sym} 540 -220 0 1 {name=l24 lab=vss}
