wakdet channel bench
* whole channel: enable, calibration, then a tone of differential peak amp

.param amp=0.02
.param t_tone=17u
.param t_stop=28u
.param t_en=0.55u
.param phase_error=0
.param fif=1.2e6
.param vcm={vdd/2}
.include spice/wakdet_analog.sp
.include spice/wakdet.sp
.include benches/wakdet_cal.inc

vdd vdd 0 {vdd}
.func tone_level(t) {amp*min(max((t - t_tone)/100n, 0), 1)}
.include benches/tone.inc
.include benches/pins.inc

* xtrtol keeps the analog step control that d_cosim would tighten
.option xtrtol=7
.tran 2n {t_stop} 0 5n

.control
save v(vdet) v(busy) v(code0) v(code1) v(code2) v(code3) v(code4) i(vdd) v(xdut.xanalog.tap12) v(xdut.xanalog.tap13) v(xdut.xanalog.vth) v(ip_s) v(in_s)
run
let idd = -i(vdd)
let tone = v(ip_s) - v(in_s)
let vtap = v(xdut.xanalog.tap12)
let vstep = v(xdut.xanalog.tap13) - v(xdut.xanalog.tap12)
set wr_singlescale
set wr_vecnames
wrdata channel.txt v(vdet) v(busy) v(code0) v(code1) v(code2) v(code3) v(code4) idd vtap vstep v(xdut.xanalog.vth) tone
.endc
.end
