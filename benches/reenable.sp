* reenable: en low for 20 ns and for 100 ns, then the desired mode again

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

.include "$ROOT/benches/loaded_ring.inc"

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
save v(a0) v(b0) v(a1) v(b1) v(a2) v(b2) v(a3) v(b3) v(xring.xnetwork.m0) v(xring.xnetwork.m1) v(xring.xnetwork.m2) v(xring.xnetwork.m3)

* The re-enabled ring must hold the desired mode 150 ns after en, so each run ends 160 ns after it.
alterparam off_ns=20
reset
tran 5p 210n 0 20p
linearize
wrdata reenable_20.dat v(a0) v(b0) v(a1) v(b1) v(a2) v(b2) v(a3) v(b3) v(xring.xnetwork.m0) v(xring.xnetwork.m1) v(xring.xnetwork.m2) v(xring.xnetwork.m3)
destroy all

alterparam off_ns=100
reset
tran 5p 290n 0 20p
linearize
wrdata reenable_100.dat v(a0) v(b0) v(a1) v(b1) v(a2) v(b2) v(a3) v(b3) v(xring.xnetwork.m0) v(xring.xnetwork.m1) v(xring.xnetwork.m2) v(xring.xnetwork.m3)
destroy all

.endc
.end
