wakdet ripple bench
* gain, rectifier and load with 2 degrees of I/Q phase error, comparator clocked at the end

* The comparator stays in reset until vdet has settled on the tone, then the
* clock runs for the last 3.5 us, so the ripple window carries its kickback
* through the real DAC at code 16. Clocking the whole record would cost several
* times the CPU time for no other figure.
.param amp=0.02
.param t_en=0.55u
.param t_tone=8u
.param t_clock=17.5u
.param t_stop=21u
.param phase_error=2
.param fif=1.2e6
.param vcm={vdd/2}
.include spice/wakdet_analog.sp

vdd vdd 0 {vdd}
.func tone_level(t) {amp*min(max((t - t_tone)/100n, 0), 1)}
.include benches/tone.inc
vclk clk_s 0 pulse(0 {vdd} {t_clock} 1n 1n 49n 100n)
.include benches/controls.inc

.tran 2n {t_stop} 0 2n

.control
save v(vdet) v(ip_s) v(in_s) v(clk)
run
let tone = v(ip_s) - v(in_s)
set wr_singlescale
set wr_vecnames
wrdata ripple.txt v(vdet) tone v(clk)
.endc
.end
