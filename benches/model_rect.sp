wakdet model, rectifier law and replica level

vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
ven en_s 0 {vdd}
xen en_s 0 0 vdrv vdrv en sky130_fd_sc_hd__buf_2

* bias
xptat en ibias_cm vgb vgb_s vdd 0 wakdet_ptat
* the start-up bias output into its eight diode units, as in wakdet_rect_in
xsb_load vgb_s vgb_s 0 0 sky130_fd_pr__nfet_01v8 L=1.2 W=30 nf=1 mult=8 m=8
xcmbias vbn vbp ibias_cm en vdd 0 wakdet_cmbias

* I gates swung by vswing each way about vgb, Q gates at vgb
vswing g_ip vgb dc 0
egate g_in vgb g_ip vgb -1
vgate_qp g_qp vgb 0
vgate_qn g_qn vgb 0

* core and load
xrect g_ip g_in g_qp g_qn vgb d_sig d_rep 0 wakdet_rect_core
xload d_sig d_rep vdet
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ en vdd 0 wakdet_det_load
cvdet vdet 0 0.5p
cwire_vgb vgb 0 15f
cwire_d_sig d_sig 0 10f
cwire_d_rep d_rep 0 10f

.control
set wr_singlescale
set wr_vecnames
echo "vdet against the I gate swing"
dc vswing 0 0.08 0.0025
wrdata rect.txt v(vdet) v(tap0) v(tap31)
.endc
.end
