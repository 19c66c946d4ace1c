.subckt mode_damper mid vss

xr mid damp vss sky130_fd_pr__res_high_po w=24 l=0.5 ; about 25 ohm, mostly contact head
xc damp vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 ; 5 pF

cw_damp damp vss 10f

.ends mode_damper
