wakdet drift bench

.param t_en=0.55u
.param t_tone=100u
.param phase_error=0
.param fif=1.2e6
.param vcm={vdd/2}
.include spice/wakdet_analog.sp

vdd vdd 0 {vdd}
.func tone_level(t) {0}
.include benches/tone.inc
* comparator held in reset
vclk clk_s 0 0
.include benches/controls.inc

* The 0.5 mV limits sit near the default relative tolerance on a 0.3 V node, so
* the run tightens reltol tenfold.
.option reltol=1e-4
.tran 20n {t_en + 36u} 0 20n

.csparam t_enable={t_en}

.control
save v(vdet) v(xdut.tap0) v(xdut.tap31)
run

echo "search window t_en + 10 to 14 us, hold window t_en + 15 to 35 us"
let t_search = t_enable + 10e-6
let t_search_end = t_enable + 14e-6
let t_hold = t_enable + 15e-6
let t_hold_end = t_enable + 35e-6
meas tran v_search_start find v(vdet) at=$&t_search
meas tran v_search_end find v(vdet) at=$&t_search_end
meas tran v_hold_ref find v(vdet) at=$&t_hold
meas tran v_hold_max max v(vdet) from=$&t_hold to=$&t_hold_end
meas tran v_hold_min min v(vdet) from=$&t_hold to=$&t_hold_end
meas tran v_tap0 find v(xdut.tap0) at=$&t_hold
meas tran v_tap31 find v(xdut.tap31) at=$&t_hold

echo "drift through the search and after it"
let search_drift_mv = abs(v_search_end - v_search_start)*1e3
let rise_mv = (v_hold_max - v_hold_ref)*1e3
let fall_mv = (v_hold_ref - v_hold_min)*1e3
let hold_excursion_mv = (rise_mv + fall_mv + abs(rise_mv - fall_mv))/2

echo "a quarter of the fine step, V_L/256, from the string"
let quarter_step_mv = (v_tap31 - v_tap0)/31/8*1e3
let vdet_mv = v_hold_ref*1e3
print search_drift_mv hold_excursion_mv quarter_step_mv vdet_mv
.endc
.end
