* Largest differential current of the quad against input swing, outputs at Vcm

.param vcm=0.25 ibias=0.2u vovb=0.08 dv=0.145

* REPLICA BIAS
vcm cm 0 {vcm}
ibias 0 dg {ibias}
xrep dg dg cm 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=4
eb gb cm dg cm 1
vovb vb gb {vovb}
vdv va vb {dv}
vsup vdd 0 {vdd}

* QUAD, OUTPUTS HELD AT VCM
vin inp cm 0
vxp xp cm 0
vxn xn cm 0
xdut inp cm xp xn va vb vdd 0 quad

.control
dc vin -0.25 0.25 1m
let idiff_ua = (i(vxp) - i(vxn)) * 1e6
let g_us = deriv(idiff_ua)[250]
meas dc i_p155_ua find idiff_ua at=0.155
meas dc i_m155_ua find idiff_ua at=-0.155
meas dc i_p219_ua find idiff_ua at=0.219
meas dc i_m219_ua find idiff_ua at=-0.219
meas dc i_max_ua max idiff_ua
meas dc i_min_ua min idiff_ua
print g_us
quit
.endc
.end
