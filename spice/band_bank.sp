.subckt band_bank p n band1 band0 vdd vss

* BASE CAPACITANCE
xcbase p n sky130_fd_pr__cap_mim_m3_1 w=18 l=18 ; 0.66 pF across the port, sized with the drawn leaves' extracted capacitance and the switches' off-state junctions

* BIT 0
xc0_p p x0_p sky130_fd_pr__cap_mim_m3_1 w=14 l=14 ; 0.40 pF unit
xc0_n n x0_n sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xsw0 x0_p band0 x0_n vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 m=32 mult=32 ad=0.85 as=0.85 pd=5.5 ps=5.5 ; 160 um, half the on-resistance loss of 80 um at code 11, where the desired gain is lowest
xrb0_p x0_p bit0_b vss sky130_fd_pr__res_high_po_0p35 l=20 ; about 20 kohm
xrb0_n x0_n bit0_b vss sky130_fd_pr__res_high_po_0p35 l=20

* BIT 1
* Two units a side for a binary step.
xc1a_p p x1_p sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xc1b_p p x1_p sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xc1a_n n x1_n sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xc1b_n n x1_n sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xsw1 x1_p band1 x1_n vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 m=64 mult=64 ad=0.84 as=0.84 pd=5.41 ps=5.41 ; 320 um, twice bit 0 for twice its capacitance
xrb1_p x1_p bit1_b vss sky130_fd_pr__res_high_po_0p35 l=20
xrb1_n x1_n bit1_b vss sky130_fd_pr__res_high_po_0p35 l=20

* SWITCH BIAS
* A clear bit lifts both switch plates to vdd through the resistors, which
* holds the switch off and its junctions reverse biased over the whole swing.
xinv0_n bit0_b band0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv0_p bit0_b band0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv1_n bit1_b band1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv1_p bit1_b band1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends band_bank
