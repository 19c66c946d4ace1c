.subckt ring vdd vss iref en vtune band1 band0 a0 b0 a1 b1 a2 b2 a3 b3 loop_p loop_n loop_ct vbn

* BIAS
xbias iref en vbn vtail vgn vch pulse_b en_b vdd vss ring_bias
xmirror iref vtail en_b vss tail_mirror

* CORES
* Core k sits between the B end of slab k-1 and the A end of slab k.
xcore0 a0 b3 tail0 vtail vgn pulse_b vdd vss core_pair
xcore1 a1 b0 tail1 vtail vgn pulse_b vdd vss core_pair
xcore2 a2 b1 tail2 vtail vgn pulse_b vdd vss core_pair
xcore3 a3 b2 tail3 vtail vgn pulse_b vdd vss core_pair

* TANK AND ITS LOADS
xnetwork vdd vss vtune vch pulse_b band1 band0 a0 b0 a1 b1 a2 b2 a3 b3 loop_p loop_n loop_ct ring_network

* WIRE LOADS
* The bias lines run once around the ring.
cw_vtail vtail vss 40f
cw_vgn vgn vss 40f
cw_vch vch vss 40f
cw_pulse_b pulse_b vss 40f

.ends ring

.subckt ring_network vdd vss vtune vch pulse_b band1 band0 a0 b0 a1 b1 a2 b2 a3 b3 loop_p loop_n loop_ct

* CORNERS
xvar0 a0 b3 vtune vch pulse_b vdd vss varactor_pair
xbank0 a0 b3 band1 band0 vdd vss band_bank
xvar1 a1 b0 vtune vch pulse_b vdd vss varactor_pair
xbank1 a1 b0 band1 band0 vdd vss band_bank
xvar2 a2 b1 vtune vch pulse_b vdd vss varactor_pair
xbank2 a2 b1 band1 band0 vdd vss band_bank
xvar3 a3 b2 vtune vch pulse_b vdd vss varactor_pair
xbank3 a3 b2 band1 band0 vdd vss band_bank

* MID-POINT DAMPERS
xdamp0 m0 vss mode_damper
xdamp1 m1 vss mode_damper
xdamp2 m2 vss mode_damper
xdamp3 m3 vss mode_damper

* CORNER STAR
xstar_a0 a0 sa0 vss corner_star
xstar_a1 a1 sa1 vss corner_star
xstar_a2 a2 sa2 vss corner_star
xstar_a3 a3 sa3 vss corner_star
xstar_b0 b0 sb0 vss corner_star
xstar_b1 b1 sb1 vss corner_star
xstar_b2 b2 sb2 vss corner_star
xstar_b3 b3 sb3 vss corner_star

* TANK
xtank a0 b0 a1 b1 a2 b2 a3 b3 m0 m1 m2 m3 sa0 sb0 sa1 sb1 sa2 sb2 sa3 sb3 loop_p loop_n loop_ct vss tank

* WIRE LOADS
cw_m0 m0 vss 5f
cw_m1 m1 vss 5f
cw_m2 m2 vss 5f
cw_m3 m3 vss 5f
cw_sa0 sa0 vss 5f
cw_sa1 sa1 vss 5f
cw_sa2 sa2 vss 5f
cw_sa3 sa3 vss 5f
cw_sb0 sb0 vss 5f
cw_sb1 sb1 vss 5f
cw_sb2 sb2 vss 5f
cw_sb3 sb3 vss 5f

.ends ring_network
