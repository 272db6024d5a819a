wakdet_comp decisions and kickback on the DAC output
.param step=4.7m vhigh=1.05

* supply
vsup vdd 0 {vdd}
vgnd vss 0 0

* bias chain that produces the DAC taps
xtie vss vss vdd vdd en tie_lo sky130_fd_sc_hd__conb_1
xptat en ibias_cm vgb vdd vss wakdet_ptat
xcmbias vbn vbp ibias_cm en vdd vss wakdet_cmbias
xrect vgb vgb vgb vgb vgb d_sig d_rep vss wakdet_rect_core
xload d_sig d_rep vdet
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ en vdd vss wakdet_det_load

* code 16 puts the DAC output near 0.2 V
xcode vss vss vdd vdd code_hi code_lo sky130_fd_sc_hd__conb_1
xdac tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ code_lo code_lo code_lo code_lo code_hi inn vdd vss wakdet_dac5

* 10 MHz clock, evaluation from 50 ns in each period
vclk clk_src 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
xclk clk_src vss vss vdd vdd clk sky130_fd_sc_hd__buf_2

* comparator input: the DAC level plus a step pattern, through 2 kOhm onto a
* capacitor like the det_load's C2 on vdet
* cycles 0-3 +step, 4-11 alternate from -step, 12-15 at vhigh, 16-17 -step
* each change starts 2 ns into the reset phase, so out must hold while inp moves
vref ref 0 0
vpat src_inp ref pwl(0 {step}
+ 402n {step} 403n {-step} 502n {-step} 503n {step} 602n {step} 603n {-step}
+ 702n {-step} 703n {step} 802n {step} 803n {-step} 902n {-step} 903n {step}
+ 1002n {step} 1003n {-step} 1102n {-step} 1103n {step}
+ 1202n {step} 1212n {vhigh} 1602n {vhigh} 1612n {-step})
rsrc src_inp inp 2k
xc2 inp vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6

xdut inp inn clk cmp vdd vss wakdet_comp
xnext cmp vss vss vdd vdd cmp_buf sky130_fd_sc_hd__buf_2

.control
save v(inn) v(inp) v(cmp) v(clk) v(vdd)

echo "finding the DAC output level"
op
let inn_dc = v(inn)
alter vref dc = inn_dc
print inn_dc

echo "running 18 decisions at 10 MHz"
tran 0.1n 1.85u
linearize v(inn) v(inp) v(cmp) v(vdd)
let vo = v(cmp)
let vi = v(inn)
let half = 0.5*v(vdd)[0]
let dt = time[1] - time[0]

* expected decision of each cycle: 1 above, 0 below, 2 at vhigh
compose expect values 1 1 1 1 0 1 0 1 0 1 0 1 2 2 2 2 0 0
let dec_plus = 1
let dec_minus = 0
let dec_high = 1
let held = 1
let k = 0
while k < 18
  let fall = floor((100n + k*100n)/dt + 0.5)
  let rise = floor((150n + k*100n)/dt + 0.5)
  let decision = vo[fall] gt half
  if expect[k] eq 1
    let dec_plus = dec_plus*decision
  end
  if expect[k] eq 0
    let dec_minus = max(dec_minus, decision)
  end
  if expect[k] eq 2
    let dec_high = dec_high*decision
  end
  let lowest = vecmin(vo[fall,rise])
  let highest = vecmax(vo[fall,rise])
  if decision
    let held = held*(lowest gt half)
  else
    let held = held*(highest lt half)
  end
  let k = k + 1
end

echo "taking the kickback from the first evaluation on"
let first = floor(50n/dt + 0.5)
let last = length(vi) - 1
let kickback_mv = vecmax(abs(vi[first,last] - vi[0]))*1e3
let start_offset_mv = (v(inp)[0] - vi[0])*1e3
print start_offset_mv
print dec_plus dec_minus dec_high held kickback_mv
.endc
.end
