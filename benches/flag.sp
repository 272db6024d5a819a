wakdet flag bench
* whole channel: 20 us quiet after calibration, then a staircase of tone levels

* The staircase starts 2 to 3 dB under the lowest level expected at the run's
* temperature, so each corner reads its own window in three stairs, and each
* stair dwells long enough for vdet to settle; the first, which rises from the
* quiet level, for 7 us, the others for 5 us. The measurement takes the
* threshold from vdet at the decision that raised busy and the static curve
* from the settled stairs. Calibration ends 15.8 us after time zero, so the
* tone starts 20.2 us after it; a run that judges only the level may set
* t_quiet to 0, and then gives no quiet figures.
.param t_en=0.55u
.param t_quiet=20u
.param t_tone={16u+t_quiet}
.param stair_db=3
.param stair_count=3
.param dwell=5u
.param first_dwell=7u
.param t_stop={t_tone + first_dwell + (stair_count - 1)*dwell}
.param phase_error=0
.param fif=1.2e6
.param vcm={vdd/2}
.include spice/wakdet_analog.sp
.include spice/wakdet.sp
.include benches/wakdet_cal.inc

vdd vdd 0 {vdd}

* stair levels, differential peak, 100 ns between stairs
.func stair_index(t) {floor(max(t - t_tone - first_dwell + dwell, 0)/dwell)}
.func stair_ramp(t) {min(max((t - t_tone - first_dwell + dwell - stair_index(t)*dwell)/100n, 0), 1)}
.func stair_db_at(t) {stair_db*min(max(stair_index(t) - 1 + stair_ramp(t), 0), stair_count - 1)}
blevel level 0 v={(time < t_tone) ? 0 : 1e-3*pow(10, ((temper < 0) ? 15 : (temper > 60) ? 20 : 17)/20 + stair_db_at(time)/20)}
.func tone_level(t) {v(level)*min(max((t - t_tone)/100n, 0), 1)}
.include benches/tone.inc
.include benches/pins.inc

* xtrtol keeps the analog step control that d_cosim would tighten
.option xtrtol=7
.tran 2n {t_stop} 0 5n

.control
save v(vdet) v(busy) v(level) v(ip_s) v(in_s) v(code0) v(code1) v(code2) v(code3) v(code4)
+ v(xdut.xanalog.tap12) v(xdut.xanalog.tap13)
run
let tone = v(ip_s) - v(in_s)
let vtap = v(xdut.xanalog.tap12)
let vstep = v(xdut.xanalog.tap13) - v(xdut.xanalog.tap12)
set wr_singlescale
set wr_vecnames
wrdata flag.txt v(vdet) v(busy) v(level) tone v(code0) v(code1) v(code2) v(code3) v(code4) vtap vstep
.endc
.end
