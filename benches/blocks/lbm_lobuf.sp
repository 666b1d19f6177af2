lbm_lobuf driving lbm_quad
.include header.spice
.include lbm_lobuf.spice
.include lbm_quad.spice

* supplies: lobuf on its own source for ilobuf_ma
vdd vdd 0 {vdd}
vlobuf vdd_lobuf 0 {vdd}
vm4 vdd_m4 0 {vdd}

* LO from the SoC, 50 ohm, 30 ps edges
rlo lo_source lo 50
vlo lo_source 0 pulse(0 {vdd} 0.2n 30p 30p {0.5/880e6-30p} {1/880e6})

* stand-in for lbm_bias: 50 uA out of ibias
ibias ibias 0 50u

x1 vdd_lobuf 0 lo gp gn ibias vdd_lobuf lbm_lobuf
xquad vdd sp sn gp gn ifp ifn lbm_quad

* stand-in for M4 and M6 of lbm_mirror
xm4a sp m4_gate vdd_m4 vdd_m4 sg13_lv_pmos w=12u l=0.13u ng=6 m=1
xm4b sp m4_gate vdd_m4 vdd_m4 sg13_lv_pmos w=12u l=0.13u ng=6 m=1
xm4c sp m4_gate vdd_m4 vdd_m4 sg13_lv_pmos w=12u l=0.13u ng=6 m=1
xm6a sn m4_gate vdd_m4 vdd_m4 sg13_lv_pmos w=12u l=0.13u ng=6 m=1
xm6b sn m4_gate vdd_m4 vdd_m4 sg13_lv_pmos w=12u l=0.13u ng=6 m=1
xm6c sn m4_gate vdd_m4 vdd_m4 sg13_lv_pmos w=12u l=0.13u ng=6 m=1
* bench integrator holds 0.6 mA per side at every corner (unity gain near 8 MHz)
gservo 0 servo value={-5*(i(vm4)+1.2m)}
cservo servo 0 1n
em4 m4_gate 0 servo 0 1

* IF load
rifp ifp 0 750
rifn ifn 0 750
cifp ifp 0 1p
cifn ifn 0 1p

.save v(vdd) v(gp) v(gn) v(sp) v(sn) v(ifp) v(ifn) v(x1.vbq) v(m4_gate) i(vlobuf) i(vm4)

.control
set num_threads=1
* time step T/500 so that the settling grid below falls on whole LO periods
let tlo = 1/880e6
let tstep = tlo/500
tran $&tstep 300n 0 10p

* window 200 to 300 ns, 88 LO periods
meas tran vdd_v avg v(vdd) from=200n to=300n
meas tran gp_max max v(gp) from=200n to=300n
meas tran gp_min min v(gp) from=200n to=300n
meas tran gn_max max v(gn) from=200n to=300n
meas tran gn_min min v(gn) from=200n to=300n
meas tran vbq_v avg v(x1.vbq) from=200n to=300n
meas tran ilobuf avg i(vlobuf) from=200n to=300n
meas tran sp_max max v(sp) from=200n to=300n
meas tran sn_max max v(sn) from=200n to=300n
meas tran sp_average avg v(sp) from=200n to=300n
meas tran if_v avg v(ifp) from=200n to=300n
meas tran im4 avg i(vm4) from=200n to=300n
let gp_swing = gp_max-gp_min
let gn_swing = gn_max-gn_min
let gate_swing_v = (gp_swing+gn_swing-abs(gp_swing-gn_swing))/2
let ilobuf_ma = -ilobuf*1e3
let m4_ma = -im4*1e3/2
let m4_vsd_min_v = vdd_v-(sp_max+sn_max+abs(sp_max-sn_max))/2

* edges at each gate's 50% level, 40 of each
let gp_mid = (gp_max+gp_min)/2
let gn_mid = (gn_max+gn_min)/2
let vdiff = v(gp)-v(gn)
let n = 40
let gp_rise = vector(n)
let gp_fall = vector(n)
let gn_rise = vector(n)
let gn_fall = vector(n)
let diff_rise = vector(n)
let diff_fall = vector(n)
let sp_cross = vector(4*n)
let k = 0
dowhile k < n
  let edge = k+1
  meas tran t_edge when v(gp)=gp_mid rise=$&edge td=200n
  let gp_rise[k] = t_edge
  meas tran t_edge when v(gp)=gp_mid fall=$&edge td=200n
  let gp_fall[k] = t_edge
  meas tran t_edge when v(gn)=gn_mid rise=$&edge td=200n
  let gn_rise[k] = t_edge
  meas tran t_edge when v(gn)=gn_mid fall=$&edge td=200n
  let gn_fall[k] = t_edge
  meas tran t_edge when vdiff=0 rise=$&edge td=200n
  let diff_rise[k] = t_edge
  meas tran t_edge when vdiff=0 fall=$&edge td=200n
  let diff_fall[k] = t_edge
  meas tran v_cross find v(sp) when vdiff=0 rise=$&edge td=200n
  let sp_cross[4*k] = v_cross
  meas tran v_cross find v(sn) when vdiff=0 rise=$&edge td=200n
  let sp_cross[4*k+1] = v_cross
  meas tran v_cross find v(sp) when vdiff=0 fall=$&edge td=200n
  let sp_cross[4*k+2] = v_cross
  meas tran v_cross find v(sn) when vdiff=0 fall=$&edge td=200n
  let sp_cross[4*k+3] = v_cross
  let k = k+1
end
let sp_mean_v = mean(sp_cross)
let sp_cross_max_v = vecmax(sp_cross)

* duty from the mean rise-to-fall delay, folded into one period
let duty = (mean(gp_fall)-mean(gp_rise))/tlo
let gp_duty_error = (duty-floor(duty)-0.5)*100
let duty = (mean(gn_fall)-mean(gn_rise))/tlo
let gn_duty_error = (duty-floor(duty)-0.5)*100
let duty = (mean(diff_fall)-mean(diff_rise))/tlo
let differential_duty_error_pct = (duty-floor(duty)-0.5)*100
let duty_error_pct = (abs(gp_duty_error)+abs(gn_duty_error)+abs(abs(gp_duty_error)-abs(gn_duty_error)))/2

* skew: gp rising against gn falling and the reverse, folded into +-T/2
let skew = (mean(gp_rise)-mean(gn_fall))/tlo
let skew_rise_ps = (skew-floor(skew+0.5))*tlo*1e12
let skew = (mean(gp_fall)-mean(gn_rise))/tlo
let skew_fall_ps = (skew-floor(skew+0.5))*tlo*1e12
let skew_ps = (abs(skew_rise_ps)+abs(skew_fall_ps)+abs(abs(skew_rise_ps)-abs(skew_fall_ps)))/2

echo "RESULTS"
print gate_swing_v gp_swing gn_swing vbq_v skew_ps skew_rise_ps skew_fall_ps
print duty_error_pct gp_duty_error gn_duty_error differential_duty_error_pct
print sp_mean_v sp_cross_max_v sp_average m4_vsd_min_v m4_ma if_v ilobuf_ma

* settling: gate averages over whole LO periods on a uniform grid
linearize v(gp) v(gn)
let periods = 263
let gp_level = vector(periods)
let gn_level = vector(periods)
let k = 0
dowhile k < periods
  let first = 500*k
  let last = first+499
  let gp_level[k] = mean(v(gp)[first,last])
  let gn_level[k] = mean(v(gn)[first,last])
  let k = k+1
end
let unsettled = 0
let k = 0
dowhile k < periods
  if abs(gp_level[k]-gp_level[periods-1]) > 1m
    let unsettled = k+1
  end
  if abs(gn_level[k]-gn_level[periods-1]) > 1m
    let unsettled = k+1
  end
  let k = k+1
end
let settle_ns = unsettled*1e9/880e6
print settle_ns
.endc
.end
