lbm_core folded current gain at 900 MHz with the pair on

.param ibench=50u
.param itrim=120u
.param vbq=0.37
.param swing=0.45

vsupply vdd 0 {vdd}

* BIAS
* Bench stand-ins for lbm_gmbias (a degenerated diode at one sixth of M1's current) and for the CMFB (a diode
* copy of the trim device at mid-range), so that the core runs alone at about its operating point.
igate gate_bias 0 dc {-2*ibench}
xgate_diode gate_bias gate_bias gate_source 0 sg13_lv_nmos w=8u l=0.13u ng=2 m=1
xgate_degeneration gate_source 0 0 rppd w=2e-6 l=5.7e-6 m=1 b=0
imirror ib_mirror 0 {ibench}
itrim vtrim 0 {itrim}
xtrim_diode vtrim vtrim vdd vdd sg13_lv_pmos w=20u l=0.5u ng=10 m=1

* FROZEN LO
* The pair M7/M10 on, M8/M9 off, the gates {swing} either side of the buffer's bias
vgp gp 0 {vbq-swing}
vgn gn 0 {vbq+swing}

xcore vdd 0 rfp rfn gate_bias ib_mirror vtrim gp gn ifp ifn lbm_core

* RF SOURCE AND IF LOAD
* Each IF pin carries what it carries in the mixer: lbm_load's 750 ohm to vss, the next filter's 1 kohm to the
* midpoint and 1 pF, so that 900 MHz sees the IF nodes near ground as it does there.
vrf source_p source_n dc 0 ac 1
rsource_p source_p rfp 50
rsource_n source_n rfn 50
vmeter_ifp ifp load_p 0
vmeter_ifn ifn load_n 0
rload_p load_p 0 750
rload_n load_n 0 750
rfilter_p load_p filter_mid 1k
rfilter_n load_n filter_mid 1k
cfilter_p load_p 0 1p
cfilter_n load_n 0 1p

.control
set num_threads=1
op
print v(xcore.dp) v(xcore.sp) v(ifp)
ac lin 1 900e6 900e6
let folded = (i(vmeter_ifp) - i(vmeter_ifn))/i(vrf)
let folded_gain_db = db(folded)
print folded_gain_db

* dp pole: where the mirror input's voltage per RF current falls 3 dB below its in-band peak
ac dec 50 1e7 2e10
let fold_input = db((v(xcore.dp) - v(xcore.dn))/i(vrf))
meas ac fold_input_peak max fold_input
let fold_input_corner = fold_input_peak - 3
meas ac dp_pole_hz when fold_input=fold_input_corner fall=last
let dp_pole_ghz = dp_pole_hz/1e9
print dp_pole_ghz
.endc
