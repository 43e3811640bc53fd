* Quad conductance and common-mode current against Va - Vb, outputs held at Vcm

.param vcm=0.25 ibias=0.2u vovb=0.10 vstep=5m
.csparam vdd={vdd} vstep={vstep}

* REPLICA BIAS
vcm cm 0 {vcm}
ibias 0 dg {ibias}
xrep dg dg cm 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=4
eb gb cm dg cm 1
vovb vb gb {vovb}
vdv va vb 0.1
vsup vdd 0 {vdd}

* TWO QUADS AT VCM + VSTEP AND VCM - VSTEP
vplus inp cm {vstep}
vminus inm cm {-vstep}
vxp1 xp1 cm 0
vxn1 xn1 cm 0
vxp2 xp2 cm 0
vxn2 xn2 cm 0
xplus inp cm xp1 xn1 va vb vdd 0 quad
xminus inm cm xp2 xn2 va vb vdd 0 quad

.control
op
let vb_v = v(vb)
let top = vdd - v(vb)
print vb_v top
dc vdv 0.004 $&top 0.002
let difference = i(vxp1) - i(vxn1) - i(vxp2) + i(vxn2)
let total = i(vxp1) + i(vxn1) - i(vxp2) - i(vxn2)
let g_us = difference / (2 * vstep) * 1e6
let s_us = total / (2 * vstep) * 1e6
wrdata curve.txt g_us s_us
quit
.endc
.end
