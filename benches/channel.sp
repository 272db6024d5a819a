wakdet channel bench
* whole channel: enable, calibration, then a tone of differential peak amp

.param amp=0.02
.param t_tone=17u
.param phase_error=0
.param fif=1.2e6
.param t_en=0.5u
.param t_stop=28u
.param vcm={vdd/2}
.include spice/wakdet_analog.sp
.include spice/wakdet.sp
.include benches/wakdet_cal.inc

* supplies: the channel alone on vdd
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* I and Q tone behind the 2 kOhm source, 100 ns envelope edge
.func env(x) {min(max(x/100n, 0), 1)}
bip ip_s 0 v={vcm + amp/2*env(time-t_tone)*sin(6.283185307*fif*(time-t_tone))}
bin in_s 0 v={vcm - amp/2*env(time-t_tone)*sin(6.283185307*fif*(time-t_tone))}
bqp qp_s 0 v={vcm + amp/2*env(time-t_tone)*sin(6.283185307*fif*(time-t_tone) - 1.570796327 + phase_error*0.01745329)}
bqn qn_s 0 v={vcm - amp/2*env(time-t_tone)*sin(6.283185307*fif*(time-t_tone) - 1.570796327 + phase_error*0.01745329)}
rsip ip_s in_ip 2k
rsin in_s in_in 2k
rsqp qp_s in_qp 2k
rsqn qn_s in_qn 2k

* clock, enable and margin code 3 through kit cells
vclk clk_s 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
xclk clk_s 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2
ven en_s 0 pwl(0 0 {t_en} 0 {t_en+1n} {vdd})
xen en_s 0 0 vdrv vdrv enable sky130_fd_sc_hd__buf_2
xm0 vdrv 0 0 vdrv vdrv margin0 sky130_fd_sc_hd__buf_1
xm1 vdrv 0 0 vdrv vdrv margin1 sky130_fd_sc_hd__buf_1
xm2 0 0 0 vdrv vdrv margin2 sky130_fd_sc_hd__buf_1

xdut vdd 0 in_ip in_in in_qp in_qn clk enable margin0 margin1 margin2
+ vdet busy code0 code1 code2 code3 code4 wakdet

* loads: the pin's 0.5 pF and a kit cell on each logic output
cvdet vdet 0 0.5p
xlb busy 0 0 vdrv vdrv busy_l sky130_fd_sc_hd__buf_1
xlc0 code0 0 0 vdrv vdrv code0_l sky130_fd_sc_hd__buf_1
xlc1 code1 0 0 vdrv vdrv code1_l sky130_fd_sc_hd__buf_1
xlc2 code2 0 0 vdrv vdrv code2_l sky130_fd_sc_hd__buf_1
xlc3 code3 0 0 vdrv vdrv code3_l sky130_fd_sc_hd__buf_1
xlc4 code4 0 0 vdrv vdrv code4_l sky130_fd_sc_hd__buf_1

.tran 2n {t_stop} 0 5n

.control
save v(vdet) v(busy) v(code0) v(code1) v(code2) v(code3) v(code4) i(vdd) v(xdut.xanalog.tap8) v(xdut.xanalog.vth) v(ip_s) v(in_s)
run
let idd = -i(vdd)
let tone = v(ip_s) - v(in_s)
set wr_singlescale
set wr_vecnames
wrdata channel.txt v(vdet) v(busy) v(code0) v(code1) v(code2) v(code3) v(code4) idd v(xdut.xanalog.tap8) v(xdut.xanalog.vth) tone
.endc
.end
