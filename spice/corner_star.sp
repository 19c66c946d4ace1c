.subckt corner_star end line vss

xr end line vss sky130_fd_pr__res_high_po w=15 l=1 ; about 50 ohm

.ends corner_star
