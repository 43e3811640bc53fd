* Channel and signal conductance of the summer's quads at the calibrated gate voltages

.param vcm=0.25 ibias=0.2u vovb=0.08 dv_f0=0.1446 dv_q=0.1365 dv_g4=0.1446

vcm cm 0 {vcm}
vsup vdd 0 {vdd}
ibias 0 dg {ibias}
xrep dg dg cm 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4
eb gb cm dg cm 1
vovb vb gb {vovb}
vdvf vaf vb {dv_f0}
vdvq vaq vb {dv_q}
vdv4 va4 vb {dv_g4}

* THE FOUR QUADS OF CDBA1
* Xp and Xn sit at Vcm and carry a differential AC voltage e. Ip - In per e is r SUM(G), the current that
* an Xp - Xn error puts into Z1.
vep xp cm dc 0 ac 0.5
ven xn cm dc 0 ac -0.5
xg1 cm cm xp xn vaq vb vdd 0 quad_q
xg4 cm cm xn xp va4 vb vdd 0 quad
xg5 cm cm xn xp vaq vb vdd 0 quad_q
xg6 cm cm xn xp vaf vb vdd 0 quad

* G5 ALONE, ITS INPUT DRIVEN AND ITS OUTPUTS HELD
vin5 in5 cm dc 0 ac 0
xs5 in5 cm sp sn vaq vb vdd 0 quad_q
vsp sp cm 0
vsn sn cm 0

.control
option numdgt=10
ac lin 1 500k 500k
let rsg_us = real(-i(vep) + i(ven)) * 1e6
print rsg_us
alter @vep[acmag] = 0
alter @ven[acmag] = 0
alter @vin5[acmag] = 1
ac lin 1 500k 500k
let g5_us = real(i(vsn) - i(vsp)) * 1e6
print g5_us
quit
.endc
.end
