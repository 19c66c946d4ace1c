* reenable: en low for 20 ns and for 100 ns, then the desired mode again
.include "$ROOT/spice/ring.sp"

.param off_ns=20 seed_c=1p

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
iiref vdd iref dc 200u
riref vdd iref 1meg

* CONTROLS
* en is high in the operating point, falls at 30 ns and rises off_ns later, 100 ps edges through 100 ohm.
ven en_src 0 pwl(0 {vdd} 30n {vdd} 30.1n 0 {30.1e-9+off_ns*1e-9} 0 {30.2e-9+off_ns*1e-9} {vdd})
ren en_src en 100
vtune vtune_src 0 0.2
rtune vtune_src vtune 1k
vband1 band1 0 {vdd}
vband0 band0 0 {vdd}
vtest test_en 0 0

* RING AND ITS LOADS
xring vdd 0 iref en vtune band1 band0 a0 b0 a1 b1 a2 b2 a3 b3 loop_p loop_n loop_ct vbn ring
xdet vdd 0 vbn test_en a0 b0 det_out peak_detector
cpin_det det_out 0 5p
rpin_det det_out 0 1meg
xdummy1 vdd 0 a1 b1 detector_dummy
xdummy2 vdd 0 a2 b2 detector_dummy
xdummy3 vdd 0 a3 b3 detector_dummy
xbuffer vdd 0 vbn loop_p loop_n loop_ct clk_p clk_n cml_buffer
cpin_p clk_p 0 50f
cpin_n clk_n 0 50f
xdiv1 vdd 0 vbn clk_p clk_n div1_p div1_n cml_divider
cdiv1_p div1_p 0 20f
cdiv1_n div1_n 0 20f

* START
* Desired-pattern charge of 0.2 V a node, so the ring is running before en falls.
is_a0 0 a0 pwl(0 0 10p {seed_c*0.2/10p} 20p 0)
is_a1 0 a1 pwl(0 0 10p {seed_c*0.2/10p} 20p 0)
is_a2 0 a2 pwl(0 0 10p {seed_c*0.2/10p} 20p 0)
is_a3 0 a3 pwl(0 0 10p {seed_c*0.2/10p} 20p 0)
is_b0 0 b0 pwl(0 0 10p {-seed_c*0.2/10p} 20p 0)
is_b1 0 b1 pwl(0 0 10p {-seed_c*0.2/10p} 20p 0)
is_b2 0 b2 pwl(0 0 10p {-seed_c*0.2/10p} 20p 0)
is_b3 0 b3 pwl(0 0 10p {-seed_c*0.2/10p} 20p 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(a0) v(b0) v(a1) v(b1) v(a2) v(b2) v(a3) v(b3) v(xring.m0) v(xring.m1) v(xring.m2) v(xring.m3)

* The re-enabled ring must hold the desired mode 150 ns after en, so each run ends 160 ns after it.
alterparam off_ns=20
reset
tran 5p 210n 0 20p
linearize
wrdata reenable_20.dat v(a0) v(b0) v(a1) v(b1) v(a2) v(b2) v(a3) v(b3) v(xring.m0) v(xring.m1) v(xring.m2) v(xring.m3)
destroy all

alterparam off_ns=100
reset
tran 5p 290n 0 20p
linearize
wrdata reenable_100.dat v(a0) v(b0) v(a1) v(b1) v(a2) v(b2) v(a3) v(b3) v(xring.m0) v(xring.m1) v(xring.m2) v(xring.m3)
destroy all

.endc
.end
