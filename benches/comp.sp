wakdet_comp decisions behind the real vdet and DAC source impedances

* supply, with the comparator on its own source for its current
vsup vdd 0 {vdd}
vsupc vddc 0 {vdd}
vgnd vss 0 0

* bias chain that produces the DAC taps
xtie vss vss vdd vdd en tie_lo sky130_fd_sc_hd__conb_1
xptat en ibias_cm vgb vdd vss wakdet_ptat
xcmbias vbn vbp ibias_cm en vdd vss wakdet_cmbias
xrect vgb vgb vgb vgb vgb d_sig d_rep vss wakdet_rect_core
xload d_sig d_rep vdet_unused
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ en vdd vss wakdet_det_load
xpin_unused vdet_unused vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6

* code 16 is the no-signal level plus margin 4, a tap of about 17 kOhm
xcode vss vss vdd vdd code_hi code_lo sky130_fd_sc_hd__conb_1
xdac tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ code_lo code_lo code_lo code_lo code_hi inn vdd vss wakdet_dac5

* a second DAC moves 15 steps, from code 31 to 16, in the settling run
.param t_move=1
vmove move_src 0 pwl(0 {vdd} {t_move} {vdd} {t_move+1n} 0)
xmove move_src vss vss vdd vdd move sky130_fd_sc_hd__buf_2
xdac_move tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ move move move move code_hi inn_move vdd vss wakdet_dac5

* 10 MHz clock, evaluation in the second half of each period
vclk clk_src 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
xclk clk_src vss vss vdd vdd clk sky130_fd_sc_hd__buf_2

* vdet source: the DAC level, plus a pattern in DAC steps, plus a jump to vhigh
* levels +1, -1, +0.3, -0.3 steps and vhigh, each change 20 ns into reset
vref ref 0 0
vpat pattern 0 pwl(0 1 3.02u 1 3.03u -1 11.02u -1 11.03u 0.3 20.02u 0.3 20.03u -0.3
+ 28.02u -0.3 28.03u 0)
vjump jump 0 pwl(0 0 28.02u 0 28.03u 1)
epat src_step ref pattern 0 1
ejump src src_step jump 0 1

* det_load output network: R_L with C_F, then R_2 into C_2 and the vdet pin load
xrl src vl vss sky130_fd_pr__res_high_po w=0.69 l=230
xcf vl vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28 mf=4 m=4
xr2 vl inp vss sky130_fd_pr__res_high_po w=0.35 l=805
xc2 inp vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xpin inp vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6

* the same network with no comparator on it, for the undisturbed vdet
xrl_quiet src vl_quiet vss sky130_fd_pr__res_high_po w=0.69 l=230
xcf_quiet vl_quiet vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28 mf=4 m=4
xr2_quiet vl_quiet quiet vss sky130_fd_pr__res_high_po w=0.35 l=805
xc2_quiet quiet vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xpin_quiet quiet vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6

xdut inp inn clk cmp vddc vss wakdet_comp
xnext cmp vss vss vdd vdd cmp_buf sky130_fd_sc_hd__buf_2

.control
save v(inn) v(inp) v(quiet) v(cmp) v(vdd) i(vsupc) v(tap16) v(tap17) v(inn_move)

echo "finding the DAC output level and step"
op
let inn_dc = v(inn)
let step = v(tap17) - v(tap16)
let step_mv = step*1e3
print inn_dc step_mv
let vhigh = 1.05
alter vref dc = inn_dc
alter epat gain = step
alter ejump gain = vhigh - inn_dc

* keep the levels as variables, because vectors of the op plot are gone after tran
set inn_level = "$&inn_dc"
set step_size = "$&step"

rusage cputime
echo "running 340 decisions at 10 MHz"
tran 0.5n 34u
linearize v(inn) v(inp) v(quiet) v(cmp) v(vdd) i(vsupc)
rusage cputime
let inn_dc = $inn_level
let step = $step_size
let vhigh = 1.05
let vo = v(cmp)
let vi = v(inn)
let vp = v(inp)
let vq = v(quiet)
let half = 0.5*v(vdd)[0]
let dt = time[1] - time[0]
let period = floor(100n/dt + 0.5)

* level of each segment in steps (99 for vhigh) and its last cycle
compose level values 1 (-1) 0.3 (-0.3) 99
compose last values 29 109 199 279 339
let errors = 0*vector(5)
let judged = 0*vector(5)
let held = 1
let kick_inp_mv = 0
let kick_inn_mv = 0
let disturb_step = 0
let inp_high_v = 0

echo "judging each decision once the undisturbed vdet has settled"
let segment = 0
let k = 0
while k < 340
  if k gt last[segment]
    let segment = segment + 1
  end
  let rise = floor((50n + k*100n)/dt + 0.5)
  let fall = rise + floor(50n/dt + 0.5)
  let next = rise + period
  if next gt length(vo) - 1
    let next = length(vo) - 1
  end
  let decision = vo[fall] gt half
  let ideal = (vq[rise] - inn_dc)/step
  let wanted = level[segment]
  if wanted eq 99
    let counted = ideal gt 1
    let right = decision
    let inp_high_v = max(inp_high_v, vp[rise])
  else
    let counted = ideal/wanted ge 0.9
    let right = decision eq (wanted gt 0)
  end
  if counted
    let judged[segment] = judged[segment] + 1
    let errors[segment] = errors[segment] + (1 - right)
    let error_now = abs((vp[rise] - vq[rise]) - (vi[rise] - inn_dc))/step
    if wanted ne 99
      let disturb_step = max(disturb_step, error_now)
    end
  end
  if k gt 0
    let kick_inp_mv = max(kick_inp_mv, vecmax(abs(vp[rise,next] - vq[rise,next] - vp[rise] + vq[rise]))*1e3)
    let kick_inn_mv = max(kick_inn_mv, vecmax(abs(vi[rise,next] - vi[rise]))*1e3)
  end
  if k lt 339
    let lowest = vecmin(vo[fall,next])
    let highest = vecmax(vo[fall,next])
    if decision
      let held = held*(lowest gt half)
    else
      let held = held*(highest lt half)
    end
  end
  let k = k + 1
end

rusage cputime
echo "combining the levels, each with at least 20 judged decisions"
let enough = vecmin(judged) ge 20
let dec_plus = enough*(errors[0] eq 0)*(errors[2] eq 0)
let dec_minus = 1 - enough*(errors[1] eq 0)*(errors[3] eq 0)
let dec_high = enough*(errors[4] eq 0)*(inp_high_v gt vhigh - 0.05)
let kickback_mv = max(kick_inp_mv, kick_inn_mv)
let judged_fewest = vecmin(judged)
let errors_plus_one = errors[0]
let errors_minus_one = errors[1]
let errors_plus_third = errors[2]
let errors_minus_third = errors[3]
let errors_high = errors[4]
let first = floor(3u/dt + 0.5)
let final = floor(11u/dt + 0.5)
let current_ua = -mean(i(vsupc)[first,final])*1e6
print errors_plus_one errors_minus_one errors_plus_third errors_minus_third errors_high
print judged errors
print judged_fewest inp_high_v disturb_step kick_inp_mv kick_inn_mv current_ua
print dec_plus dec_minus dec_high held kickback_mv

* Run the 15-step move after the decisions, so that its kick on the shared taps
* cannot reach a judged decision.
echo "moving the second DAC 15 steps, code 31 to 16, at 0.5 us"
alterparam t_move=0.5u
reset
tran 0.5n 2u
let dac_final = v(inn_move)[length(time) - 1]
let move_step = $step_size
let outside = abs(v(inn_move) - dac_final) gt 0.25*move_step
let after = time ge 0.5u
let dac_settle_ns = (vecmax(time*outside*after) - 0.5u)*1e9
let dac_error_step = (dac_final - $inn_level)/move_step
print dac_settle_ns dac_error_step
.endc
.end
