* Czarnul quad with Xp and Xn held at Vcm: conductance, common-mode ratio and open-loop distortion

.param vcm=0.25 ibias=0.2u vovb=0.08 dv=0.145 vstep=10m vpeak=0.1 ftone=1k
.csparam vstep={vstep} ftone={ftone}

* REPLICA BIAS
vcm cm 0 {vcm}
ibias 0 dg {ibias}
xrep dg dg cm 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=4
eb gb cm dg cm 1
vovb vb gb {vovb}
vdv va vb {dv}
vsup vdd 0 {vdd}

* QUAD, OUTPUTS HELD AT VCM
vin inp cm dc 0 sin(0 {vpeak} {ftone})
vxp xp cm 0
vxn xn cm 0
xdut inp cm xp xn va vb vdd 0 quad

.control
dc vin -$&vstep $&vstep $&vstep
let ixp = i(vxp)
let ixn = i(vxn)
let g_us = (ixp[2] - ixn[2] - ixp[0] + ixn[0]) / (2 * vstep) * 1e6
let r = (ixp[2] + ixn[2] - ixp[0] - ixn[0]) / (ixp[2] - ixn[2] - ixp[0] + ixn[0])
let va_v = v(va)[1]
let vb_v = v(vb)[1]
print g_us r va_v vb_v

* one period, coherent DFT of the differential current
tran 1u 1m 0 1u
linearize
let idiff = i(vxp) - i(vxn)
let n = length(idiff) - 1
let w = 2 * pi * ftone
let t = time[0,n - 1]
let x = idiff[0,n - 1]
let a1 = mean(x * sin(w * t))
let b1 = mean(x * cos(w * t))
let a2 = mean(x * sin(2 * w * t))
let b2 = mean(x * cos(2 * w * t))
let a3 = mean(x * sin(3 * w * t))
let b3 = mean(x * cos(3 * w * t))
let h1 = sqrt(a1 * a1 + b1 * b1)
let hd2_dbc = 20 * log10(sqrt(a2 * a2 + b2 * b2) / h1)
let hd3_dbc = 20 * log10(sqrt(a3 * a3 + b3 * b3) / h1)
print hd2_dbc hd3_dbc
quit
.endc
.end
