# CLOCKS
# ctl_clk is the toggle flop's output, the 150 MHz reference divided by two.
create_clock -name ref_clk -period 6.667 [get_ports ref_clk]
# The toggle flop is the only register on ref_clk. Its Q pin is found that way, since the
# flow buffers the ctl_clk port and the port's net no longer reaches the registers.
set divider [all_registers -clock ref_clk]
if {[llength $divider] != 1} {
    error "expected one register on ref_clk, found [llength $divider]"
}
set divider_q [get_pins -of_objects $divider -filter "direction == output"]
create_generated_clock -name ctl_clk -source [get_ports ref_clk] -divide_by 2 $divider_q

# fb/4 runs at 37.5 MHz in lock. During the band search band 7 at the fast corner and n = 8
# give up to 88 MHz, so the period is taken at 10 ns.
create_clock -name fb4 -period 10.0 [get_ports fb4]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ON-CHIP VARIATION
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# DRIVERS AND LOADS
set data_inputs [get_ports {rst_n wide hi lo addr[*] wdata[*] we}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $data_inputs
set_load 0.01 [all_outputs]

# HOST PORT
# The host registers addr, wdata and we on ctl_clk as the IP exports it, and reads rdata and
# lock on it, so these budgets count from the mean arrival of ctl_clk at our registers.
source /opt/signoff/sdc.tcl
set host_clock [at_mean_arrival ctl_clk]
set host_inputs [get_ports {addr[*] wdata[*] we}]
set host_outputs [get_ports {rdata[*] lock}]
set_input_delay {*}$host_clock -max 5.0 $host_inputs
set_input_delay {*}$host_clock -min 0.3 $host_inputs
set_output_delay {*}$host_clock -max 5.0 $host_outputs
set_output_delay {*}$host_clock -min 0.0 $host_outputs

# ANALOG CONTROL OUTPUTS
# bias_en, pre, cp_en, icode, band and trim are levels into the analog blocks and their level
# shifters. 4 ns of the period stands for the route across the IP and the shifters.
set analog_outputs [get_ports {bias_en pre cp_en icode[*] band[*] trim[*]}]
set_output_delay -clock ctl_clk -max 4.0 $analog_outputs
set_output_delay -clock ctl_clk -min 0.0 $analog_outputs

# The chain's retiming flops read p1p2 at every fb edge, a quarter of the fb4 period, so the
# word must settle within 2.5 ns of its fb4 edge.
set_output_delay -clock fb4 -max 7.5 [get_ports {p1p2[*]}]
set_output_delay -clock fb4 -min 0.0 [get_ports {p1p2[*]}]

# PFD WIDE FLAG
# The PFD's wide flops are clocked by the reference and by fb, each through three
# dlygate4sd3_1 (0.7 ns fast to 2.0 ns slow in the kit's Liberty), and fb stays within 0.5 ns
# of the reference in lock. With clock-to-Q and the OR gate, wide moves 0.3 to 3.2 ns after
# each reference edge. It is read on both edges of ctl_clk with no synchroniser.
set_input_delay -clock ref_clk -max 3.2 [get_ports wide]
set_input_delay -clock ref_clk -min 0.3 [get_ports wide]

# ASYNCHRONOUS INPUTS
# rst_n, hi and lo change at any time and land on two-flop synchronisers (rst_n also on the
# toggle flop, whose phase after release is free), so only their route is bounded.
set async_inputs [get_ports {rst_n hi lo}]
set_input_delay 0.0 -clock ref_clk $async_inputs
set_max_delay 3.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# CROSSINGS
# The Gray count, the word and the handshake cross between fb4 and ctl_clk through two-flop
# synchronisers. Half the shortest fb4 period keeps each sample within neighbouring values.
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks fb4] -to [get_clocks ctl_clk]
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks ctl_clk] -to [get_clocks fb4]
set_false_path -hold -from [get_clocks fb4] -to [get_clocks ctl_clk]
set_false_path -hold -from [get_clocks ctl_clk] -to [get_clocks fb4]
