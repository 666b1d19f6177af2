lbm_gmbias replica loop margin into a copy of the core's gate network

.param ibench=50u
.param vdrain=0.45

vsupply vdd 0 {vdd}

* CLOSED LOOP
* Sets the operating point that the two driven copies below take over.
ibias ibias 0 {ibench}
xdut vdd 0 gate_bias ibias 0 lbm_gmbias

* GATE NETWORK
* Bench stand-in for the core's load on gate_bias: RB1/RB2, each 2 pF coupling cap as two cap_cmim units with
* its RF plate on the 50 ohm termination and source in parallel, and M1/M2 with RS, their drains held near dp.
.subckt gate_network gate_bias
xrb_p gate_bias gate_p 0 rppd w=0.5e-6 l=19e-6 m=1 b=0
xrb_n gate_bias gate_n 0 rppd w=0.5e-6 l=19e-6 m=1 b=0
xcc_p rf_p gate_p cap_cmim w=25.8e-6 l=25.8e-6 m=2
xcc_n rf_n gate_n cap_cmim w=25.8e-6 l=25.8e-6 m=2
rrf_p rf_p 0 25
rrf_n rf_n 0 25
vdrain drain 0 {vdrain}
xm1 drain gate_p source_p 0 sg13_lv_nmos w=48u l=0.13u ng=12 m=1
xm2 drain gate_n source_n 0 sg13_lv_nmos w=48u l=0.13u ng=12 m=1
xrs_p source_p 0 0 rppd w=12e-6 l=5.7e-6 m=1 b=0
xrs_n source_n 0 0 rppd w=12e-6 l=5.7e-6 m=1 b=0
.ends
xnetwork gate_bias gate_network

* LOOP
* Blackman's formula at gate_bias, since the extraction hides the replica's gate: two more copies have gate_bias
* driven at the closed loop's voltage plus 1 V AC, one as drawn (live), one with replica_drain held by 1 F
* (dead). Each carries its own gate network, so loop = live/dead - 1 is the return ratio through replica_drain.
elive live_drive 0 gate_bias 0 1
vlive live live_drive dc 0 ac 1
ilive_bias live_ibias 0 {ibench}
xlive vdd 0 live live_ibias 0 lbm_gmbias
xlive_network live gate_network
edead dead_drive 0 gate_bias 0 1
vdead dead dead_drive dc 0 ac 1
idead_bias dead_ibias 0 {ibench}
xdead vdd 0 dead dead_ibias 0 lbm_gmbias
xdead_network dead gate_network
cdead xdead.replica_drain 0 1

* REPLICA DIODE CURRENT
* A copy of Mdiode at replica_drain, since the extraction renames the cell's devices
ecopy diode_copy 0 xdut.replica_drain 0 1
vdiode_meter diode_copy diode 0
xdiode_copy diode diode vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1

.control
set num_threads=1
op
let gate_bias_v = v(gate_bias)
let replica_drain_v = v(xdut.replica_drain)
let replica_diode_ua = -1e6*i(vdiode_meter)
print gate_bias_v replica_drain_v replica_diode_ua
ac dec 40 1k 10g
let loop = i(vlive)/i(vdead) - 1
let loop_magnitude = mag(loop)
let loop_phase = cph(loop)*180/pi
meas ac unity_hz when loop_magnitude=1 fall=1
meas ac crossing_phase find loop_phase at=unity_hz
let pm_deg = 180 + crossing_phase
let unity_mhz = unity_hz/1e6
let dc_gain_db = db(loop_magnitude[0])
print pm_deg unity_mhz dc_gain_db
.endc
