.subckt tail_mirror iref vtail en_b vss

* MIRROR DIODE
* Twenty copies of the tails' own w=2 l=1 unit at 10 uA each, so the ratio
* to the 210-unit tails is exact and the diode's flicker is that of a large area.
* The drawn row adds a dummy finger at each end with every terminal on vss.
xmdiode iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 m=20 mult=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmoff iref en_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; holds iref near 40 mV while disabled

* TAIL LINE FILTER
* About 500 kohm and 27 pF, so the resistor's noise at 1 MHz sits well under
* the diode's. The resistor is drawn as five strips of the 0.35 um poly.
xrft0 iref f1 vss sky130_fd_pr__res_high_po_0p35 l=95
xrft1 f1 f2 vss sky130_fd_pr__res_high_po_0p35 l=95
xrft2 f2 f3 vss sky130_fd_pr__res_high_po_0p35 l=95
xrft3 f3 f4 vss sky130_fd_pr__res_high_po_0p35 l=95
xrft4 f4 vtail vss sky130_fd_pr__res_high_po_0p35 l=95
xcft0 vtail vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29 ; 1.7 pF units, sixteen of them
xcft1 vtail vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcft2 vtail vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcft3 vtail vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcft4 vtail vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcft5 vtail vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcft6 vtail vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcft7 vtail vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcft8 vtail vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcft9 vtail vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcft10 vtail vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcft11 vtail vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcft12 vtail vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcft13 vtail vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcft14 vtail vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcft15 vtail vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xmtoff vtail en_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends tail_mirror
