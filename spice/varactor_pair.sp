.subckt varactor_pair p n vtune vch pulse_b vdd vss

* VARACTORS
* Inversion-mode pfets with source and drain as the channel plate and the well
* on vdd. A low vtune inverts the channel, so the frequency rises with vtune.
xmv_p chan_p vtune chan_p vdd sky130_fd_pr__pfet_01v8 w=680 l=0.35 nf=136 ad=98.6 as=100 pd=719.4 ps=730 ; 2.7 pF inverted, 0.54 pF depleted
xmv_n chan_n vtune chan_n vdd sky130_fd_pr__pfet_01v8 w=680 l=0.35 nf=136 ad=98.6 as=100 pd=719.4 ps=730

* COUPLING
xcc_p p chan_p sky130_fd_pr__cap_mim_m3_1 w=67 l=67 ; 9 pF, keeps 0.77 of the inverted capacitance
xcc_n n chan_n sky130_fd_pr__cap_mim_m3_1 w=67 l=67

* CHANNEL BIAS
* vch sits about 0.4 V below vdd so the channel's positive peaks stay off the
* p+/n-well junction at 85 C.
xrv_p vch chan_p vss sky130_fd_pr__res_high_po w=0.35 l=105 ; about 100 kohm, corner near 160 kHz with the channel capacitance
xrv_n vch chan_n vss sky130_fd_pr__res_high_po w=0.35 l=105

* BIAS RESISTOR BYPASS
* As in the core, a resistor takes the swing and the switch stays linear. It
* is 1.6 kohm here so the channel's 11 pF settles in under 20 ns.
xrs_p chan_p bypass_p vss sky130_fd_pr__res_high_po w=1 l=3.7 ; about 1.6 kohm
xrs_n chan_n bypass_n vss sky130_fd_pr__res_high_po w=1 l=3.7
xsv_p bypass_p pulse_b vch vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xsv_n bypass_n pulse_b vch vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* WIRE LOADS
cw_chan_p chan_p vss 25f
cw_chan_n chan_n vss 25f
cw_bypass_p bypass_p vss 3f
cw_bypass_n bypass_n vss 3f

.ends varactor_pair
