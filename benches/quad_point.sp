* Quad at its calibrated Va - Vb: open-loop distortion at 100 and 120 mV and noise against a resistor

.param vcm=0.25 ibias=0.2u vovb=0.10 dvcal=0.16 vstep=5m ftone=1k gref=20u
.csparam vstep={vstep} ftone={ftone} gref={gref}

* REPLICA BIAS
vcm cm 0 {vcm}
ibias 0 dg {ibias}
xrep dg dg cm 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=4
eb gb cm dg cm 1
vovb vb gb {vovb}
vdv va vb {dvcal}
vsup vdd 0 {vdd}

* QUADS AT 100 MV AND 120 MV PEAK
vin1 in1 cm dc 0 ac 1 sin(0 0.1 {ftone})
vin2 in2 cm dc 0 sin(0 0.12 {ftone})
vxp1 xp1 cm 0
vxn1 xn1 cm 0
vxp2 xp2 cm 0
vxn2 xn2 cm 0
x100 in1 cm xp1 xn1 va vb vdd 0 quad
x120 in2 cm xp2 xn2 va vb vdd 0 quad

* DIFFERENTIAL OUTPUT CURRENT AS A VOLTAGE FOR .NOISE, AND A REFERENCE RESISTOR
hxp sense 0 vxp1 1
hxn idiff sense vxn1 -1
rref rn cm {1 / gref}
vrn rn cm 0
hres iref 0 vrn 1

.control
dc vin1 -$&vstep $&vstep $&vstep
let dp = i(vxp1) - i(vxn1)
let sp = i(vxp1) + i(vxn1)
let g_us = (dp[2] - dp[0]) / (2 * vstep) * 1e6
let r = (sp[2] - sp[0]) / (dp[2] - dp[0])
print g_us r
set gmeasured = "$&g_us"

* noise power against the resistor's, scaled to the measured conductance
noise v(idiff) vin1 dec 1 10k 1meg
setplot noise1
let low = onoise_spectrum[0]
let high = onoise_spectrum[2]
set quad10k = "$&low"
set quad1meg = "$&high"
noise v(iref) vin1 dec 1 10k 1meg
setplot noise3
let f_noise_10k = ($quad10k / onoise_spectrum[0])^2 * gref / ($gmeasured * 1e-6)
let f_noise_1meg = ($quad1meg / onoise_spectrum[2])^2 * gref / ($gmeasured * 1e-6)
print f_noise_10k f_noise_1meg

* one period of each tone, coherent DFT
tran 1u 1m 0 1u
linearize
let n = length(time) - 1
let w = 2 * pi * ftone
let t = time[0,n - 1]
let x = i(vxp1)[0,n - 1] - i(vxn1)[0,n - 1]
let y = i(vxp2)[0,n - 1] - i(vxn2)[0,n - 1]
let h1 = sqrt(mean(x * sin(w * t))^2 + mean(x * cos(w * t))^2)
let hd2_100_dbc = 20 * log10(sqrt(mean(x * sin(2 * w * t))^2 + mean(x * cos(2 * w * t))^2) / h1)
let hd3_100_dbc = 20 * log10(sqrt(mean(x * sin(3 * w * t))^2 + mean(x * cos(3 * w * t))^2) / h1)
let h1 = sqrt(mean(y * sin(w * t))^2 + mean(y * cos(w * t))^2)
let hd2_120_dbc = 20 * log10(sqrt(mean(y * sin(2 * w * t))^2 + mean(y * cos(2 * w * t))^2) / h1)
let hd3_120_dbc = 20 * log10(sqrt(mean(y * sin(3 * w * t))^2 + mean(y * cos(3 * w * t))^2) / h1)
print hd2_100_dbc hd3_100_dbc hd2_120_dbc hd3_120_dbc
quit
.endc
.end
