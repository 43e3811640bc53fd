* one cap_mim_m3_1 unit, 10 um x 10 um; TOP is metal 4, BOT is metal 3 with its via3 column on the right
.subckt mim_unit TOP BOT
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
.ends
