.subckt cml_divider_second vdd vss vbn clkp clkn outp outn

* MASTER LATCH
xm1 mtrack clkp mtail vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xm2 mhold clkn mtail vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xm3 mn outn mtrack vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xm4 mp outp mtrack vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xm5 mn mp mhold vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; 10 um, since narrower pairs left the loop at its balanced point
xm6 mp mn mhold vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xm7 mtail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 m=50 mult=50 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 50 units, 0.5 mA a latch, enough at half the carrier
xr1 vdd mp vss sky130_fd_pr__res_high_po_1p41 l=4.0 ; 1.2 kohm, 0.6 V of swing
xr2 vdd mn vss sky130_fd_pr__res_high_po_1p41 l=4.0

* SLAVE LATCH
xm8 strack clkn stail vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xm9 shold clkp stail vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xm10 outn mp strack vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xm11 outp mn strack vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xm12 outn outp shold vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xm13 outp outn shold vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xm14 stail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 m=50 mult=50 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr3 vdd outp vss sky130_fd_pr__res_high_po_1p41 l=4.0
xr4 vdd outn vss sky130_fd_pr__res_high_po_1p41 l=4.0

.ends cml_divider_second
