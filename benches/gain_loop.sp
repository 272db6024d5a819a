wakdet gain stage loop gain

* The loop closes inside wakdet_gain (output, Rf_p, virtual ground x_p, coupling
* capacitors, inverter), so no probe can be inserted in series. The bench applies
* Tian's probe in series with Rf_p at its x_p end through its exact Norton
* equivalent: a voltage step v_t in series with Rf_p equals +G_f*v_t into gi_p
* and -G_f*v_t into x_p. The open-circuit impedances of the two ends, taken from
* one current injection at each, give every probe response, and G_f comes from
* the same matrix at 10 Hz, where the coupling capacitors leave Rf_p as the
* only path from gi_p to x_p.

vdd vdd 0 {vdd}
.param precharge_high=0
.include benches/gain_bias.inc

* probe injections at both ends of Rf_p of the I+ half
iinj_out 0 gi_p dc 0 ac 0
iinj_x 0 xgain_i.x_p dc 0 ac 0

* The DC loop of the same half closes through Rfb_p (output, f_p, Rbn_p, NMOS
* gate), and its probe is applied at the f_p end in the same way. The NMOS
* passes f_p to the output at DC, so the impedance matrix cannot isolate Rfb_p.
* G_fb is read instead from a resistor of the same geometry held at 0.25 V,
* near the drop across Rfb_p at tt.
iinj_f 0 xgain_i.f_p dc 0 ac 0
vtest_fb test_top 0 0.25
xtest_fb test_top 0 0 sky130_fd_pr__res_high_po W=0.35 L=1464 mult=1

.control
save gi_p xgain_i.x_p xgain_i.f_p test_top i(vtest_fb)

echo "injecting at the output end of Rf_p"
op
alter iinj_out ac=1
ac dec 50 10 1g
let z11 = v(gi_p)
let z21 = v(xgain_i.x_p)
let zf21 = v(xgain_i.f_p)

echo "injecting at the virtual-ground end"
alter iinj_out ac=0
alter iinj_x ac=1
ac dec 50 10 1g
let z12 = v(gi_p)
let z22 = v(xgain_i.x_p)
let z11 = ac1.z11
let z21 = ac1.z21

echo "combining into the Tian return ratio"
let det = z11*z22 - z12*z21
let g_f = real(z21[0]/det[0])
let r_f_kohm = 1e-3/g_f
let v_fwd = g_f*(z21 - z22)
let t_v = -(v_fwd + 1)/v_fwd
let i_ret = g_f*(z12 - z22)
let t_i = -i_ret/(1 + i_ret)
let loop = (t_v*t_i - 1)/(t_v + t_i + 2)
let loop_db = db(loop)
let loop_deg = 180*cph(loop)/pi

meas ac loop_ref_deg find loop_deg at=1.2e6
meas ac loop_ref_db find loop_db at=1.2e6
meas ac crossover_hz when loop_db=0 fall=last
meas ac crossover_deg find loop_deg at=crossover_hz
let branch = 360*floor(loop_ref_deg/360 + 0.5)
let phase_margin_deg = 180 + crossover_deg - branch
let crossover_mhz = crossover_hz/1e6
print r_f_kohm loop_ref_db crossover_mhz phase_margin_deg

echo "injecting at the f end of Rfb_p"
alter iinj_x ac=0
alter iinj_f ac=1
ac dec 50 10 1g
let zf12 = v(gi_p)
let zf22 = v(xgain_i.f_p)
let zf11 = ac1.z11
let zf21 = ac1.zf21

echo "combining into the DC-loop return ratio"
let g_fb = -op1.i(vtest_fb)/op1.v(test_top)
let r_fb_kohm = 1e-3/g_fb
let fv_fwd = g_fb*(zf21 - zf22)
let ft_v = -(fv_fwd + 1)/fv_fwd
let fi_ret = g_fb*(zf12 - zf22)
let ft_i = -fi_ret/(1 + fi_ret)
let dc_loop = (ft_v*ft_i - 1)/(ft_v + ft_i + 2)
let dc_loop_db = db(dc_loop)
let dc_loop_deg = 180*cph(dc_loop)/pi

meas ac dc_loop_ref_deg find dc_loop_deg at=100
meas ac dc_loop_low_db find dc_loop_db at=100
meas ac dc_crossover_hz when dc_loop_db=0 fall=last
meas ac dc_crossover_deg find dc_loop_deg at=dc_crossover_hz
meas ac dc_loop_if_db find dc_loop_db at=1.2e6
let dc_branch = 360*floor(dc_loop_ref_deg/360 + 0.5)
let dc_phase_margin_deg = 180 + dc_crossover_deg - dc_branch
let dc_crossover_khz = dc_crossover_hz/1e3
print r_fb_kohm dc_loop_low_db dc_loop_if_db dc_crossover_khz dc_phase_margin_deg
.endc
.end
