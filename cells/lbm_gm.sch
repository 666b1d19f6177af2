v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -620 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -600 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -580 0 0 {name=p3 lab=rfp}
C {ipin.sym} -400 -560 0 0 {name=p4 lab=rfn}
C {iopin.sym} -400 -540 0 0 {name=p5 lab=dp}
C {iopin.sym} -400 -520 0 0 {name=p6 lab=dn}
C {iopin.sym} -400 -500 0 0 {name=p7 lab=ibias}
T {RF INPUT} 0 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -600 0 0 {name=RT1 w=8e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -630 0 1 {name=l1 lab=rfp}
C {lab_pin.sym} 0 -570 0 1 {name=l2 lab=vss}
C {sg13g2_pr/rppd.sym} 170 -600 0 0 {name=RT2 w=8e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 170 -630 0 1 {name=l3 lab=rfn}
C {lab_pin.sym} 170 -570 0 1 {name=l4 lab=vss}
T {50 ohm per side, 100 ohm differential
8 um wide so that the contacts add under 9 ohm} 0 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -600 0 0 {name=C1 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -630 0 1 {name=l5 lab=rfp}
C {lab_pin.sym} 400 -570 0 1 {name=l6 lab=gate_p}
C {sg13g2_pr/cap_cmim.sym} 570 -600 0 0 {name=C2 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 570 -630 0 1 {name=l7 lab=rfn}
C {lab_pin.sym} 570 -570 0 1 {name=l8 lab=gate_n}
T {2 pF against the degenerated gate:
the gate sees 97.5% of the pin voltage at 900 MHz} 400 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 -600 0 0 {name=RB1 w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -630 0 1 {name=l9 lab=gate_bias}
C {lab_pin.sym} 800 -570 0 1 {name=l10 lab=gate_p}
C {sg13g2_pr/rppd.sym} 970 -600 0 0 {name=RB2 w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 970 -630 0 1 {name=l11 lab=gate_bias}
C {lab_pin.sym} 970 -570 0 1 {name=l12 lab=gate_n}
T {9.8 kohm: R*C 20 ns with the 2 pF coupling cap,
23.5 ns at slow_cold, under the 30 ns limit} 800 -540 0 0 0.2 0.2 {}
T {TRANSCONDUCTOR} 0 -380 0 0 0.3 0.3 {}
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
T {0.6 mA each; 48 um gives gm 7.3 mS and gm*RS 0.94, so
gm/(1+(gm+gmb)*RS) is 3.56 mS with the body effect
RS 129 ohm, 78 mV; 12 um wide, six times the replica's} 0 -180 0 0 0.2 0.2 {}
T {REPLICA} 0 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 100 0 0 {name=Mdiode l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 70 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 20 100 0 0 {name=l26 lab=replica_drain}
C {lab_pin.sym} 60 130 0 1 {name=l27 lab=replica_drain}
C {lab_pin.sym} 60 100 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 100 0 0 {name=Mbleed l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 70 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 300 100 0 0 {name=l30 lab=ibias}
C {lab_pin.sym} 340 130 0 1 {name=l31 lab=replica_drain}
C {lab_pin.sym} 340 100 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 300 0 0 {name=Mreplica l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 270 0 1 {name=l33 lab=replica_drain}
C {lab_pin.sym} 20 300 0 0 {name=l34 lab=gate_bias}
C {lab_pin.sym} 60 330 0 1 {name=l35 lab=replica_source}
C {lab_pin.sym} 60 300 0 1 {name=l36 lab=vss}
C {sg13g2_pr/rppd.sym} 220 300 0 0 {name=Rreplica w=2e-6 l=5.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 270 0 1 {name=l37 lab=replica_source}
C {lab_pin.sym} 220 330 0 1 {name=l38 lab=vss}
T {One sixth of M1, RS, the mirror diode (one 2 um finger)
and the bench bleed, so replica_drain sits where dp does
Mbleed 66.7 uA: same L and current density as the bleed
it tracks (96 um / 0.5 um for 0.4 mA)} 0 380 0 0 0.2 0.2 {}
T {BIAS} 700 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 100 0 0 {name=Mbias l=0.5u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 70 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 720 100 0 0 {name=l40 lab=ibias}
C {lab_pin.sym} 760 130 0 1 {name=l41 lab=ibias}
C {lab_pin.sym} 760 100 0 1 {name=l42 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 100 0 0 {name=Mtail l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 70 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 920 100 0 0 {name=l44 lab=ibias}
C {lab_pin.sym} 960 130 0 1 {name=l45 lab=tail}
C {lab_pin.sym} 960 100 0 1 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 100 0 0 {name=Mfeed l=1u w=7.3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 70 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1120 100 0 0 {name=l48 lab=ibias}
C {lab_pin.sym} 1160 130 0 1 {name=l49 lab=nbias}
C {lab_pin.sym} 1160 100 0 1 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 300 0 0 {name=Mnbias l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 270 0 1 {name=l51 lab=nbias}
C {lab_pin.sym} 1120 300 0 0 {name=l52 lab=nbias}
C {lab_pin.sym} 1160 330 0 1 {name=l53 lab=nbias_source}
C {lab_pin.sym} 1160 300 0 1 {name=l54 lab=vss}
C {sg13g2_pr/rppd.sym} 1330 300 0 0 {name=Rnbias w=0.5e-6 l=17.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1330 270 0 1 {name=l55 lab=nbias_source}
C {lab_pin.sym} 1330 330 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 100 0 0 {name=Mreference l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 70 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1520 100 0 0 {name=l58 lab=reference}
C {lab_pin.sym} 1560 130 0 1 {name=l59 lab=reference}
C {lab_pin.sym} 1560 100 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 300 0 0 {name=Msink l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 270 0 1 {name=l61 lab=reference}
C {lab_pin.sym} 1520 300 0 0 {name=l62 lab=nbias}
C {lab_pin.sym} 1560 330 0 1 {name=l63 lab=sink_source}
C {lab_pin.sym} 1560 300 0 1 {name=l64 lab=vss}
C {sg13g2_pr/rppd.sym} 1730 300 0 0 {name=Rsink w=1e-6 l=17.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1730 270 0 1 {name=l65 lab=sink_source}
C {lab_pin.sym} 1730 330 0 1 {name=l66 lab=vss}
T {Mbias: ibias diode, 50 uA, about 2 uA per square
Mtail 8.3 uA; Mfeed 16.7 uA, L = 1 um against the VDS
difference, so W is set to 7.3 um by simulation} 700 180 0 0 0.2 0.2 {}
T {Reference diode: one 2 um finger at 33.3 uA, the
diode current that the replica must reach
Sink 2:1 from Mnbias; 0.15 V of rppd degeneration
holds the ratio while the reference node moves
from 0.37 V to 0.78 V over corners} 1140 380 0 0 0.2 0.2 {}
T {AMPLIFIER} 700 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -300 0 0 {name=Mamp1 l=2u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 -330 0 1 {name=l67 lab=tail}
C {lab_pin.sym} 720 -300 0 0 {name=l68 lab=replica_drain}
C {lab_pin.sym} 760 -270 0 1 {name=l69 lab=amp_mirror}
C {lab_pin.sym} 760 -300 0 1 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -300 0 0 {name=Mamp2 l=2u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 -330 0 1 {name=l71 lab=tail}
C {lab_pin.sym} 920 -300 0 0 {name=l72 lab=reference}
C {lab_pin.sym} 960 -270 0 1 {name=l73 lab=gate_bias}
C {lab_pin.sym} 960 -300 0 1 {name=l74 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -130 0 0 {name=Mload1 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 -160 0 1 {name=l75 lab=amp_mirror}
C {lab_pin.sym} 720 -130 0 0 {name=l76 lab=amp_mirror}
C {lab_pin.sym} 760 -100 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 760 -130 0 1 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -130 0 0 {name=Mload2 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 -160 0 1 {name=l79 lab=gate_bias}
C {lab_pin.sym} 920 -130 0 0 {name=l80 lab=amp_mirror}
C {lab_pin.sym} 960 -100 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 960 -130 0 1 {name=l82 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1150 -130 0 0 {name=Ccomp model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1150 -160 0 1 {name=l83 lab=gate_bias}
C {lab_pin.sym} 1150 -100 0 1 {name=l84 lab=vss}
T {PMOS inputs, since replica_drain is down at 0.37 V at slow_cold
replica_drain on the mirror side: a rising replica_drain raises
gate_bias, and Mreplica pulls replica_drain back down
Weak inversion keeps the tail 0.2 V off vdd at slow_cold} 700 -480 0 0 0.2 0.2 {}
T {Long narrow loads put amp_mirror near gate_bias, which
with L = 2 um inputs keeps the offset within 1.2 mV} 700 -60 0 0 0.2 0.2 {}
T {1 pF dominant pole with the 4 pF behind RB1/RB2:
4 MHz unity gain, over 100 deg margin} 1100 -60 0 0 0.2 0.2 {}
