* one nfet_01v8_lvt finger, W = 1 um, L = 4 um; S is the left diffusion column
.subckt nfet_finger D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8_lvt W=1 L=4
.ends
