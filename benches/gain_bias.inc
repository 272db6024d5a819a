* gain stages with their bias and load, as wired in wakdet_analog

* enable high, precharge at the deck's precharge_high (0 or 1), through kit cells
vdrv vdrv 0 {vdd}
ven en_s 0 {vdd}
xen en_s 0 0 vdrv vdrv en sky130_fd_sc_hd__buf_2
vpre pre_s 0 {precharge_high*vdd}
xpre pre_s 0 0 vdrv vdrv precharge sky130_fd_sc_hd__buf_2

* channel inputs, 2 kOhm sources at mid-supply; the I+ source carries the ac stimulus
vemf_ip emf_ip 0 dc {vdd/2} ac 0
vemf_in emf_in 0 {vdd/2}
vemf_qp emf_qp 0 {vdd/2}
vemf_qn emf_qn 0 {vdd/2}
rsrc_ip emf_ip in_ip 2k
rsrc_in emf_in in_in 2k
rsrc_qp emf_qp in_qp 2k
rsrc_qn emf_qn in_qn 2k

* the I stage has its own supply ammeter
vamm_gain vdd vdd_gain 0
xgain_i in_ip in_in gi_p gi_n vbn vbp precharge vdd_gain 0 wakdet_gain
xgain_q in_qp in_qn gq_p gq_n vbn vbp precharge vdd 0 wakdet_gain

* bias
xptat en ibias_cm vgb vgb_s vdd 0 wakdet_ptat
xcmbias vbn vbp ibias_cm en vdd 0 wakdet_cmbias

* rectifier load
xrect_in gi_p gi_n gq_p gq_n g_ip g_in g_qp g_qn vgb vgb_s precharge vdd 0 wakdet_rect_in
xrect g_ip g_in g_qp g_qn vgb d_sig d_rep 0 wakdet_rect_core

* fold mirrors and filter
xload d_sig d_rep vdet
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ en vdd 0 wakdet_det_load
cvdet vdet 0 0.5p

* estimated wire loads between blocks, as in wakdet_analog
cwire_vgb vgb 0 15f
cwire_vbn vbn 0 20f
cwire_vbp vbp 0 20f
cwire_gi_p gi_p 0 10f
cwire_gi_n gi_n 0 10f
cwire_gq_p gq_p 0 10f
cwire_gq_n gq_n 0 10f
cwire_d_sig d_sig 0 10f
cwire_d_rep d_rep 0 10f
