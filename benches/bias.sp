wakdet bias bench
* every bias after enable, from the enable-low state

.param t_en=0.5u
.param t_tone=1
.param phase_error=0
.param fif=1.2e6
.param vcm={vdd/2}
.include spice/wakdet_analog.sp

vdd vdd 0 {vdd}
.func tone_level(t) {0}
.include benches/tone.inc
vclk clk_s 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
.include benches/controls.inc

.tran 2n 8u 0 5n

.control
save v(xdut.vgb) v(xdut.g_ip) v(xdut.g_in) v(xdut.g_qp) v(xdut.g_qn) v(xdut.vbn) v(xdut.vbp)
+ v(xdut.gi_p) v(xdut.gi_n) v(xdut.gq_p) v(xdut.gq_n) v(en)
run
set wr_singlescale
set wr_vecnames
wrdata bias.txt v(en) v(xdut.vgb) v(xdut.g_ip) v(xdut.g_in) v(xdut.g_qp) v(xdut.g_qn) v(xdut.vbn) v(xdut.vbp)
+ v(xdut.gi_p) v(xdut.gi_n) v(xdut.gq_p) v(xdut.gq_n)
.endc
.end
