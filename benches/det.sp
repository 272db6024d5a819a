wakdet rectifier chain bench

.param fif=1.2e6
.param vcm={vdd/2}
.param dv=5m
.param x_low=1
.param x_high=2.5
.param t_en=0.2u
.param t_pre=1.0u
.param t_low=24u
.param t_high=44u
.param t_stop=64u
.param t_step=10u
.csparam fif={fif}
.csparam dv={dv}
.csparam t_low={t_low}
.csparam t_high={t_high}
.csparam t_stop={t_stop}
.csparam t_step={t_step}

* Scale the drive with absolute temperature so x lands near its target at every corner.
* 40 mV is n*V_T of the rectifier unit at 27 C, and 0.87 is the loss from C_c to the gate.
.func drive(x) {x*0.040/0.87*(temper + 273.15)/300.15}

* supply, enable and precharge through kit cells
vsup vdd 0 {vdd}
vss vss 0 0
ven en_src 0 pulse(0 {vdd} {t_en} 2n 2n 1 2)
xenbuf en_src vss vss vdd vdd en sky130_fd_sc_hd__buf_2
vpre pre_src 0 pulse({vdd} 0 {t_pre} 2n 2n 1 2)
xprebuf pre_src vss vss vdd vdd precharge sky130_fd_sc_hd__buf_2

* bias
xptat en ibias_cm vgb vdd vss wakdet_ptat
xmcm ibias_cm ibias_cm vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* quadrature drive through the gain stage output resistance
venv x_target 0 pwl(0 0 {t_low} 0 {t_low + 1u} {x_low} {t_high} {x_low} {t_high + 1u} {x_high})
bip sip vss v = {vcm} + drive(v(x_target))*sin(2*pi*{fif}*time)
bin sin vss v = {vcm} - drive(v(x_target))*sin(2*pi*{fif}*time)
bqp sqp vss v = {vcm} + drive(v(x_target))*cos(2*pi*{fif}*time)
bqn sqn vss v = {vcm} - drive(v(x_target))*cos(2*pi*{fif}*time)
rip sip gi_p 1k
rin sin gi_n 1k
rqp sqp gq_p 1k
rqn sqn gq_n 1k

* rectifier chain
xrect_in gi_p gi_n gq_p gq_n g_ip g_in g_qp g_qn vgb precharge vdd vss wakdet_rect_in
xrect g_ip g_in g_qp g_qn vgb d_sig d_rep vss wakdet_rect_core
xload d_sig d_rep vdet
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ en vdd vss wakdet_det_load
cpin vdet vss 0.5p
cwire_vdet vdet vss 20f
cwire_d_sig d_sig vss 10f
cwire_d_rep d_rep vss 10f
cwire_vgb vgb vss 15f

* slope copies of the core, gates at vgb plus and minus dv
bgu gu vss v = v(vgb) + {dv}
bgd gd vss v = v(vgb) - {dv}
bvgu vgbu vss v = v(vgb)
bvgd vgbd vss v = v(vgb)
bdsu dsu vss v = v(d_sig)
bdsd dsd vss v = v(d_sig)
bdru dru vss v = v(d_rep)
bdrd drd vss v = v(d_rep)
vmu dsu dsu_core 0
vmd dsd dsd_core 0
xup gu gu gu gu vgbu dsu_core dru vss wakdet_rect_core
xdn gd gd gd gd vgbd dsd_core drd vss wakdet_rect_core
bvt vt vss v = 8.617333e-5*(temper + 273.15)

* load copy for the current step, tap impedance and filter fit
ven_fixed en_fixed_src 0 {vdd}
xenbuf_fixed en_fixed_src vss vss vdd vdd en_fixed sky130_fd_sc_hd__buf_2
vstep step 0 pwl(0 0 {t_step} 0 {t_step + 5n} 1)
bsig_step d_sig_s vss i = 1.2u*(temper + 273.15)/300.15*(1 + 0.5*v(step))
brep_step d_rep_s vss i = 1.2u*(temper + 273.15)/300.15
iac d_sig_s vss dc 0 ac 0
itap tap31_s vss dc 0 ac 0
xload_s d_sig_s d_rep_s vdet_s
+ stap0 stap1 stap2 stap3 stap4 stap5 stap6 stap7 stap8 stap9 stap10 stap11 stap12 stap13 stap14 stap15
+ stap16 stap17 stap18 stap19 stap20 stap21 stap22 stap23 stap24 stap25 stap26 stap27 stap28 stap29 stap30 tap31_s
+ en_fixed vdd vss wakdet_det_load
cpin_s vdet_s vss 0.5p
cwire_vdet_s vdet_s vss 20f

.control
set num_threads=1

* fit the load's two poles from one low-frequency point
echo "det: ac fit of the load"
alter @iac[acmag] = 1
ac dec 1 10 10k
let h0 = real(v(vdet_s)[0])
let w = 2*pi*10e3
let hinv = h0/v(vdet_s)[3]
let a1 = imag(hinv)/w
let a2 = (1 - real(hinv))/(w*w)
let disc = a1*a1 - 4*a2
let tau1_us = 1e6*(a1 + sqrt(disc))/2
let tau2_us = 1e6*(a1 - sqrt(disc))/2
print tau1_us tau2_us

* measure the worst tap's source impedance
echo "det: tap impedance"
alter @iac[acmag] = 0
alter @itap[acmag] = 1
ac lin 1 1k 1k
let tap_kohm = abs(v(tap31_s))/1000
print tap_kohm

echo "det: transient, enable then two tones"
save v(vdet) v(tap8) v(g_ip) v(g_in) v(g_qp) v(g_qn) v(vgb) v(vt) i(vmu) i(vmd) v(vdet_s)
tran 5n $&t_stop 0 10n

* settle of the load copy after its current step
let tpoint = t_step - 0.1u
meas tran vstep0 find v(vdet_s) at=$&tpoint
let tbeg = t_step + 18u
let tend = t_step + 20u
meas tran vstep1 avg v(vdet_s) from=$&tbeg to=$&tend
let vstep90 = vstep0 + 0.9*(vstep1 - vstep0)
meas tran tcross when v(vdet_s)=vstep90 rise=1
let settle_us = (tcross - t_step)*1e6
print settle_us

* no-tone level and slope over five IF periods
let tw = 5/fif
let tend = t_low - 0.1u
let tbeg = tend - tw
meas tran vdet0 avg v(vdet) from=$&tbeg to=$&tend
meas tran vrep0 avg v(tap8) from=$&tbeg to=$&tend
meas tran iup avg i(vmu) from=$&tbeg to=$&tend
meas tran idn avg i(vmd) from=$&tbeg to=$&tend
meas tran vt avg v(vt) from=$&tbeg to=$&tend
let nvt_mv = 1000*2*dv/ln(iup/idn)
let n_slope = nvt_mv/(1000*vt)
let vl_mv = 1000*vdet0
let vdet0_mv = 1000*vdet0
print vl_mv nvt_mv n_slope

* each tone, settled over the last five IF periods of its segment
let segment = 0
foreach tone low high
  let segment = segment + 1
  if segment = 1
    let tend = t_high - 0.1u
  else
    let tend = t_stop - 0.1u
  end
  let tbeg = tend - tw
  meas tran vdet_t avg v(vdet) from=$&tbeg to=$&tend
  meas tran vrep_t avg v(tap8) from=$&tbeg to=$&tend
  meas tran pp_ip pp v(g_ip) from=$&tbeg to=$&tend
  meas tran pp_in pp v(g_in) from=$&tbeg to=$&tend
  meas tran pp_qp pp v(g_qp) from=$&tbeg to=$&tend
  meas tran pp_qn pp v(g_qn) from=$&tbeg to=$&tend
  let gate = (pp_ip + pp_in + pp_qp + pp_qn)/8
  let x = 1000*gate/nvt_mv
  let bessel = 1
  let term = 1
  let k = 1
  while k < 40
    let term = term*x*x/(4*k*k)
    let bessel = bessel + term
    let k = k + 1
  end
  let conv = (vdet_t - vdet0)/(vdet0*(bessel - 1))
  let vdet_mv = 1000*vdet_t
  let vrep_mv = 1000*vrep_t
  let gate_mv = 1000*gate
  echo "vdet_{$tone}_mv = $&vdet_mv"
  echo "vrep_{$tone}_mv = $&vrep_mv"
  echo "gate_{$tone}_mv = $&gate_mv"
  echo "x_{$tone} = $&x"
  echo "conv_ratio_{$tone} = $&conv"
end
.endc
.end
