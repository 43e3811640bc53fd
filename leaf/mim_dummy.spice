* cap_mim_m3_1 unit with its top plate joined to the bottom plate's via3 column in metal 4; the tiler ties B to the ground net
.subckt mim_dummy B
XC1 B B sky130_fd_pr__cap_mim_m3_1 W=10 L=10
.ends
