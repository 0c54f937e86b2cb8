#==============================================================================
# constraint.sdc
# Clock, ports and derates of the wake sequencer
#==============================================================================

current_design wake_sequencer

set period 1000.0

create_clock -name clk -period $period [get_ports clk]

# Ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.01 [all_outputs]

# EN and RST_N drive the asynchronous clears. Their min delay of 0 keeps
# the removal checks against the clock tree in force.
set_input_delay  -clock clk -max [expr {0.2 * $period}] [get_ports {rst_n en}]
set_input_delay  -clock clk -min 0.0 [get_ports {rst_n en}]
set_output_delay -clock clk -max [expr {0.2 * $period}] [get_ports ready]
set_output_delay -clock clk -min 0.0 [get_ports ready]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05
