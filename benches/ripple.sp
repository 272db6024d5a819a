wakdet ripple bench
* gain, rectifier and load with 2 degrees of I/Q phase error

* The ripple is taken over the last three IF periods after a straight line fitted
* there is removed, so that residual settling from enable is not counted as
* ripple. The measurement prints that slope as drift_mv_per_us.

.param amp=0.02
.param t_en=0.5u
.param t_tone=10u
.param phase_error=2
.param fif=1.2e6
.param vcm={vdd/2}
.include spice/wakdet_analog.sp

vdd vdd 0 {vdd}
.func tone_level(t) {amp*min(max((t - t_tone)/100n, 0), 1)}
.include benches/tone.inc
* The comparator is held in reset here; its kickback is judged in the channel bench.
vclk clk_s 0 0
.include benches/controls.inc

.tran 2n 19u 0 2n

.control
save v(vdet) v(ip_s) v(in_s)
run
let tone = v(ip_s) - v(in_s)
set wr_singlescale
set wr_vecnames
wrdata ripple.txt v(vdet) tone
.endc
.end
