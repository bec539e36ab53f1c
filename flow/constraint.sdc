current_design phasegen

set period 1000

# in[0] is the clock, and both of its edges launch and capture
create_clock -name clk -period $period [get_ports {in[0]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port budgets against the mean clock arrival at the registers
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# rst_n (in[1]) is released in step with the rising edge, so it is timed like bit_cmp (in[2])
# and its recovery and removal checks stay in
set inputs [get_ports {in[1] in[2]}]
set_input_delay {*}$outside -max [expr {0.2 * $period}] $inputs
set_input_delay {*}$outside -min 0 $inputs

set_output_delay {*}$outside -max [expr {0.2 * $period}] [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
