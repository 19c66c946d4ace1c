* RING LOADS
* What the ring drives in the macro: the peak detector on slab 0 (off unless
* test_en is driven), its dummies on slabs 1 to 3, the buffer on the pick-up
* loop into the clock pins, the first divider, and the mirror gates of the
* second divider and the converter on vbn.
xdet vdd 0 vbn test_en a0 b0 det_out peak_detector
cpin_det det_out 0 5p
rpin_det det_out 0 1meg
xdummy1 vdd 0 a1 b1 detector_dummy
xdummy2 vdd 0 a2 b2 detector_dummy
xdummy3 vdd 0 a3 b3 detector_dummy

xbuffer vdd 0 vbn loop_p loop_n loop_ct clk_p clk_n cml_buffer
cpin_p clk_p 0 50f
cpin_n clk_n 0 50f
xdiv1 vdd 0 vbn clk_p clk_n div1_p div1_n cml_divider_first
cdiv1_p div1_p 0 20f
cdiv1_n div1_n 0 20f
cvbn vbn 0 3p
