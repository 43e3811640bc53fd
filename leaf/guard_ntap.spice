* n-well tap segment, 0.5 um square of n+ in 0.86 um of n-well, contacted to metal 1; the well is W
.subckt guard_ntap W
.ends
