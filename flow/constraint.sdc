# apus_ctrl constraints

# 10 MHz clock
set period 100.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set inputs [all_inputs -no_clocks]

# drivers, loads and limits
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_load 0.05 [all_outputs]
set_max_transition 1.5 [current_design]

# 5% derate on cells and nets
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# Port delays count from the mean clock arrival at the registers once the tree is built, because the
# upstream and downstream flops sit on the same tree. Inputs come from an upstream flop (fast
# clock-to-output at least 0.5 ns, at most a fifth of the period with its logic), and the outputs
# feed the upstream flop (busy) and the core's select inverters across the channel (50 fF).
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 20.0 $inputs
set_input_delay {*}$outside -min 0.5 $inputs
set_output_delay {*}$outside -max 20.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
