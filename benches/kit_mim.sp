* cap_mim_m3_1 units of 10 um and 20 um squares from the AC admittance at 100 kHz: the unit, and the capacitance per area and per edge

vac top 0 dc 0 ac 1
xc top 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
vlarge large 0 dc 0 ac 1
xlarge large 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20
vsup vdd 0 {vdd}

.control
ac lin 1 100k 100k
let c_unit_pf = -imag(i(vac)) / (2 * pi * 100k) * 1e12
let c_large_ff = -imag(i(vlarge)) / (2 * pi * 100k) * 1e15

* C = a s^2 + 4 e s for the two squares
let c_area_ff_um2 = (c_large_ff - 2 * c_unit_pf * 1e3) / 200
let c_edge_ff_um = (c_unit_pf * 1e3 - 100 * c_area_ff_um2) / 40
print c_unit_pf c_area_ff_um2 c_edge_ff_um
quit
.endc
.end
