wakdet_comp decisions behind the real vdet and DAC source impedances

* supply, with the comparator on its own source for its current
vsup vdd 0 {vdd}
vsupc vddc 0 {vdd}
vgnd vss 0 0

* bias chain that produces the DAC taps
xtie vss vss vdd vdd en tie_lo sky130_fd_sc_hd__conb_1
xptat en ibias_cm vgb vgb_s vdd vss wakdet_ptat
* the start-up bias output into its eight diode units, as in wakdet_rect_in
xsb_load vgb_s vgb_s vss vss sky130_fd_pr__nfet_01v8 L=1.2 W=30 nf=1 mult=8 m=8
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
save v(inn) v(inp) v(quiet) v(cmp) v(pattern) v(jump) i(vsupc) v(tap16) v(tap17) v(inn_move)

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

echo "running 340 decisions at 10 MHz"
tran 0.5n 34u
linearize v(inn) v(inp) v(quiet) v(cmp) v(pattern) v(jump) i(vsupc)
let inn_level = 0*time + $inn_level
let step = 0*time + $step_size
set wr_singlescale
set wr_vecnames
wrdata comp.txt v(cmp) v(inn) v(inp) v(quiet) v(pattern) v(jump) inn_level step i(vsupc)

* Run the 15-step move after the decisions, so that its kick on the shared taps
* cannot reach a judged decision.
echo "moving the second DAC 15 steps, code 31 to 16, at 0.5 us"
alterparam t_move=0.5u
reset
tran 0.5n 2u
let t_move = 0*time + 0.5u
wrdata comp_move.txt v(inn_move) t_move
.endc
.end
