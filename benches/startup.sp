wakdet_ptat start-up from a supply ramp and settling after enable

* supply ramps from zero over 100 us
vsup vdd 0 pwl(0 0 100u {vdd})
vgnd vss 0 0

* reference with enable tied high, loaded by the cmbias and the rectifier bias units
xtie vss vss vdd vdd en_tie tie_lo sky130_fd_sc_hd__conb_1
xramp en_tie cm_ramp rect_ramp vdd vss wakdet_ptat
vam_cm_ramp cm_ramp ibias_ramp 0
vam_rect_ramp rect_ramp vgb_ramp 0
xcm_ramp vbn_ramp vbp_ramp ibias_ramp en_tie vdd vss wakdet_cmbias
xrect_ramp vgb_ramp vgb_ramp vgb_ramp vgb_ramp vgb_ramp vdd vdd vss wakdet_rect_core

* second reference enabled at 105 us, after the supply is up
ven en_src 0 pwl(0 0 105u 0 105.001u {vdd})
xbuf en_src vss vss vdd vdd en_edge sky130_fd_sc_hd__buf_2
xedge en_edge cm_edge rect_edge vdd vss wakdet_ptat
vam_rect_edge rect_edge vgb_edge 0
xcm_edge vbn_edge vbp_edge cm_edge en_edge vdd vss wakdet_cmbias
xrect_edge vgb_edge vgb_edge vgb_edge vgb_edge vgb_edge vdd vdd vss wakdet_rect_core

.control
save i(vam_cm_ramp) i(vam_rect_ramp) v(vgb_ramp) v(vgb_edge)
echo "ramping the supply, enable edge at 105 us"
tran 5n 112u

* core current from ibias_rect, which mirrors it by 8/5
let last = length(time) - 1
let bias_ua = i(vam_rect_ramp)[last]/1.6*1e6
let ibias_cm_ua = i(vam_cm_ramp)[last]*1e6
let vgb_v = v(vgb_ramp)[last]

* Judge the enabled copy on vgb, not on its current. Once the reference has
* settled the steps grow to microseconds, and the current through the ammeter
* then carries the integration residue of the rectifier's gate charge.
let vgb_enabled = v(vgb_edge)
let outside = abs(vgb_enabled - vgb_enabled[last]) gt 0.01*abs(vgb_enabled[last])
let after = time ge 105u
let settle_us = (vecmax(time*outside*after) - 105u)*1e6
print bias_ua ibias_cm_ua vgb_v settle_us
.endc
.end
