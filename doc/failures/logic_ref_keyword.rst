Reference pin named after a SystemVerilog keyword
=================================================

The logic's reference pin was first called ref, which is a keyword of
SystemVerilog (a by-reference argument), so neither Verilator nor Icarus
read the top. The pin of isarclk_ctrl and of the model is ref_clk. The SPICE
node keeps the name ref.
