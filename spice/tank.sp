.subckt tank a0 b0 a1 b1 a2 b2 a3 b3 m0 m1 m2 m3 sa0 sb0 sa1 sb1 sa2 sb2 sa3 sb3 loop_p loop_n loop_ct vss

* The kit has no inductor, so the windings are ideal L and K with their
* Q = 15 at 2.5 GHz as a series resistance. This cell is never drawn.

* SLABS
* Two 1.0 nH halves, mid-point brought out for the cross
la0 a0 xa0 1.0n
ra0 xa0 m0 1.05
lb0 m0 xb0 1.0n
rb0 xb0 b0 1.05
la1 a1 xa1 1.0n
ra1 xa1 m1 1.05
lb1 m1 xb1 1.0n
rb1 xb1 b1 1.05
la2 a2 xa2 1.0n
ra2 xa2 m2 1.05
lb2 m2 xb2 1.0n
rb2 xb2 b2 1.05
la3 a3 xa3 1.0n
ra3 xa3 m3 1.05
lb3 m3 xb3 1.0n
rb3 xb3 b3 1.05

* SLAB CAPACITANCE TO SUBSTRATE
cs_a0 a0 vss 60f
cs_m0 m0 vss 60f
cs_b0 b0 vss 60f
cs_a1 a1 vss 60f
cs_m1 m1 vss 60f
cs_b1 b1 vss 60f
cs_a2 a2 vss 60f
cs_m2 m2 vss 60f
cs_b2 b2 vss 60f
cs_a3 a3 vss 60f
cs_m3 m3 vss 60f
cs_b3 b3 vss 60f

* OPPOSITE SLABS
* The halves that face each other couple. Every slab is written in the same
* rotational sense, so opposite currents run antiparallel and k is negative,
* which lowers the desired mode's inductance by 4%.
k0a2b la0 lb2 -0.04
k0b2a lb0 la2 -0.04
k1a3b la1 lb3 -0.04
k1b3a lb1 la3 -0.04

* CENTRE CROSS
lx0 m0 xx0 1.0n
rx0 xx0 centre 1.05
lx1 m1 xx1 1.0n
rx1 xx1 centre 1.05
lx2 m2 xx2 1.0n
rx2 xx2 centre 1.05
lx3 m3 xx3 1.0n
rx3 xx3 centre 1.05

* CORNER STAR LINES
* The A lines meet at star_a and the B lines at star_b. The slab end side of each
* line (sa0, sb0 and so on) meets the corner_star resistor.
lsa0 sa0 ysa0 1.4n
rsa0 ysa0 star_a 1.5
lsa1 sa1 ysa1 1.4n
rsa1 ysa1 star_a 1.5
lsa2 sa2 ysa2 1.4n
rsa2 ysa2 star_a 1.5
lsa3 sa3 ysa3 1.4n
rsa3 ysa3 star_a 1.5
lsb0 sb0 ysb0 1.4n
rsb0 ysb0 star_b 1.5
lsb1 sb1 ysb1 1.4n
rsb1 ysb1 star_b 1.5
lsb2 sb2 ysb2 1.4n
rsb2 ysb2 star_b 1.5
lsb3 sb3 ysb3 1.4n
rsb3 ysb3 star_b 1.5

* PICK-UP LOOP
* Two 0.5 nH halves about the centre tap. Each loop half couples with k = 0.05
* to each slab half, which gives k = 0.10 between the whole loop and each slab,
* in the same sense as the desired mode's circulating current. Patterns whose
* slab currents sum to zero, or whose two slab halves carry opposite currents,
* cancel in the loop.
lp loop_p xp 0.5n
rp xp loop_ct 0.525
ln loop_ct xn 0.5n
rn xn loop_n 0.525
kpa0 lp la0 0.05
kpb0 lp lb0 0.05
kpa1 lp la1 0.05
kpb1 lp lb1 0.05
kpa2 lp la2 0.05
kpb2 lp lb2 0.05
kpa3 lp la3 0.05
kpb3 lp lb3 0.05
kna0 ln la0 0.05
knb0 ln lb0 0.05
kna1 ln la1 0.05
knb1 ln lb1 0.05
kna2 ln la2 0.05
knb2 ln lb2 0.05
kna3 ln la3 0.05
knb3 ln lb3 0.05

.ends tank
