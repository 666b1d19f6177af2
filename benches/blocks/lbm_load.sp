lbm_load CMFB loop with the LO frozen
.include header.spice
.include lbm_mirror.spice
.include lbm_quad.spice
.include lbm_load.spice

VDD vdd 0 {vdd}
VDDLOAD vddload 0 {vdd}

* CORE
Xmirror vdd 0 dp dn sp sn vty ibm lbm_mirror
Xquad vdd sp sn gp gn ifp ifn lbm_quad
Xload vddload 0 ifp ifn vtx ibl vddload 0 lbm_load

* LBM_GM STAND-IN
* VGM is servoed in .control so that M1 and M2 draw 0.6 mA at the dp and dn that each corner and state settles to.
XM1 dp vgm rs1 0 sg13_lv_nmos w=24u l=0.13u ng=12 m=1
XM2 dn vgm rs2 0 sg13_lv_nmos w=24u l=0.13u ng=12 m=1
XRS1 rs1 0 0 rppd w=4u l=1.73u m=1 b=0
XRS2 rs2 0 0 rppd w=4u l=1.73u m=1 b=0
VGM vgm 0 0.7

* LBM_BIAS STAND-IN
* the load's sink steps by 5 % at 100 ns to step the CM target by about 17 mV
IBM ibm 0 50u
IBL ibl 0 DC 50u PULSE(50u 52.5u 100n 2n 2n 1 2)

* FROZEN LO
VGP gp 0 0.2
VGN gn 0 0.2

* IF LOAD
RLP ifp ifmid 1k
RLN ifn ifmid 1k
CLP ifp 0 1p
CLN ifn 0 1p

* TIAN PROBE
VI vty vtx DC 0 AC 0
II 0 vtx DC 0 AC 0

.control
set num_threads=1
save vtx vty ifp ifn vgm dp sp vi#branch vddload#branch xload.tgt xload.tail xload.cms xload.cmt

* pair on, crossing, pair off
* Keep the negative value in parentheses: compose reads "0.2 -0.25" as one difference.
compose gpv values (-0.25) 0.2 0.65
let gnv = 0.4 - gpv
set pmw = 180
set ugfmax = 0
set errw = 0
set itmin = 1000
set itmax = 0
let k = 0
foreach state on cross off
  let gpk = gpv[k]
  let gnk = gnv[k]
  alter vgp dc = $&gpk
  alter vgn dc = $&gnk

  * stand-in gate servo
  let n = 0
  while n < 8
    op
    let vgmn = v(vgm) + (600u - @n.xm1.nsg13_lv_nmos[ids])/@n.xm1.nsg13_lv_nmos[gm]
    alter vgm dc = $&vgmn
    let n = n + 1
  end
  op

  let igm = 1e6*@n.xm1.nsg13_lv_nmos[ids]
  let cm = (v(ifp) + v(ifn))/2
  let tgt = v(xload.tgt)
  let err = 1000*(cm - tgt)
  let itp = 1e6*@n.xmirror.xmbt3.nsg13_lv_pmos[ids]
  let itn = 1e6*@n.xmirror.xmbt5.nsg13_lv_pmos[ids]
  let tail = v(xload.tail)
  let tailsat = @n.xload.xmnt.nsg13_lv_nmos[vdss]
  let pairvds = @n.xload.xm2.nsg13_lv_nmos[vds]
  let pairsat = @n.xload.xm2.nsg13_lv_nmos[vdss]
  let vtrim = v(vtx)
  echo "igm_ua_$state = $&igm"
  echo "if_cm_v_$state = $&cm"
  echo "target_v_$state = $&tgt"
  echo "cm_error_mv_$state = $&err"
  echo "itrim_p_ua_$state = $&itp"
  echo "itrim_n_ua_$state = $&itn"
  echo "vtrim_v_$state = $&vtrim"
  echo "tail_v_$state = $&tail"
  echo "tail_vdsat_v_$state = $&tailsat"
  echo "pair_vds_v_$state = $&pairvds"
  echo "pair_vdsat_v_$state = $&pairsat"
  if abs(err) > abs($errw)
    set errw = $&err
  end
  if itp < $itmin
    set itmin = $&itp
  end
  if itn < $itmin
    set itmin = $&itn
  end
  if itp > $itmax
    set itmax = $&itp
  end
  if itn > $itmax
    set itmax = $&itn
  end

  * voltage injection, then current injection
  alter vi ac = 1
  alter ii ac = 0
  ac dec 40 100k 10g
  let vx1 = v(vtx)
  let vy1 = v(vty)
  set injected = $curplot
  alter vi ac = 0
  alter ii ac = 1
  ac dec 40 100k 10g
  let i2 = i(vi)
  let tv = -{$injected}.vx1/{$injected}.vy1
  let ti = -(1 + i2)/i2
  * Middlebrook's combination of the two return ratios
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loopmag = mag(loop)
  let loopph = 180/pi*cph(loop)
  meas ac ugf when loopmag=1 fall=1
  meas ac phu find loopph at=ugf
  let pm = 180 + phu
  let ugfm = ugf/1e6
  let t0 = loopmag[0]
  echo "loop_gain_100k_$state = $&t0"
  echo "ugf_mhz_$state = $&ugfm"
  echo "pm_deg_$state = $&pm"
  alter vi ac = 0
  alter ii ac = 0

  if pm < $pmw
    set pmw = $&pm
  end
  if ugfm > $ugfmax
    set ugfmax = $&ugfm
  end
  let k = k + 1
end
echo "pm_deg = $pmw"
echo "ugf_mhz = $ugfmax"
echo "cm_error_mv = $errw"
echo "itrim_min_ua = $itmin"
echo "itrim_max_ua = $itmax"

* CM TARGET STEP AT THE CROSSING
alter vgp dc = 0.2
alter vgn dc = 0.2
let n = 0
while n < 8
  op
  let vgmn = v(vgm) + (600u - @n.xm1.nsg13_lv_nmos[ids])/@n.xm1.nsg13_lv_nmos[gm]
  alter vgm dc = $&vgmn
  let n = n + 1
end
tran 0.1n 400n
let cm = (v(ifp) + v(ifn))/2
meas tran cm_before avg cm from=80n to=100n
meas tran cm_after avg cm from=350n to=400n
meas tran cm_peak max cm from=100n to=350n
meas tran target_before avg xload.tgt from=80n to=100n
meas tran target_after avg xload.tgt from=350n to=400n
meas tran iload avg vddload#branch from=80n to=100n
let load_supply = -1e6*iload
let cm_step = 1000*(cm_after - cm_before)
let target_step = 1000*(target_after - target_before)
let overshoot = 100*(cm_peak - cm_after)/(cm_after - cm_before)
let cm90 = cm_before + 0.9*(cm_after - cm_before)
meas tran t90 when cm=$&cm90 rise=1
let rise90 = 1e9*(t90 - 100n)
echo "load_supply_ua = $&load_supply"
echo "target_step_mv = $&target_step"
echo "cm_step_mv = $&cm_step"
echo "step_overshoot_pct = $&overshoot"
echo "step_rise90_ns = $&rise90"
rusage time
.endc
.end
