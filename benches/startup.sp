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
save i(vam_cm_ramp) i(vam_rect_ramp) v(vgb_ramp) v(vgb_edge) v(en_edge)
echo "ramping the supply, enable edge at 105 us"
tran 5n 112u

echo "writing startup.txt"
set wr_singlescale
set wr_vecnames
wrdata startup.txt i(vam_rect_ramp) i(vam_cm_ramp) v(vgb_ramp) v(vgb_edge) v(en_edge)
.endc
.end
