.subckt peak_detector vdd vss vbn test_en inp inn det_out

* ENABLE
Xinv_p test_en_b test_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinv_n test_en_b test_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xpass vbn test_en vbn_local vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ carries no dc current, only the gate level
Xclamp_bias vbn_local test_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xclamp_pgate pgate test_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xclamp_vb vb test_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Ccw_test_en_b test_en_b vss 1f
Ccw_vbn_local vbn_local vss 3f

* PFET MIRROR
* The sinks repeat the mirror diode's unit (w=2 l=1) so they track its current.
Xref_1 pgate vbn_local vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xref_2 pgate vbn_local vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpdiode pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ wide for a low Vsg, keeps the source saturated at ss_cold
Xpsource vb pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Ccw_pgate pgate vss 2f

* REPLICA
* The replica matches one follower in size and current density, and its
* source sits at the followers' zero-signal level, so threshold and body
* effect cancel and det_out moves with amplitude alone.
Xreplica vb vb rs vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xrs rs vss vss sky130_fd_pr__res_high_po w=0.35 l=19  $ about 20 kohm, sets the zero-signal output near 0.35 V so the tail sinks stay saturated at ss_cold
Xcvb vb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=12.5  $ 250 fF, small enough for the 20 uA source to charge in about 10 ns
Ccw_vb vb vss 3f
Ccw_rs rs vss 1f

* INPUT COUPLING
Xcc_p inp gate_p sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ 100 fF against about 12 fF of gate, 0.85 transfer
Xcc_n inn gate_n sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xrb_p gate_p vb vss sky130_fd_pr__res_high_po w=0.35 l=40  $ about 40 kohm, 0.3% of the tank's conductance
Xrb_n gate_n vb vss sky130_fd_pr__res_high_po w=0.35 l=40
Ccw_inp inp vss 3f
Ccw_inn inn vss 3f
Ccw_gate_p gate_p vss 1f
Ccw_gate_n gate_n vss 1f

* FOLLOWERS
Xfollow_p vdd gate_p det_out vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ short channel to follow 2.5 GHz, near weak inversion at 20 uA
Xfollow_n vdd gate_n det_out vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xtail_1 det_out vbn_local vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtail_2 det_out vbn_local vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtail_3 det_out vbn_local vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtail_4 det_out vbn_local vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xhold det_out vss sky130_fd_pr__cap_mim_m3_1 w=20 l=25  $ 1 pF holds the peak when no tester is attached
Ccw_det_out det_out vss 10f

.ends peak_detector
