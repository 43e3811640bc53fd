* MiM array: C1 and C2 from the AC current into each top plate with the other top at AC ground, and their ratio

.param fmeas=100k
.csparam fmeas={fmeas}

vsup vdd 0 {vdd}

* C1 DRIVEN
vc1 c1a 0 dc 0 ac 1
vc2 c2a 0 dc 0 ac 0
xc1 c1a c2a vdd 0 mimarray

* C2 DRIVEN
vd1 c1b 0 dc 0 ac 0
vd2 c2b 0 dc 0 ac 1
xc2 c1b c2b vdd 0 mimarray

.control
ac lin 1 $&fmeas $&fmeas
let c1_pf = -imag(i(vc1)) / (2 * pi * fmeas) * 1e12
let c2_pf = -imag(i(vd2)) / (2 * pi * fmeas) * 1e12
let ratio = c1_pf / c2_pf
print c1_pf c2_pf ratio
quit
.endc
.end
