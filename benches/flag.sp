wakdet flag bench
* whole channel, margin code 3: the tone amplitude at which busy rises

* The tone rises by ramp_db per microsecond from ramp_start after calibration.
* The detector's two poles lag the ramp by about 1.8 us, so the level reads
* about 0.9 dB high, and alike at every corner to within 0.2 dB.
.param ramp_start=5m
.param ramp_db=0.5
.param t_tone=17u
.param t_stop=43u
.param t_en=0.5u
.param phase_error=0
.param fif=1.2e6
.param vcm={vdd/2}
.include spice/wakdet_analog.sp
.include spice/wakdet.sp
.include benches/wakdet_cal.inc

vdd vdd 0 {vdd}
.func ramp_level(t) {ramp_start*pow(10, ramp_db*1e6*max(t - t_tone, 0)/20)}
.func tone_level(t) {ramp_level(t)*min(max((t - t_tone)/100n, 0), 1)}
.include benches/tone.inc
.include benches/pins.inc

* xtrtol keeps the analog step control that d_cosim would tighten
.option xtrtol=7
.tran 2n {t_stop} 0 5n

.control
save v(vdet) v(busy) v(ip_s) v(in_s) v(code0) v(code1) v(code2) v(code3) v(code4)
run
let tone = v(ip_s) - v(in_s)
set wr_singlescale
set wr_vecnames
wrdata flag.txt v(vdet) v(busy) tone v(code0) v(code1) v(code2) v(code3) v(code4)
.endc
.end
