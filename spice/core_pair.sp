.subckt core_pair p n tail vtail vgn pulse_b vdd vss

* PFET PAIR
* Both pairs are wide for gm at 1.05 mA a side, so the desired mode's gain
* reaches 2.5 at code 11 and vtune 0.2 V. The pfets' low Vsg also keeps the
* tank's mean high enough for the nfet pair and tail at ss_cold.
xmp_p p n vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=0.15 nf=64 ad=46.4 as=47.85 pd=338.6 ps=349.1 ; 5 um fingers, 3.3 uA/um
xmp_n n p vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=0.15 nf=64 ad=46.4 as=47.85 pd=338.6 ps=349.1

* NFET PAIR
xmn_p p gate_p tail vss sky130_fd_pr__nfet_01v8 w=128 l=0.15 nf=32 ad=18.56 as=19.72 pd=137.3 ps=145.9 ; 4 um fingers, 8 uA/um
xmn_n n gate_n tail vss sky130_fd_pr__nfet_01v8 w=128 l=0.15 nf=32 ad=18.56 as=19.72 pd=137.3 ps=145.9

* GATE COUPLING
* The nfet gates take the opposite node through a MIM and sit at vgn, so the
* tail keeps its Vds,sat whatever the pfets' Vsg does to the tank's mean.
xcc_p n gate_p sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2 ; 1.5 pF, about 0.9 of the swing reaches the gate
xcc_n p gate_n sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
xrg_p vgn gate_p vss sky130_fd_pr__res_high_po w=0.35 l=50 ; about 48 kohm, under 2% of the tank conductance
xrg_n vgn gate_n vss sky130_fd_pr__res_high_po w=0.35 l=50

* BIAS RESISTOR BYPASS
* Held on by pulse_b after enable so the gates follow the tank's common-mode
* step in nanoseconds instead of the resistors' microseconds. The bypass is
* a 3 kohm resistor and a wide switch. The resistor takes the swing, so the
* switch stays linear and never forward biases its drain, and the gates settle
* at the same mean that the bias resistors hold once the switch opens. The
* switches sit in their own n-well on vgn, because with the well on vdd the
* body effect leaves a pfet at 1.1 V with no overdrive.
xrs_p gate_p bypass_p vss sky130_fd_pr__res_high_po w=1 l=8 ; about 3 kohm
xrs_n gate_n bypass_n vss sky130_fd_pr__res_high_po w=1 l=8
xsg_p bypass_p pulse_b vgn vgn sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xsg_n bypass_n pulse_b vgn vgn sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* TAIL
* Unit fingers of the bias diode (w=1 l=0.5), 210 copies for 2.1 mA.
xmt tail vtail vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 m=210 mult=210 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE LOADS
cw_p p vss 20f
cw_n n vss 20f
cw_gate_p gate_p vss 5f
cw_gate_n gate_n vss 5f
cw_bypass_p bypass_p vss 3f
cw_bypass_n bypass_n vss 3f
cw_tail tail vss 15f

.ends core_pair
