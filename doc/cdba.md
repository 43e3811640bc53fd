# CDBA

The CDBA holds Xp - Xn near zero with a low resistance, leaves the X common mode to the quads, gives Z = Ip - In and follows Z with a buffer at O. One circuit serves the summer (`cells/cdba_sum.spice`) and both integrators (`cells/cdba_int.spice`). The two differ only in the values of `sizing/cdba_params.tcl`, from which `sizing/cdba.tcl` writes both netlists as repeated fingers of nfet_01v8_lvt and pfet_01v8_lvt, chains of res_xhigh_po segments of W = 0.69 um and at most 60 kohm, and single cap_mim_m3_1 plates. There is no ideal element in either cell.

| Port | Function |
|---|---|
| XP, XN | current inputs, held at the same voltage, common mode left to the quads |
| Z | Ip - In, to the integrating capacitor or to the summer's compensation |
| O | buffer output, O = Z less a level shift of about 0.44 V |
| IB | 1 uA reference current into the cell |
| VDD, VSS | supply |

## Circuit

A PMOS pair senses Xp - Xn. Its drains fold into two res_xhigh_po resistors to ground and into NMOS cascodes of L = 0.5 um, whose gate follows a replica of the fold node at 1 uA, so each cascode carries the fold current of its side. The cascodes' drains are the sensor's two high-impedance outputs (gp and gn), loaded by degenerated PMOS devices and a MiM plate each. gp drives the gate of the NMOS common-gate device at Xp, whose drain is Z, and gn drives the one at Xn, whose drain is the diode of a degenerated 1:1 PMOS mirror that sources into Z. A rise at Xp lowers the fold node on its side and with it gp, so the loop is negative. Each X node has a resistor of x_resistor to ground, which carries the X devices' bias.

The bias balance senses the X devices' mean current through two small copies of them (W = 1.5 um against 24 um), whose drains meet in a PMOS diode. Its copy into node E works against a reference sink, and E sets the gate of the sensor's PMOS loads, so the loop fixes the X devices' bias current and leaves the X voltage to the quads. A 1 Mohm resistor from E to a replica of the load bias bounds the range of E, and a 1 pF plate with 300 kohm from E to VDD slows the loop. The copies take 1/17 of each X current away from Z, which is the main part of the current gain error below.

The buffer is a flipped voltage follower: an NMOS follower of L = 4 um with its body at O, biased from VDD, whose drain drives an NMOS pull-down at O. A MiM plate from the follower's drain to ground (1 pF in the summer, 2 pF in the integrators) compensates its loop. A PMOS pull-up at O is driven from the follower's drain through 1 pF, and its rest current is set from a replica diode through two reverse-biased PMOS devices, so it adds current where O must source more than its bias.

| Block | Devices (fingers of W x L um, per side where paired) | Summer | Integrator |
|---|---|---|---|
| Bias | MB0, MB1 nfet 2 x (1 x 4), MB2 pfet 2 x (1 x 2), RFN, RFP 1 Mohm with 5 pF | same | same |
| Sensor tail | M0 pfet (4 x 2) | 35 fingers, 70 uA | 8 fingers, 16 uA |
| Sensor pair | M1, M2 pfet (4 x 1) | 50 fingers | 5 fingers |
| Fold | RLA, RLB; M3, M4 nfet (1 x 0.5) a uA | 8.54 kohm, 6 fingers | 35 kohm, 2 fingers |
| Sensor loads | M5, M6 pfet (1 x 1), 60 kohm a finger; CGN, CGP | 6 fingers, 300 fF | 2 fingers, 100 fF |
| X devices | M7, M8 nfet 6 x (4 x 1); RXP, RXN | 83 kohm | 62.5 kohm |
| Xp - Xn snubber | RSN, CSN | none | 25 kohm, 120 fF |
| Z mirror | M9, M10 pfet 8 x (4 x 2), 20 kohm | same | same |
| Bias balance | M7S, M8S nfet (1.5 x 1); MKS, MKM pfet 2 x (1 x 1); MKR nfet (1 x 4), reference | 0.375 uA | 0.5 uA |
| Buffer follower | MF nfet 40 x (4 x 4), body at O; MBF pfet (4 x 2) | 5 fingers, 10 uA | 6 fingers, 12 uA |
| Buffer output | MS nfet 10 x (4 x 0.5); MU pfet 5 x (4 x 0.5), rest current | 7.5 uA | 7.5 uA |

## Choices

The Z node sits near 0.69 V at tt, 27 C, not at Vcm. An NMOS follower with its body at O puts Z one gate-source drop above O, and there the X devices have 0.4 V across them and the Z mirror sits on the VDD side, as the plan asks of every device whose current reaches Z. The integrators absorb the follower's shift in their loop. The summer's shift reaches LP divided by about Rz G6 and is part of the DC levels of the loop table below.

PMOS pairs sense Xp - Xn because their gates sit at 0.25 V and swing with the X common mode. The sensor folds into resistors and not into current sources because a current sink at the fold node is the noisiest device of a folded cascode at this current. The pair's outputs drive the X devices' gates directly, so there is no second gain stage whose level could drift between the VT corners. The bias balance controls the sensor's loads and not the pair's tail, because the probes with a tail-controlled loop were unstable. The summer's tail of 70 uA is set by its Xp - Xn noise, which reaches BP with a gain of about r SUM(G)/G5 and does not fall with C. The integrators' tail of 16 uA is set by their X loop gain.

The plan asks that every device whose current reaches Z run at a large overdrive or be a resistor. The Z mirror does: at tt, 27 C its output device runs 83 mV over threshold at a gm/Id of 13.5 /V, degenerated by 20 kohm (gm R of about 1 for its eight fingers), and the X resistors are res_xhigh_po. The X devices do not: they run 35 mV below threshold at a gm/Id of 23.3 /V (`benches/cdba_op.sp`, `vov_x_mv` and `gm_id_x` of the summer). Their channel noise is inside the X loop, which holds the X current to the input, and in the loop at tt, 27 C the summer's M7 and M8 give 2.3 and 6.5 uVrms at BP against 47 uVrms from each device of the sensing pair. The copies M7S and M8S, whose noise current enters the X nodes as an input current would, give 13.7 and 15.7 uVrms (`checks/hand_cdba.tcl`, which prints the largest devices of each CDBA). The largest single device of the BP integrator is its buffer follower MF, 44.0 uVrms.

These choices were made in prototype runs of this issue in the loop bench with earlier netlists of the same circuit (ideal resistors and capacitors, nf devices). Those runs are not committed, so their figures are given here only as the reasons for the choices.

- A class-A follower at O was the largest cause of HD3 in the loop at first (HP buffer of 20 uA, -45.7 dBc at tt, 27 C, and -54.3 dBc at 35 uA), so the buffers have the class-AB pull-up instead of more bias.
- At tt and ff at -40 C, with 1 pF at the follower's drain in the integrators as in the summer, LP went into a cycle of 29 MHz and 300 mV peak to peak after the loop bench's 10 mV input step, and HP still moved by 13 to 15 mV from 1.9 to 2 us (`benches/cdba_loop.sp`, the first runs of the 15 points). The summer's Xp - Xn snubber of the integrators and twice the summer's sensor load left it at 13.2 to 14.8 mV, 1 pF more at LP made it 33.9 mV, and 2 pF at the integrators' follower drain brought it to 0.02 mV at tt, -40 C, so the integrators have 2 pF there. The cost is in the integrators' output resistance, whose worst rose from 114 to 160 ohm (limits below). These probes are runs of the report deck on copies of the netlists and are not committed.
- The bias balance rang at HP after a 10 mV input step at ff, 1.365 V, 85 C until E had a slow pole. A plain 1 pF at E raised the noise at BP from 179 to 201 uVrms at tt, 27 C, and 1 pF with 300 kohm kept 180 uVrms and settled, so E has the lag.
- At ff, 1.365 V, 85 C, HD3 stayed at -41.6 dBc with an ideal summer (-44.0 and -43.6 dBc with its Cz at 20 and 200 fF), at -41.0, -39.4 and -38.8 dBc with four times the bias in the HP, BP and LP buffer in turn, and at -42.0 dBc with twice the X devices' bias in the integrators, so its cause is not in any one of these. On the committed circuit, a run of `sizing/cdba_loop.tcl` (design attempt only) on a copy of the tree with the integrators' sensing tail at 32 uA in `sizing/cdba_params.tcl` gave -43.1 dBc there as well, with 229.9 uVrms and 249.5 uA (-58.5 dBc, 173.6 uVrms and 246.7 uA at tt, 27 C), so the integrators' sensor is not its cause either. That copy is not committed. It is open below.

## Limits of the cell

`checks/cdba.tcl -collect` compares the cell figures of `sizing/tables/cdba.csv` with the plan's CDBA targets and writes `sizing/tables/cdba_limits.csv`. The figures below are from `make cdba` on this commit's schematics, the worst of both variants over the 15 points unless the limit names its point. Every limit that is not met is a `plan:cdba:` row in `signoff/pending`, and the collect step fails when the two lists differ.

| Limit | Target | Worst | At | Met |
|---|---|---|---|---|
| Rx at Xp and Xn, 1 kHz to 1 MHz | 50 ohm or less | 265.8 ohm (190 to 418 ohm over the 15 points in the integrator, 97 to 234 in the summer) | integrator, ss, 1.235 V, -40 C | no |
| X loop damping from a 0.5 uA step at X | 0.6 or more at ss, 1.235 V, -40 C | 0.924 (0.893 at tt, -40 C, the least over the 15 points) | summer, ss, 1.235 V, -40 C | yes |
| CMRR to 1.5 MHz over Vcm -70 mV to +55 mV | 58 dB or more | 39.3 dB (the summer 51.0 dB) | integrator, ss, 1.235 V, -40 C, at Vcm + 55 mV | no |
| CMRR where the Q = 10 rows are measured | 63 dB or more | 39.3 dB | the same | no |
| Current gain Z/Xp and Z/Xn | within 0.5% of 1 | 9.42% low (gains 0.906 to 0.940) | summer, ff, 1.365 V, 85 C | no |
| Rz at the integrator Z | 100/(w0 C) = 2.853 Mohm or more | 2.459 Mohm (2.46 to 4.13 Mohm) | integrator, ss, 1.235 V, -40 C | no |
| Cz of the summer | 70 fF or less | 344.0 fF (155 to 344 fF) | summer, sf, 85 C | no |
| Buffer gain | within 0.5% of 1 | 1.59% low (0.984 to 0.989) | integrator, sf, 85 C | no |
| Buffer output resistance, 1 kHz to 1 MHz | 20 ohm or less | 160.3 ohm (56 to 114 ohm in the summer, 78 to 160 in the integrator) | integrator, ss, 1.235 V, 85 C | no |
| X current within 1% of linear | 1.5 times the loop peak | 1.03 times (2.6 uA against 2.52 uA) | integrator, ss, 1.235 V, -40 C | no |
| Buffer error at 1.5 times its loop peak | 2 times its linear error or less | 2.86 times (the integrator 1.19 to 1.89) | summer, sf, 85 C | no |
| BP buffer output noise at 500 kHz | 10 nV/rtHz or less | 12.3 nV/rtHz (8.1 to 12.3) | integrator, ff, 1.365 V, 85 C | no |
| BP buffer flicker corner | 100 kHz or less | 71.8 kHz | integrator, ff, 1.365 V, -40 C | yes |
| Three CDBAs at rest | 210 uA or less | 220.4 uA (197.7 to 220.4, past 210 at 13 points) | ff, 1.365 V, 85 C | no |
| Xp - Xn offset sigma, 20 mismatch seeds | 0.3 mV or less | 4.50 mV (the summer 4.20 mV) | integrator, tt, 27 C | no |

The current limit of 210 uA is the plan's ceiling where the noise needs it; its target of 180 uA is missed by more. The summer takes 96.5 to 110.9 uA and each integrator 50.6 to 55.2 uA, and under the 100 mV tone at O each takes within 0.2 uA of its rest current (`idd_tone_ua` in `sizing/tables/cdba.csv`).

The offset is far from its target for a reason that the kit sets. The kit gives the pfet_01v8_lvt a threshold mismatch of 10.89 mV um over sqrt(W L) (`sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt` in `models_global.spice`), so the sensing pair alone gives 10.89 sqrt(2) / sqrt(200 um2) = 1.09 mV sigma in the summer (50 fingers of 4 x 1 um) and 3.44 mV in the integrator (5 fingers). A pair of 0.3 mV sigma needs about 2600 um2 a device. `checks/hand_cdba.tcl` traces the rest (table below): the summer's fold resistors RLA and RLB, single res_xhigh_po segments of 1.87 um2 whose body varies by 4.64% over sqrt(W L), give 3.63 mV of its 4.0 mV, its pair 1.05, its cascodes M3, M4 1.00 and its loads M5, M6 0.77 mV. In the integrator the pair gives 3.39 mV, the fold resistors 2.37, the cascodes 2.19 and the loads 2.04 mV of 5.1 mV. Every one of these is past the 0.3 mV target on its own, so the target needs matched areas tens to hundreds of times larger in four places, or a trim.

## In the loop

`make cdba-loop` (`sizing/cdba_loop.tcl`) puts both variants into the loop bench (`benches/cdba_loop.sp`) with the sized quads and calibrates the fitted f0 to 500 kHz and the fitted Q to 0.707 through `sizing/loop.tcl -cdba -tied` at each of the 15 points, with the control voltages from the bench's sources (`doc/sizing_loop.md`, Method, and `doc/analysis.md`, f0 and Q measurement). It then runs the noise fallbacks at every point where the committed schematics pass the 200 uVrms noise limit, and a start-up from zero supply at ss, 1.235 V, -40 C and at ff, 1.365 V, 85 C. The summer has 1 pF of MiM at Z1 until the biquad's Y compensation. The tables are `sizing/tables/cdba_loop.csv` and `sizing/tables/cdba_startup.csv`, both generated. CI reruns the point at tt, 27 C (`make cdba-loop-check`), compares every column with the committed row and reads the rerun's response a second way (`doc/analysis.md`, Second reading of the fit).

The tables of this commit were written by one run of `tclsh sizing/cdba_loop.tcl 7`, 77 minutes long with seven workers. A design point takes 12 to 16 minutes, most of it the 2 us summer step of 0.1 ns steps.

Each row holds the fitted f0 and Q with the fit's rms error, the peak reading, the phase at f0 and the phase zero, the gates' verdict (`reading`), f0 and Q of the sympy model with ideal CDBAs on the quads' conductances at the operating point, the integrator cell's current gain at the point from `sizing/tables/cdba.csv` and the model's f0 scaled by it, the fitted f0 with Va of the f0 quads at the supply and G4 on its calibrated tap, the noise at BP from 10 kHz to 10 MHz with its split between the quads, the three CDBAs and the bench's bias replica, HD3 and HD2 at 100 mV peak BP with the number of transients that the tone took, the supply current of the three CDBAs at rest and under the tone, the peak excursion of HP and LP from Vcm, the DC levels of HP, BP and LP at rest and with 0.9 mV offsets in all three CDBAs, the X common mode of each CDBA under the tone, Rx at 1 MHz in the loop (Xp - Xn over the Xp - Xn current of each CDBA, under the bench's AC input), and the movement of HP from 1.9 to 2 us after a 10 mV input step.

| Corner | T (C) | Noise (uVrms) | HD3 / HD2 (dBc) | Current at rest / tone (uA) | HP / LP peak (mV) | HP, BP, LP at rest (mV) | LP with 0.9 mV offsets (mV) | X common mode (mV) | Rx at 1 MHz, summer / integrators (ohm) |
|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 157.4 | -42.9 / -48.2 | 215.8 / 215.8 | 161.9 / 94.1 | 2.0, 1.9, -6.4 | -24.0 | -49 to +45 | 111 / 195 |
| tt | 27 | 174.6 | -45.0 / -49.8 | 217.6 / 217.6 | 136.1 / 88.5 | 0.3, 0.3, -0.8 | -15.7 | -50 to +46 | 154 / 271 |
| tt | 85 | 191.5 | -41.5 / -45.1 | 219.1 / 219.1 | 128.4 / 85.0 | -0.9, -0.9, 3.5 | -10.0 | -51 to +45 | 201 / 355 |
| ss, 1.235 V | -40 | 143.1 | -45.9 / -46.5 | 196.8 / 196.9 | 152.7 / 101.4 | 3.8, 3.6, -12.5 | -27.8 | -34 to +43 | 120 / 286 |
| ss, 1.235 V | 27 | 155.6 | -49.9 / -49.5 | 210.1 / 210.1 | 132.3 / 96.0 | 2.1, 2.0, -6.9 | -20.0 | -33 to +58 | 156 / 287 |
| ss, 1.235 V | 85 | 170.8 | -46.0 / -85.9 | 214.9 / 214.9 | 126.8 / 91.2 | 1.0, 0.9, -3.0 | -14.9 | -35 to +64 | 199 / 351 |
| ff, 1.365 V | -40 | 188.7 | -39.2 / -46.4 | 217.3 / 217.3 | 166.8 / 86.1 | 0.0, 0.0, 0.3 | -20.4 | -59 to +28 | 125 / 212 |
| ff, 1.365 V | 27 | 208.5 | -40.5 / -47.1 | 218.6 / 218.6 | 137.2 / 88.7 | -1.7, -1.6, 6.2 | -11.1 | -60 to +28 | 173 / 299 |
| ff, 1.365 V | 85 | 229.4 | -39.8 / -35.6 | 220.1 / 220.0 | 125.9 / 92.1 | -3.3, -3.1, 11.6 | -3.9 | -64 to +26 | 230 / 401 |
| sf | -40 | 157.5 | -40.0 / -41.5 | 209.2 / 209.5 | 161.9 / 96.6 | 2.8, 2.6, -9.0 | -26.8 | -49 to +34 | 115 / 213 |
| sf | 27 | 171.1 | -40.4 / -42.7 | 215.9 / 216.0 | 136.3 / 90.9 | 1.1, 1.1, -3.5 | -18.5 | -50 to +40 | 150 / 267 |
| sf | 85 | 186.1 | -43.1 / -30.3 | 218.3 / 218.4 | 125.5 / 84.3 | -0.0, -0.0, 0.5 | -13.1 | -57 to +41 | 191 / 339 |
| fs | -40 | 161.5 | -45.1 / -44.4 | 216.1 / 216.1 | 157.9 / 91.1 | 1.2, 1.1, -3.5 | -21.1 | -48 to +51 | 117 / 206 |
| fs | 27 | 181.1 | -49.6 / -43.2 | 217.7 / 217.6 | 134.2 / 85.6 | -0.6, -0.6, 2.5 | -12.4 | -48 to +50 | 167 / 292 |
| fs | 85 | 211.3 | -45.9 / -44.3 | 219.3 / 219.2 | 127.7 / 91.6 | -2.4, -2.3, 8.7 | -4.8 | -51 to +47 | 258 / 420 |

The reading of the response at the final controls. The peak column gives the peak reading's f0 and its Q, the model column the sympy model's f0 and Q, and the last f0 column the fitted f0 (and its fit error in dB) with Va of the f0 quads at the supply.

| Corner | T (C) | dV_f0 / dV_Q (V) | f0 (kHz) / Q | Fit error (dB) | Peak (kHz) / Q | Phase at f0 (deg) | Phase zero (kHz) | Model (kHz) / Q | Integrator gain | Model times gain (kHz) | f0 at Va = VDD (MHz) | BP fundamental (mV) and transients | Reading |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 0.0967 / 0.0944 | 499.56 / 0.7070 | 0.0010 | 499.9 / 0.7128 | -10.0 | 447 | 478.0 / 0.6832 | 0.9392 | 449.0 | 3.255 (0.029) | 100.12 (3) | ok |
| tt | 27 | 0.1410 / 0.1377 | 500.01 / 0.7053 | 0.0009 | 500.3 / 0.7106 | -10.7 | 443 | 481.7 / 0.6831 | 0.9362 | 451.0 | 2.486 (0.062) | 99.82 (2) | ok |
| tt | 85 | 0.1819 / 0.1776 | 500.07 / 0.7063 | 0.0008 | 500.3 / 0.7108 | -11.7 | 439 | 483.1 / 0.6831 | 0.9336 | 451.1 | 2.011 (0.095) | 99.61 (2) | ok |
| ss, 1.235 V | -40 | 0.1161 / 0.1129 | 500.02 / 0.7040 | 0.0008 | 500.3 / 0.7085 | -9.2 | 450 | 474.0 / 0.6847 | 0.9374 | 444.4 | 2.303 (0.136) | 99.70 (2) | ok |
| ss, 1.235 V | 27 | 0.1698 / 0.1648 | 500.40 / 0.7070 | 0.0007 | 500.6 / 0.7113 | -9.8 | 448 | 474.9 / 0.6861 | 0.9386 | 445.7 | 1.682 (0.050) | 99.94 (2) | ok |
| ss, 1.235 V | 85 | 0.2201 / 0.2136 | 500.07 / 0.7100 | 0.0007 | 500.3 / 0.7141 | -10.8 | 444 | 476.9 / 0.6862 | 0.9367 | 446.8 | 1.285 (0.012) | 99.91 (2) | ok |
| ff, 1.365 V | -40 | 0.0814 / 0.0791 | 500.00 / 0.7085 | 0.0010 | 500.3 / 0.7144 | -10.7 | 444 | 489.6 / 0.6871 | 0.9352 | 457.9 | 4.355 (0.009) | 99.85 (4) | ok |
| ff, 1.365 V | 27 | 0.1183 / 0.1148 | 499.59 / 0.7070 | 0.0009 | 499.9 / 0.7121 | -11.5 | 440 | 488.1 / 0.6844 | 0.9326 | 455.3 | 3.186 (0.009) | 100.10 (3) | ok |
| ff, 1.365 V | 85 | 0.1529 / 0.1485 | 500.01 / 0.7043 | 0.0007 | 500.3 / 0.7087 | -12.8 | 434 | 488.4 / 0.6811 | 0.9302 | 454.3 | 2.532 (0.015) | 100.30 (3) | ok |
| sf | -40 | 0.0969 / 0.0945 | 500.00 / 0.7081 | 0.0008 | 500.3 / 0.7128 | -9.5 | 449 | 485.7 / 0.6850 | 0.9371 | 455.2 | 3.417 (0.021) | 100.36 (3) | ok |
| sf | 27 | 0.1406 / 0.1378 | 500.02 / 0.7035 | 0.0008 | 500.3 / 0.7085 | -10.7 | 443 | 484.8 / 0.6806 | 0.9350 | 453.3 | 2.608 (0.049) | 100.11 (3) | ok |
| sf | 85 | 0.1810 / 0.1777 | 500.02 / 0.7045 | 0.0009 | 500.3 / 0.7096 | -12.3 | 436 | 485.6 / 0.6800 | 0.9327 | 452.9 | 2.087 (0.087) | 100.30 (3) | ok |
| fs | -40 | 0.0971 / 0.0946 | 499.67 / 0.7070 | 0.0011 | 500.0 / 0.7132 | -10.2 | 446 | 474.8 / 0.6842 | 0.9396 | 446.1 | 3.045 (0.037) | 99.60 (2) | ok |
| fs | 27 | 0.1419 / 0.1379 | 500.07 / 0.7089 | 0.0009 | 500.4 / 0.7142 | -10.8 | 443 | 480.2 / 0.6868 | 0.9365 | 449.7 | 2.330 (0.074) | 99.94 (2) | ok |
| fs | 85 | 0.1834 / 0.1780 | 500.00 / 0.7088 | 0.0006 | 500.2 / 0.7123 | -11.8 | 439 | 481.1 / 0.6850 | 0.9327 | 448.7 | 1.880 (0.073) | 99.91 (2) | ok |

- Reading. Every point passes the reading's gates: the fit is within 0.0011 dB, the peak within 0.07% of the fitted f0 and its Q 0.5% to 0.9% above the fitted Q. The phase at f0 is -9.2 to -12.8 degrees, against the 1 degree that the Y compensation must bring, and the phase zero lies 9.9% to 13.1% below the fitted f0. The earlier table of this loop was calibrated on the phase zero, so its f0 was 13% high (DR26). On the fitted reading the f0 quads calibrate at a dV_f0 9.6% to 12.6% below that table's.
- Model agreement. The fitted f0 lies 2.1% to 5.5% above the sympy model of the same quads' conductances with ideal CDBAs, and Q 2.8% to 3.6% above it. The integrators' current gain of 0.930 to 0.940 alone would put f0 6% to 7% below the model, so the summer's Z node with its 1 pF plate and excess phase more than makes up for it. `checks/hand_cdba.tcl` (Hand checks below) gives the part that the plate and the cells' figures explain. The plan gives all CDBA errors together 2% (DR30), which this loop misses at every point.
- Reach. With Va of the f0 quads at the supply f0 reaches 1.285 MHz at ss, 1.235 V, 85 C, above the 1 MHz of the range row, and 1.68 to 4.36 MHz elsewhere (DR22). The fit there is unjudged; its error reaches 0.136 dB, and its Q reaches 3.3 to 24.1 at ss, 1.235 V, -40 C, tt, 85 C, sf, 85 C and fs, 27 C and 85 C, where the G4 loop's pole pair comes close to the band as the f0 quads' conductance rises.
- Tone. BP's fundamental is 99.60 to 100.36 mV at every point, after two to four transients.
- Noise. 143.1 to 229.4 uVrms. The 200 uVrms limit is passed at ff, 1.365 V, 27 C (208.5) and 85 C (229.4) and at fs, 85 C (211.3), and the 150 uVrms target is met at ss, 1.235 V, -40 C alone. The split is in `doc/sizing_budget.md`.
- HD3. -49.9 to -39.2 dBc. The -45 dBc limit is passed at nine points: every point of ff, 1.365 V and of sf, and tt at -40 C (-42.9) and 85 C (-41.5), with tt, 27 C at -45.0. No point meets the -50 dBc target. On the phase zero the same circuit gave -71.9 to -41.2 dBc, past the limit at two points, because it ran 13% above 500 kHz with more damping in the summer.
- Current. The three CDBAs take 196.8 to 220.1 uA at rest, past 210 uA at 13 points, and within 0.3 uA of that under the tone. The whole shaper with the estimates of `doc/sizing_budget.md` takes 224.9 to 244.1 uA under the tone.
- Headroom. HP peaks at 125.5 to 166.8 mV from Vcm, past the 120 mV headroom at every point and by most at -40 C. LP stays within 101.4 mV.
- DC levels. At rest HP, BP and LP sit within 12.5 mV of Vcm (LP at -12.5 mV at ss, 1.235 V, -40 C), within the 20 mV budget. With 0.9 mV offsets in all three CDBAs LP moves by up to -27.8 mV, past 20 mV at the five -40 C points and at -19.97 mV at ss, 1.235 V, 27 C. The cells' own offset sigma of 4.2 to 4.5 mV is five times that.
- X common mode. -64 to +64 mV from Vcm. It passes the +55 mV end of the range over which the CMRR is measured at ss, 1.235 V, 27 C (+58) and 85 C (+64), and stays within the -70 mV end.
- Rx at 1 MHz. 111 to 258 ohm at the summer and 195 to 420 ohm at the integrators, 120 and 286 ohm at ss, 1.235 V, -40 C, against 50 ohm.
- Settling. HP moves by 0.064 mV or less from 1.9 to 2 us after the step at every point.
- Damping, CMRR and Rz are cell figures, in the limits table above.

The peaks at the integrators' X terminals are 0.85 to 6.0 uA, largest at ss, 1.235 V, -40 C, where the cell's X range within 1% is 2.6 uA, 0.44 times the peak. The summer's peaks are 0.26 to 3.3 uA. The buffers carry 17.8 to 26.3 uA at HP, 15.4 to 23.8 uA at BP and 6.7 to 14.5 uA at LP.

### Noise fallbacks

The plan's noise fallbacks ran at the three points past the limit, in its order: a quieter sensor and BP buffer, then a smaller r at the summer's G1 and G5, then C towards 15 pF. G4 cannot run at a larger dV than the f0 quads while it is tied to them in this loop, so it is not among them.

| Attempt | Point | Noise (uVrms) | Quads / CDBA1 / CDBA2 / CDBA3 | HD3 / HD2 (dBc) | Current at rest (uA) | f0 at Va = VDD (MHz) |
|---|---|---|---|---|---|---|
| committed schematics | ff, 1.365 V, 27 C | 208.5 | 103.9 / 125.8 / 100.7 / 81.9 | -40.5 / -47.1 | 218.6 | 3.186 |
| committed schematics | ff, 1.365 V, 85 C | 229.4 | 109.2 / 139.8 / 114.0 / 90.0 | -39.8 / -35.6 | 220.1 | 2.532 |
| committed schematics | fs, 85 C | 211.3 | 97.3 / 137.7 / 101.2 / 77.0 | -45.9 / -44.3 | 219.3 | 1.880 |
| summer's sensor at 90 uA with 64 pair fingers, integrators' buffers at 16 uA | ff, 1.365 V, 27 C | 199.8 | 103.5 / 114.3 / 97.8 / 80.9 | -40.6 / -46.4 | 244.6 | 3.229 |
| the same | ff, 1.365 V, 85 C | 219.6 | 108.8 / 127.7 / 110.4 / 88.7 | -38.8 / -34.8 | 246.3 | 2.570 |
| the same | fs, 85 C | 202.1 | 96.8 / 127.8 / 97.2 / 75.2 | -46.3 / -44.6 | 245.5 | 1.894 |
| G1 and G5 of 4 fingers (larger dV, smaller r) | ff, 1.365 V, 27 C | 198.5 | 99.2 / 112.5 / 100.7 / 82.0 | -40.2 / -41.8 | 218.6 | 3.189 |
| the same | ff, 1.365 V, 85 C | 219.2 | 104.7 / 126.2 / 114.0 / 90.1 | -39.4 / -34.5 | 220.1 | 2.536 |
| the same | fs, 85 C | 201.0 | 93.2 / 124.7 / 101.0 / 76.8 | -46.2 / -42.7 | 219.3 | 1.878 |
| C1 and C2 at 15 pF | ff, 1.365 V, 27 C | 170.1 | 81.5 / 105.0 / 82.6 / 66.4 | -42.9 / -42.6 | 218.6 | 2.679 |
| the same | ff, 1.365 V, 85 C | 189.8 | 86.6 / 118.7 / 94.4 / 74.0 | -39.2 / -42.7 | 220.1 | 2.095 |
| the same | fs, 85 C | no row | | | | |
| G1 and G5 of 4 fingers and C at 15 pF | ff, 1.365 V, 27 C | 162.4 | 78.2 / 95.1 / 82.5 / 66.3 | -43.0 / -41.3 | 218.6 | 2.679 |
| the same | ff, 1.365 V, 85 C | 182.0 | 83.4 / 108.5 / 94.4 / 73.9 | -39.4 / -40.1 | 220.1 | 2.092 |
| the same | fs, 85 C | 171.2 | 74.9 / 109.5 / 86.1 / 65.1 | -48.7 / -42.6 | 219.3 | 1.271 |

The quieter sensor and BP buffer take 8.7 to 9.8 uVrms off for 26 uA more, and the smaller r of G1 and G5 10.0 to 10.3 uVrms for no current. Neither meets the limit at ff, 1.365 V, 85 C or at fs, 85 C, and both just meet it at ff, 1.365 V, 27 C. C at 15 pF meets it at both ff points (170.1 and 189.8 uVrms), and its calibration at fs, 85 C stopped without a row (`sizing/tables/cdba_loop_failed.csv`). A probe of that search, at dV_f0 = 0.256 V, gave a BP response with no bandpass peak, flat at about -25 dB from 30 kHz to 3 MHz and rising to -14 dB at 1 kHz, so the fit started at the low end of the sweep and its band left the wide sweep too. The loop does not work at that probe, and why was not traced. Earlier, on the phase zero, the same search stopped at the same point when a half-power point left the sweep. With the smaller r as well, all three points meet the limit, at 162.4 to 182.0 uVrms, and none meets the 150 uVrms target. HD3 is not moved past its limit by any attempt. With C at 15 pF and W kept, f0 at the top of the control falls to 1.271 MHz at fs, 85 C, which shows the loss of reach that the sizing issue has to avoid by scaling W with C.

We keep the committed schematics and C of 11.16 pF for now. C at 15 pF changes the sizing point of `sizing/params.tcl`, and with it the MiM array, the quads' dV and the ideal loop's tables, so it is a change of the sizing study and not of the CDBA, and the noise limit stays open with its best figure of 182.0 uVrms at ff, 1.365 V, 85 C until that change is made and run at all 15 points.

### Start-up

`benches/cdba_loop.sp` with startup set ramps the supply, Vcm, the bias currents and the gate controls from zero over 10 us with every node at zero, at the controls that the design row calibrated at the point, and runs to 20 ms with steps of at most 1 us. A run of 10 ns steps gave the same levels and current at 100 us to five digits (tt, 27 C, on the netlists before the 2 pF change). `sizing/cdba_loop.tcl` compares HP, BP and LP at 100 us and over the last 2 ms with the operating point of the report, and the supply current at the end with the rest current.

| Point | HP, BP, LP at 100 us (mV from Vcm) | Largest distance from the operating point, at 100 us / at the end | Supply current at 100 us / at the end / at rest (uA) | Levels reached | Current settled |
|---|---|---|---|---|---|
| ss, 1.235 V, -40 C | 3.80, 3.62, -12.46 | 2.6 uV / 2.6 uV | 186.5 / 186.6 / 196.8 | yes | no |
| ff, 1.365 V, 85 C | -3.25, -3.12, 11.58 | 1.2 uV / 0.02 uV | 229.0 / 220.1 / 220.1 | yes | yes |

The outputs reach their DC levels within 100 us at both points, and nothing latches on the second operating point. The supply current does not settle at ss, 1.235 V, -40 C: it stays 10.2 uA below the operating point's value for the whole 20 ms. At ff, 1.365 V, 85 C it starts 8.9 uA above and settles. The class-AB pull-ups of the buffers take their gate bias through the reverse-biased PMOS devices MR1 and MR2, whose resistance is far too high for the node to follow the supply ramp, so the pull-ups' rest current after start-up depends on the charge that the ramp leaves on their 1 pF, and recovers only as fast as those devices leak. At tt, 27 C with the earlier netlists the current was 281 uA at 100 us and 228 uA after 20 ms against 217.6 uA at rest. A start-up reset of that node, or a lower resistance in its bias, is the fix; neither is built.

### Distortion

These probes were made on the controls of the earlier table, calibrated on the phase zero, where HD3 was -42.8 dBc at this point, and they were not rerun on the fitted reading, which gives -39.8 dBc here. At ff, 1.365 V, 85 C we probed the loop deck of those controls with one change at a time, most without recalibration (one ngspice run each, on copies of the netlists from before the integrators' follower drain had 2 pF, not committed). BP's HD3 (-43.1 dBc there) comes in from HP. The X2 differential current, which G2 feeds from HP, had HD3 of -31.2 dBc, as HP itself (-31.0 dBc, against -40.9 dBc in the ideal loop). At Z1 the summer's follower MF (40 fingers of 4 x 4 um) draws a gate current whose third harmonic (0.100 uA) is close to the summer's whole X current at 3 f0 (0.128 uA). MF's drain-source voltage swings from 70 to 325 mV over the cycle, so it likely leaves saturation near the top of the swing, though its region was not read.

| Change at ff, 1.365 V, 85 C | HD3 at BP (dBc) |
|---|---|
| none | -43.1 |
| X common mode of all three CDBAs held at its rest level (AC) | -41.7 |
| CDBA2's Z current taken from its X currents, or its Z mirror made ideal | -45.0, -43.2 |
| MF's gate driven from an ideal copy of Z in the summer | -43.7 |
| the same in all three CDBAs, tone scaled to 100 mV at BP | -47.4 |
| and all three buffer outputs taken out of the loop | -51.5 |
| MS at L = 1 um in every cell | -43.3 |

The buffers' followers therefore account for about 8 of the 15 dB between the transistor loop and the ideal loop's -58 dBc. The distortion is spread over all three buffers, which is why one buffer at a time with more bias made no difference in the earlier probes (Choices). The remaining 5 to 6 dB is not traced, and the last two probes ran 10 to 17 kHz above f0 at Q = 0.725. The buffer needs MF to stay saturated over the swing, for example with a level shift between MF's drain and MS's gate, or a much smaller gate. That change is not made, and HD3 stays open.

### Operating point

The loop has a second operating point with HP near ground. From the cells' own levels as nodesets no one stepping method reached the working point at every run, so `sizing/cdba_loop.tcl` writes nodesets for every CDBA node from the cells' operating points at the corner, and each loop run first finds its working point in a run of its own (direct steps, then source stepping, then gmin stepping first, while HP is more than 50 mV from Vcm). That run starts from the last working solution at the point, and from the cells' levels where that fails. The run that follows starts from its solution, and every run is checked for HP within 50 mV of Vcm. The loop runs accept the same singular-matrix messages inside the CDBAs' resistors as `benches/cdba_op.sp` (`cdba::tolerated`).

## Hand checks

`checks/hand_cdba.tcl` runs in `make checks` and compares these figures with a hand calculation or a second simulation, each within 30%, at tt, 27 C unless the row names another point:

| Figure | Simulated | Hand | Ratio | How |
|---|---|---|---|---|
| Summer's sensing path noise at BP | 96.5 uVrms | 86.5 uVrms | 1.12 | e_x of the sensing devices from `benches/cdba_ex.sp` (10.4 nV/rtHz), times r SUM(G)/G5 (394.4 and 50.0 uS from `benches/cdba_rsg.sp`), times sqrt(pi/2 f0/Q), against the same devices' share in the loop's noise summary |
| Rx at Xp at 1 MHz | 137.0 ohm | 133.3 ohm | 1.03 | open-loop Rx of 1943 ohm over the return difference of the X loop (gain 14.1 at -62.8 degrees at 1 MHz), from the loop broken at the X devices' gates with replicas that keep the gates' load on the sensor; against `benches/cdba_ac.sp` |
| Summer's X loop damping | 0.927 | 1 | 0.93 | the step figure of `make cdba` against the damping of a two-pole loop with the broken loop's phase margin (81.3 degrees at 15.8 MHz, so 1.27), capped at 1 as the step's figure is where it does not overshoot; both say that the loop is damped past 0.9, which the step figure resolves only coarsely |
| Xp - Xn offset sigma, summer | 4.21 mV | 4.00 mV | 1.05 | 20 mismatch seeds of `make cdba`, against the sum in power over the matched pairs of the offset that 1 mV at one side's gates or 1% on one side's resistor gives at the operating point, times the sigma of that pair's difference from the kit's coefficients (`models_global.spice`) |
| Xp - Xn offset sigma, integrator | 4.50 mV | 5.12 mV | 0.88 | the same |
| Fitted f0 of the loop | 500.0 kHz | 472.4 kHz | 1.058 | the loop's sympy model (481.7 kHz, Q 0.683, from the quads' conductances at its operating point) with the integrators at the cell's current gain times buffer gain and C + Cz, and the summer's Z node at G + s (1 pF + its Cz), its BP magnitude fitted as the loop's is; against `sizing/tables/cdba_loop.csv` |
| Fitted Q of the loop | 0.7053 | 0.6875 | 1.026 | the same |
| The same at ff, 1.365 V, 85 C | 500.0 kHz, 0.7043 | 476.7 kHz, 0.6897 | 1.049, 1.021 | the same |
| Three CDBAs' supply current at rest | 217.6 uA | 217.6 uA | 1.000 | the summer and twice the integrator of `make cdba`, against the loop (220.1 against 220.4 uA at ff, 1.365 V, 85 C) |
| Noise at BP in the loop | 174.6 uVrms | 151.9 uVrms | 1.15 | each CDBA's Z current density and buffer output density of `make cdba` (5 kHz and 500 kHz, taken as white plus 1/f) through the loop's transfer functions with ideal CDBAs: with G = w0 (C + Cz), G5 = G/Q and the summer's Z node at G + s Cz1 (1 pF and its Cz), D = Y4 C'² s² + G G5 C' s + G³, a current at Z1, Z2, Z3 reaches BP as G C' s/D, Y4 C' s/D and G²/D, and a voltage at O1, O2, O3 as G C' Cz1 s²/D, Y4 C'² s²/D and G² C' s/D, integrated from 10 kHz to 10 MHz; against `sizing/tables/cdba_loop.csv` |

The hand model of the loop's f0 puts it 1.9% below the sympy model at tt, 27 C, with -6.3 degrees at f0, while the loop lies 3.8% above it with -10.7 degrees (-7.9 and -12.8 degrees at ff, 1.365 V, 85 C). The plate and the cells' figures thus explain about 60% of the excess phase, and the rest of it, with the 5% to 6% of f0 that follows, is not traced; the summer's X loop and its buffer are the parts that the hand model leaves ideal. The current gain alone would move f0 the other way.

The cell benches hold Z and load X with the quads that meet it in the loop, so their densities carry the quads' noise once each. The hand noise is 13% low, about what the 1/f fit through two points and the cell benches' gate voltages (from the ideal loop, 2.4% above those of the calibrated transistor loop at tt, 27 C) leave. A check at 30% catches a factor of two in either direction. Without the replicas the broken loop's gain read 17.5 at -54.4 degrees and the hand Rx 105.1 ohm, 1.30 times low. The offset sum leaves out the resistors' heads and the quads' mismatch, and 20 seeds know a sigma to about 16%.

## Finger leaves

The leaf library holds only nfet and pfet fingers of W = 1 um, L = 4 um. The CDBA needs these fingers besides, each with its dummies, before it can be laid out:

| Device | Finger (W x L um) | Used in |
|---|---|---|
| nfet | 1 x 0.5 | cascodes M3, M4, replica MRC |
| nfet | 4 x 1 | X devices M7, M8 |
| nfet | 1.5 x 1 | X copies M7S, M8S |
| nfet | 4 x 0.5 | buffer pull-down MS |
| nfet | 4 x 4 in an isolated p-well | buffer follower MF, body at O |
| pfet | 1 x 2 | bias MB2, MRS |
| pfet | 4 x 2 | tail M0, mirror M9, M10, buffer bias MBF |
| pfet | 4 x 1 | pair M1, M2 |
| pfet | 1 x 1 | loads M5, M6, MKS, MKM, MEB |
| pfet | 4 x 0.5 | pull-up MU, MUD |
| pfet | 0.42 x 1 | pseudo-resistor MR1, MR2 |

The resistors need a res_xhigh_po segment leaf of W = 0.69 um, whose length differs between resistors (2.7 to 18.7 um), and the plates a MiM leaf of several sizes. None of them is drawn.

## Benches

`make cdba` runs the cell benches at the 15 points (the five locked corners, each at -40, 27 and 85 C) for both variants, one ngspice worker a point, and writes `sizing/tables/cdba.csv` and `sizing/tables/cdba_limits.csv` through `checks/cdba.tcl`. Each point loads the cell with the quads that meet each terminal in the biquad, at the gate voltages that the loop study calibrated there (`sizing/tables/loop.csv`): the summer's X with G1, G4, G5 and G6 and its O with G2 and G4, an integrator's X with G2 and its O with G3 and G5, the BP case. A servo holds O at Vcm through the Z source and another holds the X common mode at Vcm, both open at every AC and transient frequency.

| Bench | Figures |
|---|---|
| `benches/cdba_op.sp` | operating point, checked and handed to the others as nodesets |
| `benches/cdba_ac.sp` | Rx (Xp - Xn per ampere into one X, 1 kHz to 1 MHz), current gains, Rz at 1 kHz, Cz at 1 MHz, buffer gain, Rout, CMRR and the Z current of a common-mode X current at Vcm - 70 mV, Vcm and Vcm + 55 mV, at 500 kHz and 1.5 MHz |
| `benches/cdba_dc.sp` | Z current against a slow ramp of differential X current, for the X range within 1% of linear |
| `benches/cdba_tran.sp` | X loop step (0.5 uA differential), O under a load current tone of 1.5 times its loop peak, supply current under a 100 mV tone at O |
| `benches/cdba_noise.sp` | densities of the Z current, of Xp - Xn and of O, at 5 kHz and 500 kHz |

The noise runs take the cells' noise views. ngspice gives the res_xhigh_po body no thermal noise, because its value is an expression in v(), so `sizing/cdba.tcl` adds beside each segment a resistor of the body's value and a VCCS that cancels its conductance. Every CDBA bench and the loop bench run on these views.

The operating point is the weak part of these benches. Direct Newton steps from the nodesets overflow the res_xhigh_po body expression at some corners, gmin stepping did not end at sf, -40 C, and source stepping has a second solution with the sensor's tail and the X devices off, which an AC analysis that solved its own operating point again found at sf, -40 C. So `benches/cdba_op.sp` alone of the cell benches runs with source stepping, its two messages are accepted there and in the loop runs only (see In the loop), its solution must show O and the X common mode within 1 mV of Vcm and current in the X devices and the tail, and every other cell bench starts from it as nodesets and runs without accepted messages.
