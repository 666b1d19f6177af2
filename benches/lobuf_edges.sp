lbm_lobuf skew and duty at gp and gn into the quad's gates, LO running
.include ../build/netlist/lbm_quad.spice

vsupply vdd 0 {vdd}

* LO from the SoC, 50 ohm, 30 ps edges
rlo lo_source lo 50
vlo lo_source 0 pulse(0 {vdd} 0.2n 30p 30p {0.5/880e6-30p} {1/880e6})

* stand-in for lbm_bias: 50 uA out of ibias
ibias ibias 0 50u

xdut vdd 0 lo gp gn ibias vdd lbm_lobuf

* QUAD AS LOAD
* Bench load, not the cell under test: lbm_quad from its schematic, its sources fed by a stand-in for M4 and M6
* of lbm_mirror that a bench integrator holds at 0.6 mA per side at every corner (unity gain near 8 MHz).
xquad vdd sp sn gp gn ifp ifn lbm_quad
vmirror vdd mirror_supply 0
xm4 sp mirror_gate mirror_supply vdd sg13_lv_pmos w=36u l=0.13u ng=18 m=1
xm6 sn mirror_gate mirror_supply vdd sg13_lv_pmos w=36u l=0.13u ng=18 m=1
gservo 0 servo value={5*(i(vmirror)-1.2m)}
cservo servo 0 1n
emirror mirror_gate 0 servo 0 1
rifp ifp 0 750
rifn ifn 0 750
cifp ifp 0 1p
cifn ifn 0 1p

.save v(gp) v(gn) v(xdut.vbq) i(vsupply) i(vmirror)

.control
set num_threads=1
let tlo = 1/880e6
let tstep = tlo/500
tran $&tstep 300n 0 10p

* window 200 to 300 ns, 88 LO periods, after the gate levels have settled (about 90 ns at slow_cold)
meas tran gp_max max v(gp) from=200n to=300n
meas tran gp_min min v(gp) from=200n to=300n
meas tran gn_max max v(gn) from=200n to=300n
meas tran gn_min min v(gn) from=200n to=300n
meas tran vbq_v avg v(xdut.vbq) from=200n to=300n
meas tran isupply avg i(vsupply) from=200n to=300n
meas tran imirror avg i(vmirror) from=200n to=300n
let gate_swing_v = min(gp_max-gp_min, gn_max-gn_min)
let lobuf_ma = (-isupply-imirror)*1e3

* Edges at each gate's 50 % level and at the gp - gn crossing, 40 of each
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
  let k = k+1
end

* Times relative to the window start, so that the means keep their picoseconds.
let origin = 200n
* duty from the mean rise-to-fall delay, folded into one period
let duty = (mean(gp_fall-origin)-mean(gp_rise-origin))/tlo
let gp_duty_error_pct = (duty-floor(duty)-0.5)*100
let duty = (mean(gn_fall-origin)-mean(gn_rise-origin))/tlo
let gn_duty_error_pct = (duty-floor(duty)-0.5)*100
let duty = (mean(diff_fall-origin)-mean(diff_rise-origin))/tlo
let differential_duty_error_pct = (duty-floor(duty)-0.5)*100
let duty_error_pct = max(abs(gp_duty_error_pct), max(abs(gn_duty_error_pct), abs(differential_duty_error_pct)))

* skew: gp rising against gn falling and the reverse, folded into +-T/2
let skew = (mean(gp_rise-origin)-mean(gn_fall-origin))/tlo
let skew_rise_ps = (skew-floor(skew+0.5))*tlo*1e12
let skew = (mean(gp_fall-origin)-mean(gn_rise-origin))/tlo
let skew_fall_ps = (skew-floor(skew+0.5))*tlo*1e12
let skew_ps = max(abs(skew_rise_ps), abs(skew_fall_ps))

echo "RESULTS"
print skew_ps skew_rise_ps skew_fall_ps
print duty_error_pct gp_duty_error_pct gn_duty_error_pct differential_duty_error_pct
print gate_swing_v vbq_v lobuf_ma
.endc
.end
