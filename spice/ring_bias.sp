.subckt ring_bias iref en vbn vtail vgn vch pulse_b en_b vdd vss

* ENABLE
xinv_en_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_en_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv_on_n en_on en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_on_p en_on en_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PULSE TIMER
* The timing node charges through the resistor from en_on and is emptied by
* a strong reset while en is low, so even a short low on en rearms a full pulse.
xrt en_on timer vss sky130_fd_pr__res_high_po w=0.35 l=140 ; about 140 kohm with 1 pF, pulse near 100 ns at tt
xct timer vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xmreset timer en_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PULSE GATES
* pulse_b is low while en is low and for the timer's run after enable. It
* holds the bypass switches closed, so the coupled nodes and lines rest at
* vdd with the tank while disabled. At the end of the run the order is the
* precharge pass switches (pulse_bn, early_b), then the bypass switches
* (pulse_b), then the precharge sources (pulse, pulse_rb), so no source stops
* or kicks the diode node while it still drives a line.
xnor_pa nor_mid en_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnor_pb pulse_raw timer nor_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnor_na pulse_raw en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnor_nb pulse_raw timer vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnor2_pa nor2_mid en_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnor2_pb pulse_bb pulse_raw nor2_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnor2_na pulse_bb en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnor2_nb pulse_bb pulse_raw vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_bn_n pulse_bn pulse_bb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv_bn_p pulse_bn pulse_bb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinv_e_n early_b pulse_bn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; drives the precharge pass switches, about 110 um2 of gate
xinv_e_p early_b pulse_bn vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xinv_d3_n pulse_bd early_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_d3_p pulse_bd early_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv_b_n pulse_b pulse_bd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; drives the sixteen bypass gates in the ring
xinv_b_p pulse_b pulse_bd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xnor3_pa nor3_mid en_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; pulse = en and not pulse_b
xnor3_pb pulse_n pulse_b nor3_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnor3_na pulse_n en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnor3_nb pulse_n pulse_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_d1_n pulse_d1 pulse_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_d1_p pulse_d1 pulse_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv_d2_n pulse_d2 pulse_d1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_d2_p pulse_d2 pulse_d1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv_rb_n pulse_rb pulse_d2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; drives the channel replica's head switches
xinv_rb_p pulse_rb pulse_d2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xinv_pu_n pulse pulse_rb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinv_pu_p pulse pulse_rb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* DIODE TAP
* The mirror diode and its disable switch are drawn with the tails in
* tail_mirror. vbn is the diode node behind a small resistor.
xrvbn iref vbn vss sky130_fd_pr__res_high_po w=10 l=0.5 ; about 60 ohm, the two ports are one node

* DIODE BOOST
* iref alone needs about 15 ns to charge the diode node with 3 pF of external
* gate load, and every precharge current below is copied from it. A follower
* lifts the node to about 0.15 V short of its final value during the pulse
* and then turns off, so iref sets the last step exactly.
xrba pulse boost vss sky130_fd_pr__res_high_po w=1 l=17 ; about 6 kohm
xrbb boost boost_d vss sky130_fd_pr__res_high_po w=1 l=26 ; about 9 kohm, boost near 1.45 V
xmbd boost_d boost_d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmboost vdd boost iref vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; short, so its gate charge kicks the diode node little at the end of the pulse

* STANDING PFET MIRROR
xmref ref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 20 uA
xmpref ref ref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpoff ref en_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* GATE BIAS LINE
* A one-finger replica of the core nfet near its current density, on a resistor
* that sets the tail's Vds. The replica's Vgs tracks the pair, so the tail
* keeps about 0.3 V whatever the corner does to the nfet threshold.
xmpg g0 ref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 40 uA
xmng g0 g0 s0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrg s0 vss vss sky130_fd_pr__res_high_po w=1 l=23 ; about 7.9 kohm
xrfg g0 vgn vss sky130_fd_pr__res_high_po w=0.35 l=540
xmgup vgn en_on vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; line and gates at vdd while disabled
xcfg vgn vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 ; 2 pF, the gate resistors filter again at each gate

* VARACTOR CHANNEL LINE
* vch is a divider between vdd and a replica of the varactor's threshold: a
* pfet of the varactor's finger and length, well on vdd, at a low current
* density. vch takes about 40% of the threshold's change over corners, so the
* C-V transition (near vch less the threshold) moves only 60% as far, and vch
* stays at least 0.2 V below vdd where the threshold is highest (ss_cold).
xmhead0 head0 en_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches the precharge head switch
xrc head0 c0 vss sky130_fd_pr__res_high_po w=0.5 l=20 ; about 14 kohm
xmvt c0 dv dv vdd sky130_fd_pr__pfet_01v8 w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; about 1 uA/um
xrd dv foot0 vss sky130_fd_pr__res_high_po w=0.5 l=30 ; about 21 kohm
xmfoot0 foot0 en_on vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches the precharge foot switch
xrfc c0 vch vss sky130_fd_pr__res_high_po w=0.35 l=108 ; about 100 kohm: leakage into the channels at 85 C lifted vch 42 mV through 500 kohm
* Every volt on vch moves the varactors as a volt on vtune would, and at 1 MHz
* the eight channel resistors load the line with about 12.5 kohm of their own
* noise. About 100 pF (four 110 um squares) shunts that to near 200 ohm.
xcfc0 vch vss sky130_fd_pr__cap_mim_m3_1 w=110 l=110 ; 25 pF each
xcfc1 vch vss sky130_fd_pr__cap_mim_m3_1 w=110 l=110
xcfc2 vch vss sky130_fd_pr__cap_mim_m3_1 w=110 l=110
xcfc3 vch vss sky130_fd_pr__cap_mim_m3_1 w=110 l=110
xmcup vch en_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; line and channels at vdd while disabled

* PRECHARGE MIRROR
* Runs only during the pulse, built from the standing pfet mirror's l=0.5
* unit at its current density. Short pfets here left the gate line 110 mV
* and the tail line 22 mV low at ss_cold, where their Vsd differs most from
* the diode's. At 400 uA the node slews across its 5 pF of gates in about 10 ns.
xmrefp pulse_src iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 m=40 mult=40 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 400 uA
xmpsw pref pulse pulse_src vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmprefp pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 m=20 mult=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpoffp pref pulse vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TAIL LINE PRECHARGE
* Ten diodes at ten times iref. The pass switch carries no current once the
* line has settled, so its resistance costs no accuracy. It is wide because
* it passes 0.9 V with little overdrive at ss_cold. Tying the line to the
* diode node instead loaded iref with the 34 pF line, and at ss_cold the
* gate line and the ring had not started by the end of the pulse.
xmpt rt pref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 m=100 mult=100 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 2 mA
xmnt rt rt vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 m=200 mult=200 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; the tails' unit
xmst rt pulse_bn vtail vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22

* GATE LINE PRECHARGE
* Forty replicas at forty times the standing current. The replica only
* sources through its pfets, and the tank's fall when the tails start drags
* the eight gates down through their MIMs at up to 0.5 mA. At ten times the
* line fell to 0.93 V and left the tails in triode, so the ring could not grow
* under a short pulse (ss transistors, -40 C, low-R passives). The pass switch
* sits in an n-well on vgn like the bypass switches in the cores.
xmpg1 g1 pref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 m=80 mult=80 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 1.6 mA
xmng1 g1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 m=40 mult=40 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; repeated, since the model's threshold shift follows total width
xrg1 s1 foot1 vss sky130_fd_pr__res_high_po w=40 l=22.7 ; a fortieth of the standing resistor, less the foot switch
xmfoot1 foot1 pulse vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=32 ad=23.2 as=24.65 pd=169.28 ps=179.86 ; scaled with the replica, about 5 ohm
xmsg g1 early_b vgn vgn sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2 ; low threshold, since a plain pfet passes 1.0 V at 0.5 uA/um at ss_cold

* CHANNEL LINE PRECHARGE
* The divider repeated two hundred times, because the line and the eight
* channel nodes hold about 190 pF and the channels follow the tank's
* common-mode step at enable. At fifty times the replica still sagged 28 mV
* under the charging current at the end of the pulse (ss_cold). Every element
* is the standing one repeated or scaled, so the ratio holds at every corner.
* The foot switch keeps the replica from pulling the line down through the
* pass switch while disabled.
xmhead1 head1 pulse_rb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 m=200 mult=200 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrc1a head1 c1 vss sky130_fd_pr__res_high_po w=25 l=20.35 ; four fiftieths of the standing resistors
xrc1b head1 c1 vss sky130_fd_pr__res_high_po w=25 l=20.35
xrc1c head1 c1 vss sky130_fd_pr__res_high_po w=25 l=20.35
xrc1d head1 c1 vss sky130_fd_pr__res_high_po w=25 l=20.35
xmvt1 c1 dv1 dv1 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.35 nf=4 m=200 mult=200 ad=2.9 as=4.35 pd=21.16 ps=31.74
xrd1a dv1 foot2 vss sky130_fd_pr__res_high_po w=25 l=30.65
xrd1b dv1 foot2 vss sky130_fd_pr__res_high_po w=25 l=30.65
xrd1c dv1 foot2 vss sky130_fd_pr__res_high_po w=25 l=30.65
xrd1d dv1 foot2 vss sky130_fd_pr__res_high_po w=25 l=30.65
xmfoot2 foot2 pulse vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=200 mult=200 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpc c1 early_b vch vdd sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2

* WIRE LOADS
cw_en_b en_b vss 3f
cw_en_on en_on vss 3f
cw_timer timer vss 3f
cw_nor_mid nor_mid vss 1f
cw_pulse_raw pulse_raw vss 3f
cw_pulse pulse vss 8f
cw_boost boost vss 2f
cw_boost_d boost_d vss 1f
cw_ref ref vss 5f
cw_g0 g0 vss 3f
cw_s0 s0 vss 2f
cw_c0 c0 vss 3f
cw_pulse_src pulse_src vss 2f
cw_pref pref vss 20f
cw_rt rt vss 10f
cw_g1 g1 vss 5f
cw_s1 s1 vss 3f
cw_foot1 foot1 vss 3f
cw_head0 head0 vss 2f
cw_head1 head1 vss 30f
cw_c1 c1 vss 30f
cw_dv dv vss 2f
cw_dv1 dv1 vss 30f
cw_foot0 foot0 vss 1f
cw_foot2 foot2 vss 15f
cw_nor2_mid nor2_mid vss 1f
cw_nor3_mid nor3_mid vss 1f
cw_pulse_bn pulse_bn vss 5f
cw_early_b early_b vss 15f
cw_pulse_bd pulse_bd vss 2f
cw_pulse_n pulse_n vss 2f
cw_pulse_d1 pulse_d1 vss 2f
cw_pulse_d2 pulse_d2 vss 2f
cw_pulse_bb pulse_bb vss 3f
cw_pulse_rb pulse_rb vss 3f

.ends ring_bias
