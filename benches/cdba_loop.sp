* KHN biquad of transistor Czarnul quads and transistor CDBAs, row 1 of Table 1

.param vcm=0.25 ibias=0.2u vovb=0.08
.param w_loop=4 l_loop=4 nf_loop=4 w_q=6 l_q=4 nf_q=6 g2_m2_ratio=1 c=11.157p
.param g2_scale=1 g3_scale=1 g4_scale=1 g6_scale=1
.param dv_f0=0.1448 dv_q=0.12 dv_g4=0.1448
.param vos1=0 vos2=0 vos3=0 vos_test=0.9m
.param tone=0.1 ftone=500k periods=20 samples=200 report=0 toneonly=0 summary=0 oponly=0
.param g4only=0 step_amp=10m step_stop=2u
.param ac_start=10k ac_stop=10meg
.param startup=0 tramp=10u tstart=20m
.param powerup=0 forced=0 powerup_step=0.5n powerup_stop=80u powerup_window=20u
.param ac_z1=0 ac_z2=0 ac_z3=0 ac_out1=0 ac_out2=0 ac_out3=0
.csparam report={report} toneonly={toneonly} summary={summary} oponly={oponly} vos_test={vos_test} vcm={vcm}
.csparam g4only={g4only} step_amp={step_amp} step_stop={step_stop}
.csparam ac_start={ac_start} ac_stop={ac_stop}
.csparam startup={startup} tstart={tstart} tmeasure={tstart*0.9}
.csparam powerup={powerup} forced={forced} pstep={powerup_step} pstop={powerup_stop} pfrom={powerup_stop-powerup_window}
.csparam tstep={1/(ftone*samples)} tstop={periods/ftone} tsettle={10/ftone}

* STUDY QUAD
* W is the width of a device summed over its nf fingers, as in the cells' rows of 1 um fingers.
.subckt khn_quad inp inn xp xn va vb vss w=1 l=4 nf=1 w2=1
xm1 xp va inp vss sky130_fd_pr__nfet_01v8_lvt w={w} l={l} nf={nf}
xm2 xn vb inp vss sky130_fd_pr__nfet_01v8_lvt w={w2} l={l} nf={nf}
xm3 xp vb inn vss sky130_fd_pr__nfet_01v8_lvt w={w} l={l} nf={nf}
xm4 xn va inn vss sky130_fd_pr__nfet_01v8_lvt w={w} l={l} nf={nf}
.ends

* REPLICA BIAS AND GATE CONTROLS
* With startup set, every supply, bias and control source rises from zero to its value over tramp, for
* the start-up run. With startup at zero each ramp starts at its value, so every other run sees DC.
vcm cm 0 dc {vcm} pwl(0 {vcm*(1-startup)} {tramp} {vcm})
vsup vdd 0 dc {vdd} pwl(0 {vdd*(1-startup)} {tramp} {vdd})
ibias 0 dg dc {ibias} pwl(0 {ibias*(1-startup)} {tramp} {ibias})
xrep dg dg cm 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4
eb gb cm dg cm 1
vovb vb gb dc {vovb} pwl(0 {vovb*(1-startup)} {tramp} {vovb})
vdvf vaf vb dc {dv_f0} pwl(0 {dv_f0*(1-startup)} {tramp} {dv_f0})
vdvq vaq vb dc {dv_q} pwl(0 {dv_q*(1-startup)} {tramp} {dv_q})
vdv4 va4 vb dc {dv_g4} pwl(0 {dv_g4*(1-startup)} {tramp} {dv_g4})

* INPUT, WITH A STEP SOURCE THAT THE REPORT RUN SWITCHES ON
vin source cm dc 0 ac 1 sin(0 {tone} {ftone})
vstep in source dc 0 pulse(0 0 1n 10p 10p 1 2)

* TRANSISTOR CDBAS
* The caller includes cells/cdba_sum.spice, cells/cdba_int.spice and cells/cdba_compensation.spice, or
* their noise views. The compensation holds the summer's plate at Z1 and Y from Xp to O.
vos1 xp1 xo1 {vos1}
vxp1 xo1 xd1p 0
vxn1 xn1 xd1n 0
xc1 xd1p xd1n z1 o1 ib1 vdd 0 cdba_sum
xcomp1 z1 xp1 o1 0 cdba_compensation
iib1 vdd ib1 dc 1u pwl(0 {1u*(1-startup)} {tramp} 1u)
vw1 o1 hp 0 ac {ac_out1}

vos2 xp2 xo2 {vos2}
vxp2 xo2 xd2p 0
vxn2 xn2 xd2n 0
xc2 xd2p xd2n z2 o2 ib2 vdd 0 cdba_int
c1 z2 0 {c}
iib2 vdd ib2 dc 1u pwl(0 {1u*(1-startup)} {tramp} 1u)
vw2 o2 bp 0 ac {ac_out2}

vos3 xp3 xo3 {vos3}
vxp3 xo3 xd3p 0
vxn3 xn3 xd3n 0
xc3 xd3p xd3n z3 o3 ib3 vdd 0 cdba_int
c2 z3 0 {c}
iib3 vdd ib3 dc 1u pwl(0 {1u*(1-startup)} {tramp} 1u)
vw3 o3 lp 0 ac {ac_out3}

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

* The integrator Z nodes have no DC path of their own, and the loop has a second operating point with HP
* near ground. The caller gives every node its level in nodesets: for a run with oponly set, the loop's
* nodes at Vcm and the three CDBAs' nodes from the cells' operating points at the same corner (written by
* sizing/cdba_loop.tcl), and for every other run the operating point that such a run found.

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* POWER-UP
* A follower cycle near 30 MHz hides under steps of 1 us, so this run takes steps of powerup_step to
* powerup_stop. With startup set it starts from zero supply with every node at zero, as the start-up run
* does; with forced set the supplies stand at their values and the caller's .ic lines hold some nodes for
* the operating point that the run starts from. It gives the peak-to-peak of HP, BP and LP, their means and
* the mean supply current over the last powerup_window. Only those four vectors are kept, and KLU solves
* the matrix, a quarter faster than the default solver on this loop. It comes before the start-up run,
* whose ramps it shares.
if powerup > 0
  save hp bp lp vsup#branch
  option method=gear klu
  if forced > 0
    tran $&pstep $&pstop 0 $&pstep
  else
    tran $&pstep $&pstop 0 $&pstep uic
  end
  foreach node hp bp lp
    meas tran up_high_$node max v($node) from=$&pfrom to=$&pstop
    meas tran up_low_$node min v($node) from=$&pfrom to=$&pstop
    meas tran up_mean_$node avg v($node) from=$&pfrom to=$&pstop
  end
  let up_hp_pp_mv = (up_high_hp - up_low_hp) * 1e3
  let up_bp_pp_mv = (up_high_bp - up_low_bp) * 1e3
  let up_lp_pp_mv = (up_high_lp - up_low_lp) * 1e3
  let up_hp_mv = (up_mean_hp - vcm) * 1e3
  let up_bp_mv = (up_mean_bp - vcm) * 1e3
  let up_lp_mv = (up_mean_lp - vcm) * 1e3
  meas tran up_idd_a avg i(vsup) from=$&pfrom to=$&pstop
  let up_idd_ua = -up_idd_a * 1e6
  print up_hp_pp_mv up_bp_pp_mv up_lp_pp_mv up_hp_mv up_bp_mv up_lp_mv up_idd_ua
  quit
end

* START-UP
* From zero supply with every node at zero, the supply and biases ramp over tramp and the run ends at
* tstart, with steps of at most 1 us (the levels and the current at 100 us agreed to five digits with a
* run of 10 ns steps). The levels of HP, BP and LP are their values at 100 us and their means over the
* last tenth of the run, where their movement is the highest minus the lowest value. The caller compares
* them with Vcm and with the operating point of the report, and the supply current with its rest current.
if startup > 0
  option method=gear reltol=1e-4
  tran 10n $&tstart 0 1u uic
  foreach node hp bp lp xp1 xn1 xp2 xn2 xp3 xn3
    meas tran start_$node avg v($node) from=$&tmeasure to=$&tstart
    meas tran high_$node max v($node) from=$&tmeasure to=$&tstart
    meas tran low_$node min v($node) from=$&tmeasure to=$&tstart
  end
  foreach node hp bp lp
    meas tran early_$node find v($node) at=100u
  end
  let start_hp_mv = (start_hp - vcm) * 1e3
  let start_bp_mv = (start_bp - vcm) * 1e3
  let start_lp_mv = (start_lp - vcm) * 1e3
  let early_hp_mv = (early_hp - vcm) * 1e3
  let early_bp_mv = (early_bp - vcm) * 1e3
  let early_lp_mv = (early_lp - vcm) * 1e3
  let start_hp_move_mv = (high_hp - low_hp) * 1e3
  let start_bp_move_mv = (high_bp - low_bp) * 1e3
  let start_lp_move_mv = (high_lp - low_lp) * 1e3
  let start_xcm_mv = ((start_xp1 + start_xn1 + start_xp2 + start_xn2 + start_xp3 + start_xn3) / 6 - vcm) * 1e3
  meas tran early_idd_a find i(vsup) at=100u
  meas tran start_idd_a avg i(vsup) from=$&tmeasure to=$&tstart
  let early_idd_ua = -early_idd_a * 1e6
  let start_idd_ua = -start_idd_a * 1e6
  print start_hp_mv start_bp_mv start_lp_mv early_hp_mv early_bp_mv early_lp_mv start_hp_move_mv start_bp_move_mv start_lp_move_mv
  print start_xcm_mv early_idd_ua start_idd_ua
  quit
end

* OPERATING POINT
* No one way of stepping from the cells' levels reached the working point everywhere: at tt, 27 C gmin
* stepping first ended on the second point, and at ff, 1.365 V, 85 C with C at 15 pF the direct Newton
* steps failed, gmin stepping ended on the second point and source stepping reached the working one. So
* a run with oponly set takes direct steps first, then source stepping, then gmin stepping first, while
* HP ends more than 50 mV from Vcm, and prints the solution for the caller's nodesets. The analyses below
* solve their operating points again, and an AC or noise analysis after gmin stepping found the second
* point once more, so every other run starts from that solution. The caller checks op_hp_mv in each.
op
let op_hp_mv = (v(hp) - vcm) * 1e3
if abs(op_hp_mv) > 50
  echo "operating point with HP $&op_hp_mv mV from Vcm, repeated with source stepping"
  option gminsteps=0
  op
  let op_hp_mv = (v(hp) - vcm) * 1e3
end
if abs(op_hp_mv) > 50
  echo "operating point with HP $&op_hp_mv mV from Vcm, repeated with gmin stepping first"
  option gminsteps=1 noopiter
  op
  let op_hp_mv = (v(hp) - vcm) * 1e3
end
print op_hp_mv
if oponly > 0
  print all > khn_loop_op.txt
  quit
end

* BIAS, QUAD CONDUCTANCES AND AC RESPONSE OF BP
* Each quad's G is the channel conductance of its Va device less that of the Vb device on the same
* input, both at the operating point, where their drain and source sit within millivolts of each other.
let vb_v = v(vb)
let idd_rest_ua = -i(vsup) * 1e6
let hp_rest_mv = op_hp_mv
let bp_rest_mv = (v(bp) - vcm) * 1e3
let lp_rest_mv = (v(lp) - vcm) * 1e3
print vb_v idd_rest_ua hp_rest_mv bp_rest_mv lp_rest_mv
let g1_s = @m.xg1.xm1.msky130_fd_pr__nfet_01v8_lvt[gds] - @m.xg1.xm2.msky130_fd_pr__nfet_01v8_lvt[gds]
let g2_s = @m.xg2.xm1.msky130_fd_pr__nfet_01v8_lvt[gds] - @m.xg2.xm2.msky130_fd_pr__nfet_01v8_lvt[gds]
let g3_s = @m.xg3.xm1.msky130_fd_pr__nfet_01v8_lvt[gds] - @m.xg3.xm2.msky130_fd_pr__nfet_01v8_lvt[gds]
let g4_s = @m.xg4.xm1.msky130_fd_pr__nfet_01v8_lvt[gds] - @m.xg4.xm2.msky130_fd_pr__nfet_01v8_lvt[gds]
let g5_s = @m.xg5.xm1.msky130_fd_pr__nfet_01v8_lvt[gds] - @m.xg5.xm2.msky130_fd_pr__nfet_01v8_lvt[gds]
let g6_s = @m.xg6.xm1.msky130_fd_pr__nfet_01v8_lvt[gds] - @m.xg6.xm2.msky130_fd_pr__nfet_01v8_lvt[gds]
print g1_s g2_s g3_s g4_s g5_s g6_s
set g1v = "$&g1_s"
set g4v = "$&g4_s"
set g5v = "$&g5_s"
set g6v = "$&g6_s"
ac dec 200 $&ac_start $&ac_stop
let bp_real = real(v(bp))
let bp_imag = imag(v(bp))
wrdata khn_loop_ac.txt bp_real bp_imag

* RX IN THE LOOP
* Each X pair carries the quads' currents, and its Xp - Xn voltage over Xp - Xn current is the CDBA's Rx
* as the loop sees it, read at 1 MHz.
let rx1 = mag((v(xp1) - v(xn1)) / (i(vxp1) - i(vxn1)))
let rx2 = mag((v(xp2) - v(xn2)) / (i(vxp2) - i(vxn2)))
let rx3 = mag((v(xp3) - v(xn3)) / (i(vxp3) - i(vxn3)))
meas ac rx1_ohm find rx1 at=1meg
meas ac rx2_ohm find rx2 at=1meg
meas ac rx3_ohm find rx3 at=1meg

* G4 LOOP
* HP over the summer's ideal output (G1 Vin - G5 BP - G6 LP) / G4, from the quads' conductances at the
* operating point, is the closed-loop response of the summer's G4 loop with every other loop closed.
if report + g4only > 0
  ac dec 40 100k 100meg
  let g4_ideal = ($g1v * v(in) - $g5v * v(bp) - $g6v * v(lp)) / $g4v
  let g4_real = real(v(hp) / g4_ideal)
  let g4_imag = imag(v(hp) / g4_ideal)
  wrdata g4_loop_ac.txt g4_real g4_imag
end

* NOISE OF EACH DEVICE AT BP, FOR THE HAND CHECK
* The noise analysis leaves its integrated plot as the current one, whose number depends on the AC
* analyses before it.
if summary > 0
  noise v(bp) vin dec 50 10k 10meg 1
  print all > cdba_loop_noise.txt
end

if report > 0
  * NOISE AT BP, WITH EACH DEVICE'S SHARE FOR THE TABLE'S SPLIT
  if toneonly = 0
    noise v(bp) vin dec 50 10k 10meg 1
    print all > cdba_loop_noise.txt
    let noise_uvrms = onoise_total * 1e6
    print noise_uvrms
  end

  * TONE AT F0
  * Gear, because the CDBAs' inner poles are stiff at 10 ns steps
  option reltol=1e-5 method=gear
  tran $&tstep $&tstop 0 $&tstep
  meas tran idd_tone_a avg i(vsup) from=$&tsettle to=$&tstop
  let idd_tone_ua = -idd_tone_a * 1e6
  print idd_tone_ua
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

  * DC LEVELS WITH XP ABOVE XN IN EVERY CDBA
  alter vos1 dc = $&vos_test
  alter vos2 dc = $&vos_test
  alter vos3 dc = $&vos_test
  op
  let hp_offset_mv = (v(hp) - vcm) * 1e3
  let bp_offset_mv = (v(bp) - vcm) * 1e3
  let lp_offset_mv = (v(lp) - vcm) * 1e3
  print hp_offset_mv bp_offset_mv lp_offset_mv
  alter vos1 dc = 0
  alter vos2 dc = 0
  alter vos3 dc = 0
end

* SUMMER STEP
* AC cannot show an unstable summer or bias balance, and an oscillation after a 10 mV step took more
* than a microsecond to grow, so in the report HP must hold still from 1.9 to 2 us after the step. The
* overshoot is the largest excess of HP over the summer's ideal output in the first 200 ns after the
* step, per the ideal output's step.
if report + g4only > 0
  alter @vin[sin] = [ 0 0 1k ]
  alter @vstep[pulse] = [ 0 $&step_amp 1n 10p 10p 1 2 ]
  option method=gear reltol=1e-4
  tran 0.1n $&step_stop 0 0.1n
  if report > 0
    meas tran hp_high max v(hp) from=1.9u to=2u
    meas tran hp_low min v(hp) from=1.9u to=2u
    let settle_mv = (hp_high - hp_low) * 1e3
    print settle_mv
  end
  let g4_ideal = ($g1v * (v(in) - v(cm)) - $g5v * (v(bp) - v(cm)) - $g6v * (v(lp) - v(cm))) / $g4v
  let g4_error = v(hp) - g4_ideal
  meas tran g4_error_start find g4_error at=0.9n
  meas tran g4_error_high max g4_error from=1.05n to=201n
  let overshoot_pct = 100 * (g4_error_high - g4_error_start) / ($g1v / $g4v * step_amp)
  print overshoot_pct
end
quit
.endc
.end
