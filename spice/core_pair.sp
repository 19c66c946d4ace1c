.subckt core_pair p n tail vtail vgn pulse_b vdd vss

* PFET PAIR
* Both pairs are wide for gm at 1.05 mA a side, so the desired mode's gain
* reaches 2.5 at code 11 and vtune 0.2 V. The pfets' low Vsg also keeps the
* tank's mean high enough for the nfet pair and tail at ss_cold.
xmp_p p n vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 m=64 mult=64 ad=0.825 as=0.825 pd=5.33 ps=5.33 ; 320 um in 5 um fingers, 3.3 uA/um
xmp_n n p vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 m=64 mult=64 ad=0.825 as=0.825 pd=5.33 ps=5.33

* NFET PAIR
xmn_p p gate_p tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 m=32 mult=32 ad=0.66 as=0.66 pd=4.33 ps=4.33 ; 128 um in 4 um fingers, 8 uA/um
xmn_n n gate_n tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 m=32 mult=32 ad=0.66 as=0.66 pd=4.33 ps=4.33

* GATE COUPLING
* The nfet gates take the opposite node through a MIM and sit at vgn, so the
* tail keeps its Vds,sat whatever the pfets' Vsg does to the tank's mean.
xcc_p n gate_p sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2 ; 1.5 pF, about 0.9 of the swing reaches the gate
xcc_n p gate_n sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
xrg_p1 gate_p rg_p1 vss sky130_fd_pr__res_high_po_0p35 l=5.4 ; 8 series strips, 50.7 kohm with their contacts, under 2% of the tank conductance
xrg_p2 rg_p1 rg_p2 vss sky130_fd_pr__res_high_po_0p35 l=5.4
xrg_p3 rg_p2 rg_p3 vss sky130_fd_pr__res_high_po_0p35 l=5.4
xrg_p4 rg_p3 rg_p4 vss sky130_fd_pr__res_high_po_0p35 l=5.4
xrg_p5 rg_p4 rg_p5 vss sky130_fd_pr__res_high_po_0p35 l=5.4
xrg_p6 rg_p5 rg_p6 vss sky130_fd_pr__res_high_po_0p35 l=5.4
xrg_p7 rg_p6 rg_p7 vss sky130_fd_pr__res_high_po_0p35 l=5.4
xrg_p8 rg_p7 vgn vss sky130_fd_pr__res_high_po_0p35 l=5.4
xrg_n1 gate_n rg_n1 vss sky130_fd_pr__res_high_po_0p35 l=5.4
xrg_n2 rg_n1 rg_n2 vss sky130_fd_pr__res_high_po_0p35 l=5.4
xrg_n3 rg_n2 rg_n3 vss sky130_fd_pr__res_high_po_0p35 l=5.4
xrg_n4 rg_n3 rg_n4 vss sky130_fd_pr__res_high_po_0p35 l=5.4
xrg_n5 rg_n4 rg_n5 vss sky130_fd_pr__res_high_po_0p35 l=5.4
xrg_n6 rg_n5 rg_n6 vss sky130_fd_pr__res_high_po_0p35 l=5.4
xrg_n7 rg_n6 rg_n7 vss sky130_fd_pr__res_high_po_0p35 l=5.4
xrg_n8 rg_n7 vgn vss sky130_fd_pr__res_high_po_0p35 l=5.4

* BIAS RESISTOR BYPASS
* Held on by pulse_b after enable so the gates follow the tank's common-mode
* step in nanoseconds instead of the resistors' microseconds. The bypass is
* a 3 kohm resistor and a wide switch. The resistor takes the swing, so the
* switch stays linear and never forward biases its drain, and the gates settle
* at the same mean that the bias resistors hold once the switch opens. The
* switches sit in their own n-well on vgn, because with the well on vdd the
* body effect leaves a pfet at 1.1 V with no overdrive. They are low-threshold
* pfets: at ss and -40 C a plain pfet passes 1.0 V at about 0.5 uA/um, and the
* gates then could not follow vgn within the shortest pulse.
xrs_p gate_p bypass_p vss sky130_fd_pr__res_high_po_0p69 l=5.2 ; about 3 kohm
xrs_n gate_n bypass_n vss sky130_fd_pr__res_high_po_0p69 l=5.2
xsg_p bypass_p pulse_b vgn vgn sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=1 m=4 mult=4 ad=0.91 as=0.91 pd=6.61 ps=6.61 ; the lvt minimum length
xsg_n bypass_n pulse_b vgn vgn sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=1 m=4 mult=4 ad=0.91 as=0.91 pd=6.61 ps=6.61

* TAIL
* The mirror diode's w=2 l=1 unit, 210 copies for 2.1 mA. The unit's area
* keeps the tails' flicker, which reaches the carrier through the swing, low.
xmt tail vtail vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 m=210 mult=210 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends core_pair
