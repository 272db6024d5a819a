wakdet sweep bench
* gain, rectifier and load: vdet against tone amplitude from 5 to 50 mV

.param t_en=0.55u
.param t_tone=6u
.param phase_error=0
.param fif=1.2e6
.param vcm={vdd/2}
.include spice/wakdet_analog.sp

vdd vdd 0 {vdd}

* quiet until 16 us, so vdet has settled from enable, then amplitude steps of 5 us: 5, 7, 10, 14, 20, 28, 35, 42, 50 mV
vlevel level 0 pwl(0 0 16u 0 16.1u 5m 21u 5m 21.1u 7m 26u 7m 26.1u 10m 31u 10m 31.1u 14m 36u 14m
+ 36.1u 20m 41u 20m 41.1u 28m 46u 28m 46.1u 35m 51u 35m 51.1u 42m 56u 42m 56.1u 50m)
.func tone_level(t) {v(level)}
.include benches/tone.inc
* The comparator is held in reset here; its kickback is judged in the channel bench.
vclk clk_s 0 0
.include benches/controls.inc

.tran 2n 61u 0 5n

.control
save v(vdet) v(level) v(xdut.g_ip)
run
set wr_singlescale
set wr_vecnames
wrdata sweep.txt v(vdet) v(level) v(xdut.g_ip)
.endc
.end
