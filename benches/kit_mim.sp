* cap_mim_m3_1 unit of 10 um x 10 um from the AC admittance at 100 kHz

vac top 0 dc 0 ac 1
xc top 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
vsup vdd 0 {vdd}

.control
ac lin 1 100k 100k
let c_unit_pf = -imag(i(vac)) / (2 * pi * 100k) * 1e12
print c_unit_pf
quit
.endc
.end
