###############################################################################
# Created by write_sdc
###############################################################################
current_design isarclk_ctrl
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name ref_clk -period 6.6670 [get_ports {ref_clk}]
set_propagated_clock [get_clocks {ref_clk}]
create_clock -name fb4 -period 10.0000 [get_ports {fb4}]
set_propagated_clock [get_clocks {fb4}]
set_input_delay 2.0000 -clock [get_clocks {ref_clk}] -max -add_delay [get_ports {wide}]
set_false_path -hold\
    -from [list [get_ports {hi}]\
           [get_ports {lo}]]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0100 [get_ports {lock}]
set_timing_derate -early -cell_delay 0.9500
set_timing_derate -early -net_delay 0.9400
set_timing_derate -late -cell_delay 1.0600
set_timing_derate -late -net_delay 1.0500
###############################################################################
# Design Rules
###############################################################################
