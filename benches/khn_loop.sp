* KHN biquad of transistor Czarnul quads and ideal CDBAs, row 1 of Table 1

.param vcm=0.25 ibias=0.2u vovb=0.08
.param w_loop=4 l_loop=4 nf_loop=4 w_q=6 l_q=4 nf_q=6 g2_m2_ratio=1 c=11.157p
.param g2_scale=1 g3_scale=1 g4_scale=1 g6_scale=1
.param dv_f0=0.1448 dv_q=0.12 dv_g4=0.1448
.param vos1=0 vos2=0 vos3=0 vos_test=0.9m
.param tone=0.1 ftone=500k periods=20 samples=200 report=0 toneonly=0 xfloat=0
.param ac_start=10k ac_stop=10meg
.param ac_z1=0 ac_z2=0 ac_z3=0 ac_out1=0 ac_out2=0 ac_out3=0
.csparam report={report} toneonly={toneonly} vos_test={vos_test} vcm={vcm}
.csparam ac_start={ac_start} ac_stop={ac_stop}
.csparam tstep={1/(ftone*samples)} tstop={periods/ftone}

* STUDY QUAD
* W is the width of a device summed over its nf fingers, as in the cells' rows of 1 um fingers.
.subckt khn_quad inp inn xp xn va vb vss w=1 l=4 nf=1 w2=1
xm1 xp va inp vss sky130_fd_pr__nfet_01v8_lvt w={w} l={l} nf={nf}
xm2 xn vb inp vss sky130_fd_pr__nfet_01v8_lvt w={w2} l={l} nf={nf}
xm3 xp vb inn vss sky130_fd_pr__nfet_01v8_lvt w={w} l={l} nf={nf}
xm4 xn va inn vss sky130_fd_pr__nfet_01v8_lvt w={w} l={l} nf={nf}
.ends

* REPLICA BIAS AND GATE CONTROLS
vcm cm 0 {vcm}
vsup vdd 0 {vdd}
ibias 0 dg {ibias}
xrep dg dg cm 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4
eb gb cm dg cm 1
vovb vb gb {vovb}
vdvf vaf vb {dv_f0}
vdvq vaq vb {dv_q}
vdv4 va4 vb {dv_g4}

* INPUT, WITH A STEP SOURCE THAT THE REPORT RUN SWITCHES ON
vin source cm dc 0 ac 1 sin(0 {tone} {ftone})
vstep in source dc 0 pulse(0 0 1n 10p 10p 1 2)

* CDBA1, THE SUMMER
* A 1 nS transconductance to Vcm stands in for Rz, because a VCCS adds no noise. The quads' channel
* transcapacitances from HP into Xp and Xn act as a negative capacitance of a few fF at Z1. With 2 fF
* there the loop runs away after an input step, and 4 fF settles, so 20 fF leaves a margin of five and
* puts the summer pole near 250 MHz. The report run checks the step at every point.
vos1 xp1 xo1 {vos1}
vxp1 xo1 xc1 0
vxn1 xn1 xc1 0
fzp1 0 z1 vxp1 1
fzn1 z1 0 vxn1 1
grz1 z1 cm z1 cm 1n
cz1 z1 0 20f
ew1 hps 0 z1 0 1
vw1 hps hp 0 ac {ac_out1}

* CDBA2, FIRST INTEGRATOR
vos2 xp2 xo2 {vos2}
vxp2 xo2 xc2 0
vxn2 xn2 xc2 0
fzp2 0 z2 vxp2 1
fzn2 z2 0 vxn2 1
c1 z2 0 {c}
ew2 bps 0 z2 0 1
vw2 bps bp 0 ac {ac_out2}

* CDBA3, SECOND INTEGRATOR
vos3 xp3 xo3 {vos3}
vxp3 xo3 xc3 0
vxn3 xn3 xc3 0
fzp3 0 z3 vxp3 1
fzn3 z3 0 vxn3 1
c2 z3 0 {c}
ew3 lps 0 z3 0 1
vw3 lps lp 0 ac {ac_out3}

* X COMMON MODE
* Each CDBA joins Xp and Xn at one node, which holds Xp - Xn at zero. xfloat=0 ties that node to Vcm,
* and xfloat=1 leaves the common mode to the quads with 50 kohm to Vcm for their common-mode current.
* The 50 kohm is a CCVS read from its own current, so it adds no noise, because common-mode noise
* cancels at Z in a real CDBA. At xfloat=0 it is an exact short. .if cannot choose the part instead,
* because a deck with .if has ngspice evaluate every kit model, and some name other corners' parameters.
vxc1 xc1 xr1 0
hxc1 xr1 cm vxc1 {50k*xfloat}
vxc2 xc2 xr2 0
hxc2 xr2 cm vxc2 {50k*xfloat}
vxc3 xc3 xr3 0
hxc3 xr3 cm vxc3 {50k*xfloat}

* NOISE INJECTION
* AC currents into the Z nodes and AC voltages in series with the buffer outputs carry the CDBA and
* buffer noise to BP in the budget's runs. Their magnitudes are zero in every other run.
iz1 0 z1 dc 0 ac {ac_z1}
iz2 0 z2 dc 0 ac {ac_z2}
iz3 0 z3 dc 0 ac {ac_z3}

* CONDUCTANCES
* A quad whose Va device feeds Xp adds G V to Z, one that feeds Xn subtracts it. The scales widen
* single quads for the swing fallback, which raises G2 with G4 and splits G3 from G6.
xg1 in cm xp1 xn1 vaq vb 0 khn_quad w={w_q} l={l_q} nf={nf_q} w2={w_q}
xg2 hp cm xp2 xn2 vaf vb 0 khn_quad w={w_loop*g2_scale} l={l_loop} nf={nf_loop} w2={w_loop*g2_scale*g2_m2_ratio}
xg3 bp cm xp3 xn3 vaf vb 0 khn_quad w={w_loop*g3_scale} l={l_loop} nf={nf_loop} w2={w_loop*g3_scale}
xg4 hp cm xn1 xp1 va4 vb 0 khn_quad w={w_loop*g4_scale} l={l_loop} nf={nf_loop} w2={w_loop*g4_scale}
xg5 bp cm xn1 xp1 vaq vb 0 khn_quad w={w_q} l={l_q} nf={nf_q} w2={w_q}
xg6 lp cm xn1 xp1 vaf vb 0 khn_quad w={w_loop*g6_scale} l={l_loop} nf={nf_loop} w2={w_loop*g6_scale}

* The integrator Z nodes have no DC path of their own, so the first operating point starts at Vcm.
.nodeset v(z1)={vcm} v(z2)={vcm} v(z3)={vcm} v(hp)={vcm} v(bp)={vcm} v(lp)={vcm}

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* BIAS, QUAD CONDUCTANCES AND AC RESPONSE OF BP
* Each quad's G is the channel conductance of its Va device less that of the Vb device on the same
* input, both at the operating point, where their drain and source sit within millivolts of each other.
op
let vb_v = v(vb)
print vb_v
let g1_s = @m.xg1.xm1.msky130_fd_pr__nfet_01v8_lvt[gds] - @m.xg1.xm2.msky130_fd_pr__nfet_01v8_lvt[gds]
let g2_s = @m.xg2.xm1.msky130_fd_pr__nfet_01v8_lvt[gds] - @m.xg2.xm2.msky130_fd_pr__nfet_01v8_lvt[gds]
let g3_s = @m.xg3.xm1.msky130_fd_pr__nfet_01v8_lvt[gds] - @m.xg3.xm2.msky130_fd_pr__nfet_01v8_lvt[gds]
let g4_s = @m.xg4.xm1.msky130_fd_pr__nfet_01v8_lvt[gds] - @m.xg4.xm2.msky130_fd_pr__nfet_01v8_lvt[gds]
let g5_s = @m.xg5.xm1.msky130_fd_pr__nfet_01v8_lvt[gds] - @m.xg5.xm2.msky130_fd_pr__nfet_01v8_lvt[gds]
let g6_s = @m.xg6.xm1.msky130_fd_pr__nfet_01v8_lvt[gds] - @m.xg6.xm2.msky130_fd_pr__nfet_01v8_lvt[gds]
print g1_s g2_s g3_s g4_s g5_s g6_s
ac dec 200 $&ac_start $&ac_stop
let bp_real = real(v(bp))
let bp_imag = imag(v(bp))
wrdata khn_loop_ac.txt bp_real bp_imag

if report > 0
  * NOISE AT BP
  if toneonly = 0
    noise v(bp) vin dec 50 10k 10meg
    setplot noise2
    let noise_uvrms = onoise_total * 1e6
    print noise_uvrms
  end

  * TONE AT F0
  * Gear, because the summer pole near 250 MHz is stiff at 10 ns steps. Trapezoidal integration rang
  * on it with a 1 fF Cz.
  option reltol=1e-5 method=gear
  tran $&tstep $&tstop 0 $&tstep
  linearize
  let hp_v = v(hp)
  let bp_v = v(bp)
  let lp_v = v(lp)
  let xp1_a = i(vxp1)
  let xn1_a = i(vxn1)
  let out1_a = i(vw1)
  let xp2_a = i(vxp2)
  let xn2_a = i(vxn2)
  let out2_a = i(vw2)
  let xp3_a = i(vxp3)
  let xn3_a = i(vxn3)
  let out3_a = i(vw3)
  let xcm1_v = (v(xp1) + v(xn1)) / 2
  let xcm2_v = (v(xp2) + v(xn2)) / 2
  let xcm3_v = (v(xp3) + v(xn3)) / 2
  wrdata khn_loop_tran.txt hp_v bp_v lp_v xp1_a xn1_a out1_a xp2_a xn2_a out2_a xp3_a xn3_a out3_a xcm1_v xcm2_v xcm3_v
  if toneonly > 0
    quit
  end

  * SUMMER STEP
  * AC cannot show an unstable summer, so HP must hold still from 6 to 11 ns after a 10 mV step.
  alter @vin[sin] = [ 0 0 1k ]
  alter @vstep[pulse] = [ 0 10m 1n 10p 10p 1 2 ]
  option method=trap reltol=1e-3
  tran 2p 12n 0 2p
  meas tran hp_high max v(hp) from=7n to=12n
  meas tran hp_low min v(hp) from=7n to=12n
  let settle_mv = (hp_high - hp_low) * 1e3
  print settle_mv
  alter @vstep[pulse] = [ 0 0 1n 10p 10p 1 2 ]

  * DC LEVELS WITH XP ABOVE XN IN EVERY CDBA
  alter vos1 dc = $&vos_test
  alter vos2 dc = $&vos_test
  alter vos3 dc = $&vos_test
  op
  let hp_offset_mv = (v(hp) - vcm) * 1e3
  let bp_offset_mv = (v(bp) - vcm) * 1e3
  let lp_offset_mv = (v(lp) - vcm) * 1e3
  print hp_offset_mv bp_offset_mv lp_offset_mv
end
quit
.endc
.end
