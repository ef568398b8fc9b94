# ------------------------------------------------------------------------------
# constraint.sdc  timing of uvov_ctrl at 1 MHz
# ------------------------------------------------------------------------------

current_design uvov_ctrl

set period       1000.0
set port_share   0.2
set port_delay   [expr {$period * $port_share}]

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

create_clock -name clk -period $period [get_ports clk]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load         0.005                            [all_outputs]

set_input_delay  $port_delay -clock clk [all_inputs -no_clocks]
set_output_delay $port_delay -clock clk [all_outputs]

# en is an asynchronous reset, synchronised inside, and det an asynchronous
# detector output, sampled by one flop that is read a cycle later. Only their
# setup and recovery bound is kept.
set_false_path -hold -from [get_ports {en det}]

# ------------------------------------------------------------------------------
# On-chip variation
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
