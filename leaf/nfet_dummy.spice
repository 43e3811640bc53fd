* nfet finger with gate, source and drain joined in metal 1; the tiler ties R to the p+ ring
.subckt nfet_dummy R B
XM1 R R R B sky130_fd_pr__nfet_01v8_lvt W=1 L=4
.ends
