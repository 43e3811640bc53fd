* nfet_01v8_lvt transconductance parameter and threshold in deep triode, source at Vcm

.param vcm=0.25 ibias=0.2u vovb=0.08 dv=0.145 vds=5m wf=1 lf=4
.csparam dv={dv} vds={vds} wf={wf} lf={lf}

* REPLICA BIAS AS IN THE QUAD BENCH
vcm cm 0 {vcm}
ibias 0 dg {ibias}
xrep dg dg cm 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=4
eb gb cm dg cm 1
vovb vbn gb {vovb}
vdv van vbn {dv}
vsup vdd 0 {vdd}

* ONE FINGER AT EACH GATE VOLTAGE, DRAIN AT +VDS AND -VDS
vpb dpb cm {vds}
vnb dnb cm {-vds}
vpa dpa cm {vds}
vna dna cm {-vds}
xpb dpb vbn cm 0 sky130_fd_pr__nfet_01v8_lvt W={wf} L={lf}
xnb dnb vbn cm 0 sky130_fd_pr__nfet_01v8_lvt W={wf} L={lf}
xpa dpa van cm 0 sky130_fd_pr__nfet_01v8_lvt W={wf} L={lf}
xna dna van cm 0 sky130_fd_pr__nfet_01v8_lvt W={wf} L={lf}

.control
op
let gb = (i(vnb) - i(vpb)) / (2 * vds)
let ga = (i(vna) - i(vpa)) / (2 * vds)
let k = (ga - gb) / dv
let ucox_ua_v2 = k * lf / wf * 1e6
let vt_v = v(vbn) - v(cm) - gb / k
let vb_v = v(vbn)
let va_v = v(van)
print ucox_ua_v2 vt_v vb_v va_v
quit
.endc
.end
