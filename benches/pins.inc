* clock, enable and margin code 4 of the whole channel, through kit cells

vdrv vdrv 0 {vdd}
* The points on the clock's high level, 2 to 7 ns after each rising edge, are
* breakpoints that keep the time step short while the comparator regenerates.
* With the 5 ns step limit alone one step could cross the regeneration, and
* the decision was the simulator's.
vclk clk_s 0 pwl(0 0 1n {vdd} 2n {vdd} 3n {vdd} 4n {vdd} 5n {vdd} 6n {vdd} 7n {vdd} 50n {vdd} 51n 0 100n 0) r=0
xclk clk_s 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2
ven en_s 0 pwl(0 0 {t_en} 0 {t_en+1n} {vdd})
xen en_s 0 0 vdrv vdrv enable sky130_fd_sc_hd__buf_2
xm0 0 0 0 vdrv vdrv margin0 sky130_fd_sc_hd__buf_1
xm1 0 0 0 vdrv vdrv margin1 sky130_fd_sc_hd__buf_1
xm2 vdrv 0 0 vdrv vdrv margin2 sky130_fd_sc_hd__buf_1

xdut vdd 0 in_ip in_in in_qp in_qn clk enable margin0 margin1 margin2
+ vdet busy code0 code1 code2 code3 code4 wakdet

* loads: the pin's 0.5 pF and a kit cell on each logic output
cvdet vdet 0 0.5p
xlb busy 0 0 vdrv vdrv busy_l sky130_fd_sc_hd__buf_1
xlc0 code0 0 0 vdrv vdrv code0_l sky130_fd_sc_hd__buf_1
xlc1 code1 0 0 vdrv vdrv code1_l sky130_fd_sc_hd__buf_1
xlc2 code2 0 0 vdrv vdrv code2_l sky130_fd_sc_hd__buf_1
xlc3 code3 0 0 vdrv vdrv code3_l sky130_fd_sc_hd__buf_1
xlc4 code4 0 0 vdrv vdrv code4_l sky130_fd_sc_hd__buf_1
