wakdet model, transistor settling of gain, rectifier and load

.param t_en=0.55u
.param phase_error=0
.param fif=1.2e6
.param vcm={vdd/2}
.include spice/wakdet_analog.sp

vdd vdd 0 {vdd}

* quiet until t_step, so vdet has settled from enable, then one step to amp_step
vlevel level 0 pwl(0 0 {t_step} 0 {t_step + 1n} {amp_step})
.func tone_level(t) {v(level)}
.param t_tone={t_step}
.include benches/tone.inc
vclk clk_s 0 0
.include benches/controls.inc

.tran 2n {t_stop} 0 5n

.control
save v(vdet) v(level)
run
set wr_singlescale
set wr_vecnames
wrdata settle.txt v(vdet) v(level)
.endc
.end
