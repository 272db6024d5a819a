# wakdet_cal timing constraints

source /opt/signoff/sdc.tcl

# decision clock, 10 MHz
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# kit buffers on both sides
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# budgets from the registers' mean clock arrival
set outside [at_mean_arrival clk]

# The comparator starts at the rising edge and has settled 25 ns later at the
# slow corner. The falling edge samples cmp, so 25 ns of the 50 remain.
set_input_delay {*}$outside -max 25 [get_ports cmp]
set_input_delay {*}$outside -min 0 [get_ports cmp]

# margin is static during a run, so a modest budget only keeps it timed
set_input_delay {*}$outside -max 10 [get_ports {margin[*]}]
set_input_delay {*}$outside -min 0 [get_ports {margin[*]}]

# enable is asynchronous and reaches only the synchroniser's clears. Bound its
# wire to them instead of a recovery check, and drop the removal check.
set_input_delay {*}$outside 0 [get_ports enable]
set_max_delay -ignore_clock_latency -from [get_ports enable] 10
set_false_path -hold -from [get_ports enable]

# In the run phase dac moves on the falling edge and the next evaluation
# starts at the rising edge. 40 ns of that half period are the DAC string's.
set_output_delay {*}$outside -max 40 [get_ports {dac[*]}]
set_output_delay {*}$outside -min 0 [get_ports {dac[*]}]

# the rest drive kit buffers and pins
set_output_delay {*}$outside -max 10 [get_ports {short_inputs precharge code[*] busy}]
set_output_delay {*}$outside -min 0 [get_ports {short_inputs precharge code[*] busy}]
