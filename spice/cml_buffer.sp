.subckt cml_buffer vdd vss vbn inp inn ct outp outn

* INPUT PAIR
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 ; wide for gain from a 0.3 Vpp loop
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9

* LOADS
xr1 vdd outn vss sky130_fd_pr__res_high_po_2p85 l=4.0 ; 600 ohm, so the clock edges stay steep enough at low-R passives that the first divider neither races through at 2 GHz nor drops out at 3 GHz
xr2 vdd outp vss sky130_fd_pr__res_high_po_2p85 l=4.0

* TAIL
xm3 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 m=140 mult=140 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; the mirror diode's unit, 140 x 10 uA
xc2 tail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; without it the loop inductance, the pair and the tail node form a common-mode Colpitts near 6 GHz

* CENTRE TAP BIAS
* The tap sits one replica Vgs above a resistor drop, so the tail keeps
* about 0.3 V at ss_cold, where a plain divider left it 0.14 V.
xr3 vdd ct vss sky130_fd_pr__res_high_po_0p69 l=47 ; about 30 uA
xm4 ct ct replica vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; pair current density
xr4 replica enable vss sky130_fd_pr__res_high_po_0p69 l=24 ; ratio to xr3 sets the tail voltage, so the resistor corner cancels
xm5 enable vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=10 ad=1.45 as=1.74 pd=12.9 ps=15.48 ; switch in triode, off with vbn so the tap draws nothing
xc1 ct vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 1.8 pF takes the pair's common-mode gate current at twice the carrier

.ends cml_buffer
