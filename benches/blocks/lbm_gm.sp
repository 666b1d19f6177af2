* lbm_gm with lbm_gmbias: operating point, 900 MHz transconductance, input match and supply current
.include header.spice
.include lbm_gm.spice
.include lbm_gmbias.spice

.param ibench=50u

vdd vdd 0 {vdd}
vmirror vdd_mirror 0 {vdd}
ibias ibias 0 {ibench}
xdut 0 rfp rfn dp dn gate_bias lbm_gm
xbias vdd 0 gate_bias ibias 0 lbm_gmbias

* MIRROR STAND-IN
* Diode and bleed of lbm_mirror from their own supply source, so that vdd carries lbm_gm alone.
xdiode_p dp_diode dp_diode vdd_mirror vdd_mirror sg13_lv_pmos w=12u l=0.13u ng=6 m=1
vdiode_p dp_diode dp 0
xdiode_n dn_diode dn_diode vdd_mirror vdd_mirror sg13_lv_pmos w=12u l=0.13u ng=6 m=1
vdiode_n dn_diode dn 0
ibleed bleed_gate 0 {ibench}
xbleed_diode bleed_gate bleed_gate vdd_mirror vdd_mirror sg13_lv_pmos w=12u l=0.5u ng=3 m=1
xbleed_p dp_bleed bleed_gate vdd_mirror vdd_mirror sg13_lv_pmos w=96u l=0.5u ng=24 m=1
vbleed_p dp_bleed dp 0
xbleed_n dn_bleed bleed_gate vdd_mirror vdd_mirror sg13_lv_pmos w=96u l=0.5u ng=24 m=1
vbleed_n dn_bleed dn 0

* RF SOURCE
* -30 dBm available from 100 ohm differential for the transient
vrf_p rf_source_p 0 dc 0 ac 0.5 sin(0 14.1m 900meg)
vrf_n rf_source_n 0 dc 0 ac 0.5 180 sin(0 -14.1m 900meg)
rsource_p rf_source_p rfp 50
rsource_n rf_source_n rfn 50

.control
set num_threads=1

* OPERATING POINT
op
let id_m1_ua = 1e6*(i(vdiode_p)+i(vbleed_p))
let id_m2_ua = 1e6*(i(vdiode_n)+i(vbleed_n))
let id_diode_ua = 1e6*i(vdiode_p)
let id_diode_n_ua = 1e6*i(vdiode_n)
let id_bleed_ua = 1e6*i(vbleed_p)
let vdp = v(dp)
let vds_m1 = v(dp)-v(xdut.source_p)
let vrs_m1 = v(xdut.source_p)
let vgate_bias = v(gate_bias)
let vreplica_drain = v(xbias.replica_drain)
let replica_offset_mv = 1000*(v(xbias.replica_drain)-v(xbias.reference))
let tail_headroom = v(vdd)-v(xbias.tail)
print id_m1_ua id_m2_ua id_diode_ua id_diode_n_ua id_bleed_ua
print vdp vds_m1 vrs_m1 vgate_bias vreplica_drain replica_offset_mv tail_headroom

* 900 MHZ TRANSCONDUCTANCE AND MATCH
* gm_900_ms is the differential AC current into the stand-in diodes per differential volt at the pins.
ac lin 1 900meg 900meg
let vin = v(rfp)-v(rfn)
let zin = vin/(-i(vrf_p))
let gm_900_ms = 1000*mag(i(vdiode_p)-i(vdiode_n))/mag(vin)
let gm_drain_900_ms = 1000*mag(i(vdiode_p)+i(vbleed_p)-i(vdiode_n)-i(vbleed_n))/mag(vin)
let rin_900_ohm = real(zin)
let xin_900_ohm = imag(zin)
let s11_900_db = db((zin-100)/(zin+100))
print gm_900_ms gm_drain_900_ms rin_900_ohm xin_900_ohm s11_900_db

* SUPPLY CURRENT
* 45 RF periods after 50 ns of settling
tran 20p 100n
meas tran idd_average avg i(vdd) from=50n to=100n
meas tran imirror_average avg i(vmirror) from=50n to=100n
let idd_ma = -1000*idd_average
let idd_mirror_ma = -1000*imirror_average
print idd_ma idd_mirror_ma
.endc
.end
