v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -620 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -600 0 0 {name=p2 lab=vss}
C {opin.sym} -400 -580 0 0 {name=p3 lab=gate_bias}
C {iopin.sym} -400 -560 0 0 {name=p4 lab=ibias}
C {ipin.sym} -400 -540 0 0 {name=p5 lab=disable}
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
T {POWER-DOWN} 1400 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -130 0 0 {name=Moff l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -160 0 1 {name=l85 lab=gate_bias}
C {lab_pin.sym} 1420 -130 0 0 {name=l86 lab=disable}
C {lab_pin.sym} 1460 -100 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1460 -130 0 1 {name=l88 lab=vss}
T {holds the pair off; the amplifier's own
tail is off with ibias at vdd} 1400 -60 0 0 0.2 0.2 {}
