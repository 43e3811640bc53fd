* Czarnul quad, W = 2 um, L = 4 um per device (two fingers of 1 um)
.subckt quad INP INN XP XN VA VB VDD VSS
XM1 XP VA INP VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4
XM2 XN VB INP VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4
XM3 XP VB INN VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4
XM4 XN VA INN VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4
.ends
