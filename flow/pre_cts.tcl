# PORT BUFFER ON CTL_CLK
# The tree builder takes the buffer that the flow put on the ctl_clk port for a tree already
# built and skips the clock (CTS-0105), so the buffer goes first and the port hangs on the root.
set port_net [[[ord::get_db_block] findBTerm ctl_clk] getNet]
set port_driver [get_cells -of_objects [get_pins -of_objects [get_nets [$port_net getName]] -filter "direction == output"]]
if {[string match sg13g2_buf_* [get_property $port_driver ref_name]]} {
    remove_buffers $port_driver
}
