* via1 strap joining a metal 1 column to a metal 2 bus
.subckt strap A
.ends
