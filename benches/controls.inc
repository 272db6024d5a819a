* static controls of the analog channel, through kit cells

* Enable at t_en, precharge for 1.1 us after it as the logic does, inputs not
* shorted, DAC code 16. The deck drives clk_s.
vdrv vdrv 0 {vdd}
xclk clk_s 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_4
ven en_s 0 pwl(0 0 {t_en} 0 {t_en+1n} {vdd})
xen en_s 0 0 vdrv vdrv en sky130_fd_sc_hd__buf_2
vpre pre_s 0 pwl(0 {vdd} {t_en+1.1u} {vdd} {t_en+1.1u+1n} 0)
xpre pre_s 0 0 vdrv vdrv precharge sky130_fd_sc_hd__buf_2
xshort 0 0 0 vdrv vdrv short sky130_fd_sc_hd__buf_2
xb0 0 0 0 vdrv vdrv b0 sky130_fd_sc_hd__buf_2
xb1 0 0 0 vdrv vdrv b1 sky130_fd_sc_hd__buf_2
xb2 0 0 0 vdrv vdrv b2 sky130_fd_sc_hd__buf_2
xb3 0 0 0 vdrv vdrv b3 sky130_fd_sc_hd__buf_2
xb4 vdrv 0 0 vdrv vdrv b4 sky130_fd_sc_hd__buf_2

xdut vdd 0 in_ip in_in in_qp in_qn clk en short precharge b0 b1 b2 b3 b4 vdet cmp wakdet_analog

* loads: the pin's 0.5 pF and the logic's input cell on cmp
cvdet vdet 0 0.5p
xlcmp cmp 0 0 vdrv vdrv cmp_l sky130_fd_sc_hd__buf_1
