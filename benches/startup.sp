wakdet_ptat start-up from a supply ramp

* supply ramps from zero over 100 us
vsup vdd 0 pwl(0 0 100u {vdd})
vgnd vss 0 0

* reference with enable tied high, loaded by the cmbias and the rectifier bias units
xtie vss vss vdd vdd en_tie tie_lo sky130_fd_sc_hd__conb_1
xramp en_tie cm_ramp rect_ramp vgb_s_ramp vdd vss wakdet_ptat
* the start-up bias output into its eight diode units, as in wakdet_rect_in
xsb_load vgb_s_ramp vgb_s_ramp vss vss sky130_fd_pr__nfet_01v8 L=1.2 W=30 nf=1 mult=8 m=8
vam_cm_ramp cm_ramp ibias_ramp 0
vam_rect_ramp rect_ramp vgb_ramp 0
xcm_ramp vbn_ramp vbp_ramp ibias_ramp en_tie vdd vss wakdet_cmbias
xrect_ramp vgb_ramp vgb_ramp vgb_ramp vgb_ramp vgb_ramp vdd vdd vss wakdet_rect_core

.control
save i(vam_cm_ramp) i(vam_rect_ramp) v(vgb_ramp)
echo "ramping the supply over 100 us"
tran 5n 105u

echo "writing startup.txt"
set wr_singlescale
set wr_vecnames
wrdata startup.txt i(vam_rect_ramp) i(vam_cm_ramp) v(vgb_ramp)
.endc
.end
