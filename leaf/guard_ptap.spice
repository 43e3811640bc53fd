* p+ substrate tap segment, 0.5 um square, contacted to metal 1; the substrate is B
.subckt guard_ptap B
.ends
