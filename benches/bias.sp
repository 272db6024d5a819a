wakdet bias bench
* every bias after enable, from the enable-low state

.param t_en=0.55u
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

* vl and vdet carry the detector's output, not a bias; their settling before
* the search is judged by the search-drift rows of the flag bench.
* Run 16 us, so that the last microsecond shows the slope of a tail that the
* 1% band of a 2 us settling would hide.
.tran 2n 16.5u 0 5n

.control
save v(en) v(xdut.ibias_cm) v(xdut.xptat.pg) v(xdut.xptat.ng) v(xdut.xptat.nr)
+ v(xdut.vbn) v(xdut.vbp) v(xdut.vgb) v(xdut.vgb_s) v(xdut.g_ip) v(xdut.g_in) v(xdut.g_qp) v(xdut.g_qn)
+ v(xdut.gi_p) v(xdut.gi_n) v(xdut.gq_p) v(xdut.gq_n) v(xdut.d_sig) v(xdut.d_rep)
+ v(xdut.xload.rtop) v(xdut.xcomp.pbias) v(xdut.tap12)
echo "enable at 0.5 us, recording every bias to 16.5 us"
run

echo "writing bias.txt"
set wr_singlescale
set wr_vecnames
wrdata bias.txt v(en) v(xdut.ibias_cm) v(xdut.xptat.pg) v(xdut.xptat.ng) v(xdut.xptat.nr)
+ v(xdut.vbn) v(xdut.vbp) v(xdut.vgb) v(xdut.vgb_s) v(xdut.g_ip) v(xdut.g_in) v(xdut.g_qp) v(xdut.g_qn)
+ v(xdut.gi_p) v(xdut.gi_n) v(xdut.gq_p) v(xdut.gq_n) v(xdut.d_sig) v(xdut.d_rep)
+ v(xdut.xload.rtop) v(xdut.xcomp.pbias) v(xdut.tap12)
.endc
.end
