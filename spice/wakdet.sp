* wakdet channel with its calibration logic

.subckt wakdet vdd vss in_ip in_in in_qp in_qn clk enable margin0 margin1 margin2
+ vdet busy code0 code1 code2 code3 code4

* input buffers
xbuf_clk clk vss vss vdd vdd clk_i sky130_fd_sc_hd__buf_4
xbuf_en enable vss vss vdd vdd en_i sky130_fd_sc_hd__buf_2
xbuf_m0 margin0 vss vss vdd vdd margin0_i sky130_fd_sc_hd__buf_1
xbuf_m1 margin1 vss vss vdd vdd margin1_i sky130_fd_sc_hd__buf_1
xbuf_m2 margin2 vss vss vdd vdd margin2_i sky130_fd_sc_hd__buf_1

* analog channel
xanalog vdd vss in_ip in_in in_qp in_qn clk_i en_i short precharge
+ dac0 dac1 dac2 dac3 dac4 vdet cmp wakdet_analog

* calibration logic
xcal clk_i en_i cmp margin0_i margin1_i margin2_i short precharge
+ dac0 dac1 dac2 dac3 dac4 code0 code1 code2 code3 code4 busy vdd vss wakdet_cal

* estimated wire loads of the control nets
cwire_short short vss 10f
cwire_precharge precharge vss 15f
cwire_clk clk_i vss 20f
cwire_cmp cmp vss 5f
.ends
