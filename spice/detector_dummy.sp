.subckt detector_dummy vdd vss inp inn

* INPUT COUPLING
Xcc_p inp gate_p sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xcc_n inn gate_n sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xrb_p gate_p vss vss sky130_fd_pr__res_high_po w=0.35 l=40  $ returned to vss, as the detector's bias node is when disabled
Xrb_n gate_n vss vss sky130_fd_pr__res_high_po w=0.35 l=40
Ccw_inp inp vss 3f
Ccw_inn inn vss 3f
Ccw_gate_p gate_p vss 1f
Ccw_gate_n gate_n vss 1f

* FOLLOWER GATES
Xgate_p vdd gate_p vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xgate_n vdd gate_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends detector_dummy
