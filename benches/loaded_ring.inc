* LOADED RING
* The ring fed through a sense source of its own, so a bench can read its
* current, with the loads that it drives in the macro. A bench drives vdd,
* iref, en, vtune, band1, band0 and test_en.
.include "$ROOT/spice/ring.sp"
vring_supply vdd vdd_ring 0
xring vdd_ring 0 iref en vtune band1 band0 a0 b0 a1 b1 a2 b2 a3 b3 loop_p loop_n loop_ct vbn ring
.include "$ROOT/benches/ring_loads.inc"
