.subckt varactor_pair p n vtune vch pulse_b vdd vss

* VARACTORS
* Inversion-mode pfets with source and drain as the channel plate and the well
* on vdd. A low vtune inverts the channel, so the frequency rises with vtune.
* Drawn as 34 fingers by 4 rows. Write them finger by finger, as extracted,
* because the nf=136 form simulates a Q about ten times lower at 2.5 GHz.
* Each finger takes an equal share of the channel net's 203 um2 of p+.
xmv_p chan_p vtune chan_p vdd sky130_fd_pr__pfet_01v8 w=5 l=0.35 nf=1 m=136 mult=136 ad=0.7463 as=0.7463 pd=5.446 ps=5.446 ; 2.7 pF inverted, 0.54 pF depleted
xmv_n chan_n vtune chan_n vdd sky130_fd_pr__pfet_01v8 w=5 l=0.35 nf=1 m=136 mult=136 ad=0.7463 as=0.7463 pd=5.446 ps=5.446

* COUPLING
* Six 27.3 um units a side (9.04 pF) keep 0.77 of the inverted capacitance.
xcc_p1 p chan_p sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xcc_p2 p chan_p sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xcc_p3 p chan_p sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xcc_p4 p chan_p sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xcc_p5 p chan_p sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xcc_p6 p chan_p sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xcc_n1 n chan_n sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xcc_n2 n chan_n sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xcc_n3 n chan_n sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xcc_n4 n chan_n sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xcc_n5 n chan_n sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xcc_n6 n chan_n sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3

* CHANNEL BIAS
* vch sits about 0.4 V below vdd so the channel's positive peaks stay off the
* p+/n-well junction at 85 C.
xrv_p1 vch bias_p1 vss sky130_fd_pr__res_high_po_0p35 l=34.35 ; 246 kohm in seven strips, 3 us with the channel's 11 to 12 pF
xrv_p2 bias_p1 bias_p2 vss sky130_fd_pr__res_high_po_0p35 l=34.35
xrv_p3 bias_p2 bias_p3 vss sky130_fd_pr__res_high_po_0p35 l=34.35
xrv_p4 bias_p3 bias_p4 vss sky130_fd_pr__res_high_po_0p35 l=34.35
xrv_p5 bias_p4 bias_p5 vss sky130_fd_pr__res_high_po_0p35 l=34.35
xrv_p6 bias_p5 bias_p6 vss sky130_fd_pr__res_high_po_0p35 l=34.35
xrv_p7 bias_p6 chan_p vss sky130_fd_pr__res_high_po_0p35 l=34.35
xrv_n1 vch bias_n1 vss sky130_fd_pr__res_high_po_0p35 l=34.35
xrv_n2 bias_n1 bias_n2 vss sky130_fd_pr__res_high_po_0p35 l=34.35
xrv_n3 bias_n2 bias_n3 vss sky130_fd_pr__res_high_po_0p35 l=34.35
xrv_n4 bias_n3 bias_n4 vss sky130_fd_pr__res_high_po_0p35 l=34.35
xrv_n5 bias_n4 bias_n5 vss sky130_fd_pr__res_high_po_0p35 l=34.35
xrv_n6 bias_n5 bias_n6 vss sky130_fd_pr__res_high_po_0p35 l=34.35
xrv_n7 bias_n6 chan_n vss sky130_fd_pr__res_high_po_0p35 l=34.35

* BIAS RESISTOR BYPASS
* As in the core, a resistor takes the swing and the switch stays linear. It
* is 1.6 kohm here so the channel's 11 pF settles in under 20 ns.
xrs_p chan_p bypass_p vss sky130_fd_pr__res_high_po_1p41 l=5.65 ; 1.58 kohm
xrs_n chan_n bypass_n vss sky130_fd_pr__res_high_po_1p41 l=5.65
xsv_p bypass_p pulse_b vch vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 m=4 mult=4 ad=0.825 as=1.1875 pd=5.33 ps=7.975
xsv_n bypass_n pulse_b vch vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 m=4 mult=4 ad=0.825 as=1.1875 pd=5.33 ps=7.975

.ends varactor_pair
