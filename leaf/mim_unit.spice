* one cap_mim_m3_1 unit, 10 um x 10 um; TOP is metal 4 on a 1.2 um contact strip down the middle of the plate,
* BOT is metal 3 with its via3 column on the right. The metal 3 fills the 11.5 um x 11.2 um pitch, so abutting
* units share one bottom plate.
.subckt mim_unit TOP BOT
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
.ends
