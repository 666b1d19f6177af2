lbm_load CMFB amplifier unity-gain frequency, loop opened at vtrim, LO frozen with the pair on
.include ../build/netlist/lbm_mirror.spice
.include ../build/netlist/lbm_quad.spice

vsupply vdd 0 {vdd}
ibias load_bias 0 50u
xload vdd 0 ifp ifn trim_drive load_bias vdd 0 lbm_load

* CORE STAND-IN
* Bench loads, not the cell under test: lbm_mirror and lbm_quad from their schematics, an NMOS pair for lbm_gm
* that the .control servo holds at 0.6 mA per side, and the quad frozen with M7/M10 on (the highest unity gain).
xmirror vdd 0 dp dn sp sn trim_gate mirror_bias lbm_mirror
imirror mirror_bias 0 50u
xquad vdd sp sn gp gn ifp ifn lbm_quad
vgp gp 0 -0.25
vgn gn 0 0.65
xgm_p dp vgm rs_p 0 sg13_lv_nmos w=24u l=0.13u ng=12 m=1
xgm_n dn vgm rs_n 0 sg13_lv_nmos w=24u l=0.13u ng=12 m=1
xrs_p rs_p 0 0 rppd w=4u l=1.73u m=1 b=0
xrs_n rs_n 0 0 rppd w=4u l=1.73u m=1 b=0
vgm vgm 0 0.7

* IF load of the next filter, and the macro's wires to the core as spice/lbm_mixer.spice estimates them
rfilter_p ifp ifmid 1k
rfilter_n ifn ifmid 1k
cfilter_p ifp 0 1p
cfilter_n ifn 0 1p
cwire_p ifp 0 12f
cwire_n ifn 0 12f
cwire_trim trim_drive 0 10f

* Tian's probe between the amplifier's output (with CC) and the trim gates
vprobe trim_gate trim_drive dc 0 ac 0
iprobe 0 trim_gate dc 0 ac 0

.control
set num_threads=1
let n = 0
while n < 8
  op
  let vgm_next = v(vgm) + (600u - @n.xgm_p.nsg13_lv_nmos[ids])/@n.xgm_p.nsg13_lv_nmos[gm]
  alter vgm dc = $&vgm_next
  let n = n + 1
end
op
let cm_v = (v(ifp) + v(ifn))/2
let trim_v = v(trim_drive)
print cm_v trim_v

alter vprobe ac=1
alter iprobe ac=0
ac dec 40 1e5 1e10
set voltage_plot = $curplot
alter vprobe ac=0
alter iprobe ac=1
ac dec 40 1e5 1e10
let voltage_ratio = -{$voltage_plot}.v(trim_drive)/{$voltage_plot}.v(trim_gate)
let current_ratio = i(vprobe)/(1 - i(vprobe))
let loop = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
meas ac unity when loop_mag=1 fall=1
meas ac phase_unity find loop_phase at=unity
let cmfb_unity_mhz = unity/1e6
let cmfb_pm_deg = 180 + phase_unity
let dc_gain = loop_mag[0]
print cmfb_unity_mhz cmfb_pm_deg dc_gain
rusage time
.endc
.end
