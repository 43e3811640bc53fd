* res_xhigh_po unit at DC with 10 mV across it, r1 and the substrate at ground

.param unit_width=0.69 unit_length=0.69
vtop top 0 dc 10m
xr top 0 0 sky130_fd_pr__res_xhigh_po w={unit_width} l={unit_length}

.control
op
let r_unit_kohm = -10m / i(vtop) / 1k
print r_unit_kohm
quit
.endc
.end
