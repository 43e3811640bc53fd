* pfet finger with gate, source and drain joined in metal 1; the tiler ties R to the n-well rail
.subckt pfet_dummy R B
XM1 R R R B sky130_fd_pr__pfet_01v8_lvt W=1 L=4
.ends
