* wakdet_cal logic through d_cosim

* The logic runs as Verilator's model of it through d_cosim, in ngspice's own
* thread. Bridges sit only between kit cells and the logic, so every analog net
* sees a kit cell as driver and load.
.subckt wakdet_cal clk enable cmp margin0 margin1 margin2 short precharge
+ dac0 dac1 dac2 dac3 dac4 code0 code1 code2 code3 code4 busy vdd vss

* inputs: kit cells as loads, then bridges
xin_clk clk vss vss vdd vdd clk_k sky130_fd_sc_hd__buf_1
xin_en enable vss vss vdd vdd enable_k sky130_fd_sc_hd__buf_1
xin_cmp cmp vss vss vdd vdd cmp_k sky130_fd_sc_hd__buf_1
xin_m0 margin0 vss vss vdd vdd margin0_k sky130_fd_sc_hd__buf_1
xin_m1 margin1 vss vss vdd vdd margin1_k sky130_fd_sc_hd__buf_1
xin_m2 margin2 vss vss vdd vdd margin2_k sky130_fd_sc_hd__buf_1
ain [clk_k enable_k cmp_k margin0_k margin1_k margin2_k] [clk_d enable_d cmp_d margin0_d margin1_d margin2_d] cal_adc

* logic
acal [clk_d enable_d cmp_d margin0_d margin1_d margin2_d]
+ [short_d precharge_d dac0_d dac1_d dac2_d dac3_d dac4_d code0_d code1_d code2_d code3_d code4_d busy_d]
+ null cal_logic

* outputs: bridges into kit drivers
aout [short_d precharge_d dac0_d dac1_d dac2_d dac3_d dac4_d code0_d code1_d code2_d code3_d code4_d busy_d]
+ [short_a precharge_a dac0_a dac1_a dac2_a dac3_a dac4_a code0_a code1_a code2_a code3_a code4_a busy_a] cal_dac
xout_short short_a vss vss vdd vdd short sky130_fd_sc_hd__buf_2
xout_pre precharge_a vss vss vdd vdd precharge sky130_fd_sc_hd__buf_2
xout_d0 dac0_a vss vss vdd vdd dac0 sky130_fd_sc_hd__buf_2
xout_d1 dac1_a vss vss vdd vdd dac1 sky130_fd_sc_hd__buf_2
xout_d2 dac2_a vss vss vdd vdd dac2 sky130_fd_sc_hd__buf_2
xout_d3 dac3_a vss vss vdd vdd dac3 sky130_fd_sc_hd__buf_2
xout_d4 dac4_a vss vss vdd vdd dac4 sky130_fd_sc_hd__buf_2
xout_c0 code0_a vss vss vdd vdd code0 sky130_fd_sc_hd__buf_2
xout_c1 code1_a vss vss vdd vdd code1 sky130_fd_sc_hd__buf_2
xout_c2 code2_a vss vss vdd vdd code2 sky130_fd_sc_hd__buf_2
xout_c3 code3_a vss vss vdd vdd code3 sky130_fd_sc_hd__buf_2
xout_c4 code4_a vss vss vdd vdd code4 sky130_fd_sc_hd__buf_2
xout_busy busy_a vss vss vdd vdd busy sky130_fd_sc_hd__buf_2

* bridge delays stand for the synthesised logic's clock-to-output
* One input threshold with no unknown band, so that a slow clock edge is one
* edge to the two-state model.
.model cal_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p)
.model cal_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p)
.model cal_logic d_cosim(simulation="$ROOT/build/rtl/wakdet_cal_cosim.so" delay=300p)
.ends
