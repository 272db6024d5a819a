* wakdet analog channel

.subckt wakdet_analog vdd vss in_ip in_in in_qp in_qn clk en short precharge
+ b0 b1 b2 b3 b4 vdet cmp

* input short for calibration
xshort in_ip in_in in_qp in_qn short vdd vss wakdet_short

* I and Q gain stages
xgain_i in_ip in_in gi_p gi_n vbn vbp precharge vdd vss wakdet_gain
xgain_q in_qp in_qn gq_p gq_n vbn vbp precharge vdd vss wakdet_gain

* bias
xptat en ibias_cm vgb vgb_s vdd vss wakdet_ptat
xcmbias vbn vbp ibias_cm en vdd vss wakdet_cmbias

* rectifier, replica and filter
* the gate network sits on vgb_s, which rejoins vgb once the gain stage has released
xrect_in gi_p gi_n gq_p gq_n g_ip g_in g_qp g_qn vgb vgb_s precharge vdd vss wakdet_rect_in
xrect g_ip g_in g_qp g_qn vgb d_sig d_rep vss wakdet_rect_core
xload d_sig d_rep vdet
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ en vdd vss wakdet_det_load

* threshold DAC and comparator
xdac tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ b0 b1 b2 b3 b4 vth vdd vss wakdet_dac5
xcomp vdet vth clk cmp vdd vss wakdet_comp

* estimated wire loads between blocks
cwire_vdet vdet vss 20f
cwire_vth vth vss 15f
cwire_vgb vgb vss 15f
cwire_vbn vbn vss 20f
cwire_vbp vbp vss 20f
cwire_gi_p gi_p vss 10f
cwire_gi_n gi_n vss 10f
cwire_gq_p gq_p vss 10f
cwire_gq_n gq_n vss 10f
cwire_d_sig d_sig vss 10f
cwire_d_rep d_rep vss 10f
.ends
