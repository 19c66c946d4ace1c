.subckt belcross vdd vss iref en test_en band1 band0 vtune clk_p clk_n div_clk det_out

* RING
xring vdd vss iref en vtune band1 band0 a0 b0 a1 b1 a2 b2 a3 b3 loop_p loop_n loop_ct vbn ring

* TEST MODE
* The detector reads slab 0; the other slabs carry its input network alone.
xdet vdd vss vbn test_en a0 b0 det_out peak_detector
xdummy1 vdd vss a1 b1 detector_dummy
xdummy2 vdd vss a2 b2 detector_dummy
xdummy3 vdd vss a3 b3 detector_dummy

* CLOCK PATH
xbuffer vdd vss vbn loop_p loop_n loop_ct clk_p clk_n cml_buffer
xdiv1 vdd vss vbn clk_p clk_n div1_p div1_n cml_divider_first
xdiv2 vdd vss vbn div1_p div1_n div2_p div2_n cml_divider_second
xconvert vdd vss vbn en div2_p div2_n cmos4 cml_to_cmos
xtspc1 vdd vss cmos4 cmos8 tspc_divider
xtspc2 vdd vss cmos8 div_clk tspc_divider

* WIRE LOADS
cw_div1_p div1_p vss 10f
cw_div1_n div1_n vss 10f
cw_div2_p div2_p vss 10f
cw_div2_n div2_n vss 10f
cw_cmos4 cmos4 vss 5f
cw_cmos8 cmos8 vss 5f
cw_vbn vbn vss 30f

.ends belcross
