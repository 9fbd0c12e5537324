* Control logic joined to a transistor run through d_cosim (Icarus). The run folder holds the
* compiled ctrl_host, built from rtl/ and benches/ctrl_host.sv by benches/cosim.py.

* INPUTS, at the logic's switching threshold
* The bridge's default delay of 1 ns would move every edge that the logic sees.
alogic_in [ref fb4 wide hi lo] [ref_d fb4_d wide_d hi_d lo_d] logic_in
.model logic_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p

* LOGIC
* Ports in the order of ctrl_host, vectors from the most significant bit. The output delay is
* about a kit flop's clock-to-output, in place of d_cosim's default of 1 ns.
actrl [ref_d fb4_d wide_d hi_d lo_d]
+ [bias_en_d pre_d cp_en_d icode3_d icode2_d icode1_d icode0_d band2_d band1_d band0_d
+ trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d
+ p1p2_7_d p1p2_6_d p1p2_5_d p1p2_4_d p1p2_3_d p1p2_2_d p1p2_1_d p1p2_0_d lock_d] ctrl_host
.model ctrl_host d_cosim simulation="ivlng" sim_args=["ctrl_host"] delay=100p

* OUTPUTS, each through 1 kohm to its pin as a logic driver
alogic_out [bias_en_d pre_d cp_en_d icode3_d icode2_d icode1_d icode0_d band2_d band1_d band0_d
+ trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d
+ p1p2_7_d p1p2_6_d p1p2_5_d p1p2_4_d p1p2_3_d p1p2_2_d p1p2_1_d p1p2_0_d lock_d]
+ [bias_en_src pre_src cp_en_src icode3_src icode2_src icode1_src icode0_src band2_src band1_src band0_src
+ trim5_src trim4_src trim3_src trim2_src trim1_src trim0_src
+ p1p2_7_src p1p2_6_src p1p2_5_src p1p2_4_src p1p2_3_src p1p2_2_src p1p2_1_src p1p2_0_src lock] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=100p t_fall=100p
