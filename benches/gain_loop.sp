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

echo "writing the impedances of the signal loop"
set wr_singlescale
set wr_vecnames
wrdata loop.txt z11 z21 z12 z22

echo "injecting at the f end of Rfb_p"
alter iinj_x ac=0
alter iinj_f ac=1
ac dec 50 10 1g
let zf12 = v(gi_p)
let zf22 = v(xgain_i.f_p)
let zf11 = ac1.z11
let zf21 = ac1.zf21

echo "writing the impedances and probe conductance of the DC loop"
wrdata dc_loop.txt zf11 zf21 zf12 zf22
let probe_conductance = -op1.i(vtest_fb)/op1.v(test_top)
print probe_conductance > dc_probe.txt
.endc
.end
