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

The buffer is a flipped voltage follower: an NMOS follower with its body at O (10 fingers of 4 x 1 um in the summer, 40 of 4 x 4 um in the integrators), biased from VDD, whose drain drives an NMOS pull-down at O. A MiM plate from the follower's drain to ground (1 pF in the summer, 2 pF in the integrators) compensates its loop. A PMOS pull-up at O is driven from the follower's drain through 1 pF, and its rest current is set from a replica diode through two reverse-biased PMOS devices, so it adds current where O must source more than its bias.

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
| Buffer follower | MF nfet, body at O; MBF pfet (4 x 2) | MF 10 x (4 x 1); MBF 5 fingers, 10 uA | MF 40 x (4 x 4); MBF 6 fingers, 12 uA |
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

`make cdba-loop` (`sizing/cdba_loop.tcl`) puts both variants into the loop bench (`benches/cdba_loop.sp`) with the sized quads and calibrates the fitted f0 to 500 kHz and the fitted Q to 0.707 through `sizing/loop.tcl -cdba -tied` at each of the 15 points, with the control voltages from the bench's sources (`doc/sizing_loop.md`, Method, and `doc/analysis.md`, f0 and Q measurement). It then runs the noise fallbacks at every point where the committed schematics pass the 200 uVrms noise limit, and a start-up from zero supply at ss, 1.235 V, -40 C and 85 C and at ff, 1.365 V, 85 C. The summer has 1 pF of MiM at Z1 (`cells/cdba_compensation.spice`, from `sizing/cdba_params.tcl`), and Y is not in the loop (Summer's G4 loop, below). The tables are `sizing/tables/cdba_loop.csv` and `sizing/tables/cdba_startup.csv`, both generated. CI reruns the point at tt, 27 C (`make cdba-loop-check`), compares every column with the committed row and reads the rerun's response a second way (`doc/analysis.md`, Second reading of the fit).

The tables of this commit were written by one run of `tclsh sizing/cdba_loop.tcl 7`, 83 minutes long with seven workers, and its start-up table by `tclsh sizing/cdba_loop.tcl -startups 3`. A design point takes about 20 to 30 minutes, most of it the 2 us summer step of 0.1 ns steps.

Each row holds the fitted f0 and Q with the fit's rms error, the peak reading, the phase at f0 and the phase zero, the gates' verdict (`reading`), f0 and Q of the sympy model with ideal CDBAs on the quads' conductances at the operating point, the integrator cell's current gain at the point from `sizing/tables/cdba.csv` and the model's f0 scaled by it, the fitted f0 with Va of the f0 quads at the supply and G4 on its calibrated tap, the noise at BP from 10 kHz to 10 MHz with its split between the quads, the three CDBAs and the bench's bias replica, HD3 and HD2 at 100 mV peak BP with the number of transients that the tone took, the supply current of the three CDBAs at rest and under the tone, the peak excursion of HP and LP from Vcm, the DC levels of HP, BP and LP at rest and with 0.9 mV offsets in all three CDBAs, the X common mode of each CDBA under the tone, Rx at 1 MHz in the loop (Xp - Xn over the Xp - Xn current of each CDBA, under the bench's AC input), the movement of HP from 1.9 to 2 us after a 10 mV input step, and the summer's G4 loop (Summer's G4 loop, below).

| Corner | T (C) | Noise (uVrms) | HD3 / HD2 (dBc) | Current at rest / tone (uA) | HP / LP peak (mV) | HP, BP, LP at rest (mV) | LP with 0.9 mV offsets (mV) | X common mode (mV) | Rx at 1 MHz, summer / integrators (ohm) |
|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 154.6 | -46.4 / -41.5 | 215.8 / 215.9 | 159.2 / 94.9 | 2.0, 1.9, -6.7 | -24.2 | -48 to +45 | 113 / 195 |
| tt | 27 | 171.2 | -52.0 / -38.7 | 217.7 / 217.7 | 133.8 / 89.8 | 0.3, 0.3, -1.1 | -16.0 | -49 to +46 | 156 / 271 |
| tt | 85 | 186.6 | -45.5 / -36.1 | 219.1 / 219.1 | 126.9 / 86.3 | -0.9, -0.9, 3.2 | -10.3 | -52 to +45 | 205 / 355 |
| ss, 1.235 V | -40 | 140.4 | -48.6 / -43.3 | 196.9 / 197.0 | 150.3 / 102.6 | 3.8, 3.6, -12.8 | -28.1 | -34 to +43 | 120 / 286 |
| ss, 1.235 V | 27 | 152.4 | -55.7 / -42.5 | 210.1 / 210.2 | 130.0 / 97.1 | 2.1, 2.0, -7.3 | -20.3 | -33 to +58 | 159 / 287 |
| ss, 1.235 V | 85 | 166.7 | -49.3 / -39.8 | 214.9 / 215.0 | 124.6 / 92.7 | 0.9, 0.9, -3.3 | -15.3 | -35 to +63 | 202 / 351 |
| ff, 1.365 V | -40 | 185.1 | -43.2 / -43.4 | 217.3 / 217.4 | 172.8 / 88.0 | 0.0, 0.0, -0.1 | -20.7 | -58 to +29 | 128 / 212 |
| ff, 1.365 V | 27 | 203.8 | -48.0 / -36.1 | 218.7 / 218.7 | 135.9 / 89.3 | -1.7, -1.6, 5.8 | -11.3 | -60 to +28 | 176 / 299 |
| ff, 1.365 V | 85 | 222.7 | -41.0 / -32.6 | 220.2 / 220.1 | 126.6 / 92.9 | -3.2, -3.1, 11.0 | -4.3 | -63 to +26 | 236 / 401 |
| sf | -40 | 154.5 | -45.2 / -43.6 | 209.2 / 209.5 | 163.6 / 97.9 | 2.7, 2.6, -9.3 | -26.9 | -48 to +34 | 116 / 213 |
| sf | 27 | 167.5 | -46.3 / -36.3 | 216.0 / 216.0 | 135.1 / 92.5 | 1.1, 1.1, -3.8 | -18.7 | -50 to +40 | 153 / 267 |
| sf | 85 | 180.8 | -37.9 / -31.1 | 218.4 / 218.4 | 127.4 / 87.4 | -0.0, -0.0, 0.2 | -13.2 | -54 to +42 | 195 / 339 |
| fs | -40 | 158.7 | -47.3 / -41.3 | 216.1 / 216.2 | 156.2 / 92.5 | 1.1, 1.1, -3.9 | -21.4 | -47 to +51 | 119 / 206 |
| fs | 27 | 177.4 | -55.0 / -40.0 | 217.7 / 217.7 | 132.1 / 86.5 | -0.6, -0.6, 2.1 | -12.7 | -48 to +50 | 169 / 292 |
| fs | 85 | 206.3 | -51.9 / -39.1 | 219.4 / 219.2 | 124.9 / 92.2 | -2.4, -2.3, 8.3 | -5.2 | -51 to +46 | 262 / 420 |

The reading of the response at the final controls. The peak column gives the peak reading's f0 and its Q, the model column the sympy model's f0 and Q, and the last f0 column the fitted f0 (and its fit error in dB) with Va of the f0 quads at the supply.

| Corner | T (C) | dV_f0 / dV_Q (V) | f0 (kHz) / Q | Fit error (dB) | Peak (kHz) / Q | Phase at f0 (deg) | Phase zero (kHz) | Model (kHz) / Q | Integrator gain | Model times gain (kHz) | f0 at Va = VDD (MHz) | BP fundamental (mV) and transients | Reading |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 0.0975 / 0.0953 | 500.00 / 0.7080 | 0.0013 | 500.4 / 0.7155 | -9.3 | 450 | 482.1 / 0.6822 | 0.9392 | 452.8 | 3.250 (0.055) | 99.64 (2) | peak Q 0.71551 is +1.06% from the fit's 0.70802 (limit 1%) |
| tt | 27 | 0.1422 / 0.1390 | 499.67 / 0.7070 | 0.0012 | 500.1 / 0.7142 | -10.0 | 447 | 486.0 / 0.6824 | 0.9362 | 455.0 | 2.470 (0.112) | 99.97 (2) | peak Q 0.71424 is +1.02% from the fit's 0.70702 (limit 1%) |
| tt | 85 | 0.1842 / 0.1810 | 500.02 / 0.7036 | 0.0012 | 500.4 / 0.7106 | -10.6 | 444 | 489.5 / 0.6787 | 0.9336 | 457.0 | 1.991 (0.194) | 99.98 (2) | ok |
| ss, 1.235 V | -40 | 0.1168 / 0.1136 | 499.67 / 0.7070 | 0.0012 | 500.1 / 0.7138 | -8.7 | 453 | 477.3 / 0.6846 | 0.9374 | 447.4 | 2.261 (0.237) | 99.82 (2) | ok |
| ss, 1.235 V | 27 | 0.1708 / 0.1669 | 500.02 / 0.7045 | 0.0011 | 500.4 / 0.7111 | -9.2 | 450 | 478.0 / 0.6817 | 0.9386 | 448.6 | 1.642 (0.074) | 99.98 (2) | ok |
| ss, 1.235 V | 85 | 0.2220 / 0.2177 | 500.02 / 0.7038 | 0.0011 | 500.4 / 0.7106 | -10.0 | 447 | 481.2 / 0.6789 | 0.9367 | 450.7 | 1.253 (0.021) | 100.47 (1) | ok |
| ff, 1.365 V | -40 | 0.0821 / 0.0799 | 500.00 / 0.7086 | 0.0013 | 500.4 / 0.7161 | -9.9 | 447 | 494.2 / 0.6856 | 0.9352 | 462.2 | 4.282 (0.015) | 100.16 (3) | peak Q 0.71606 is +1.05% from the fit's 0.70861 (limit 1%) |
| ff, 1.365 V | 27 | 0.1198 / 0.1164 | 500.00 / 0.7082 | 0.0012 | 500.4 / 0.7152 | -10.4 | 445 | 494.7 / 0.6835 | 0.9326 | 461.3 | 3.197 (0.025) | 99.92 (2) | ok |
| ff, 1.365 V | 85 | 0.1559 / 0.1513 | 500.00 / 0.7085 | 0.0011 | 500.4 / 0.7150 | -11.1 | 442 | 498.5 / 0.6818 | 0.9302 | 463.6 | 2.578 (0.033) | 99.92 (2) | ok |
| sf | -40 | 0.0977 / 0.0955 | 500.00 / 0.7081 | 0.0011 | 500.4 / 0.7147 | -8.8 | 452 | 489.9 / 0.6832 | 0.9371 | 459.1 | 3.423 (0.041) | 100.08 (3) | ok |
| sf | 27 | 0.1422 / 0.1392 | 499.53 / 0.7070 | 0.0011 | 499.9 / 0.7137 | -9.7 | 448 | 490.6 / 0.6814 | 0.9350 | 458.7 | 2.614 (0.089) | 99.94 (2) | ok |
| sf | 85 | 0.1850 / 0.1813 | 500.00 / 0.7084 | 0.0012 | 500.4 / 0.7152 | -10.4 | 445 | 496.4 / 0.6807 | 0.9327 | 463.0 | 2.092 (0.159) | 99.91 (2) | ok |
| fs | -40 | 0.0977 / 0.0955 | 499.57 / 0.7070 | 0.0014 | 500.0 / 0.7150 | -9.6 | 448 | 478.1 / 0.6822 | 0.9396 | 449.2 | 3.030 (0.070) | 99.75 (2) | peak Q 0.71503 is +1.13% from the fit's 0.70703 (limit 1%) |
| fs | 27 | 0.1428 / 0.1399 | 500.02 / 0.7045 | 0.0013 | 500.4 / 0.7120 | -10.2 | 446 | 483.5 / 0.6812 | 0.9365 | 452.9 | 2.307 (0.143) | 99.98 (2) | peak Q 0.71202 is +1.07% from the fit's 0.70446 (limit 1%) |
| fs | 85 | 0.1850 / 0.1809 | 500.01 / 0.7055 | 0.0010 | 500.4 / 0.7118 | -11.0 | 442 | 485.7 / 0.6800 | 0.9327 | 453.0 | 1.850 (0.161) | 99.99 (2) | ok |

- Reading. The fit is within 0.0014 dB and the peak within 0.09% of the fitted f0 at every point, but the peak's Q lies 0.9% to 1.1% above the fitted Q, past the 1% gate at tt, -40 C and 27 C, ff, 1.365 V, -40 C and fs, -40 C and 27 C, so those rows' f0 and Q are not read within the gates (`reading`). The phase at f0 is -8.7 to -11.1 degrees, against 1 degree, and the phase zero lies 9.4% to 11.6% below the fitted f0. The earlier table of this loop was calibrated on the phase zero, so its f0 was 13% high (DR26).
- Model agreement. The fitted f0 lies 0.3% to 4.7% above the sympy model of the same quads' conductances with ideal CDBAs, and Q 3.3% to 4.1% above it. The integrators' current gain of 0.930 to 0.940 alone would put f0 7% to 10% below the fit, so the summer's G4 loop with its plate and the excess phase more than make up for it. `checks/hand_cdba.tcl` (Hand checks below) gives the part that the plate and the cells' figures explain. The plan gives all CDBA errors together 2% (DR30), which this loop misses at every point.
- Reach. With Va of the f0 quads at the supply the loop oscillates after a step, so the column "f0 at Va = VDD" is an AC reading and not a reach. That reading is 1.253 MHz at ss, 1.235 V, 85 C, above the 1 MHz of the range row, and 1.64 to 4.28 MHz elsewhere (DR22). The fit there is unjudged; its error reaches 0.237 dB, and its Q reaches 3.1 to 26.0 at ss, 1.235 V, -40 C, tt, 27 C and 85 C, sf, 85 C and fs, 27 C and 85 C, where the G4 loop's pole pair comes close to the band as the f0 quads' conductance rises.
- Tone. BP's fundamental is 99.64 to 100.47 mV at every point, after one to three transients.
- Noise. 140.4 to 222.7 uVrms. The 200 uVrms limit is passed at ff, 1.365 V, 27 C (203.8) and 85 C (222.7) and at fs, 85 C (206.3), and the 150 uVrms target is met at ss, 1.235 V, -40 C alone. The split is in `doc/sizing_budget.md`.
- HD3. -55.7 to -37.9 dBc. The -45 dBc limit is passed at three points, ff, 1.365 V at -40 C (-43.2) and 85 C (-41.0) and sf, 85 C (-37.9), and the -50 dBc target is met at tt, 27 C, ss, 1.235 V, 27 C, and fs, 27 C and 85 C. With the summer's follower at 40 x (4 x 4) um the same loop gave -49.9 to -39.2 dBc, past the limit at nine points; sf, 85 C is the one point that got worse (-43.1 dBc then).
- Current. The three CDBAs take 196.9 to 220.2 uA at rest, past 210 uA at 13 points, and within 0.3 uA of that under the tone. The whole shaper with the estimates of `doc/sizing_budget.md` takes 225.0 to 244.1 uA under the tone.
- Headroom. HP peaks at 124.6 to 172.8 mV from Vcm, past the 120 mV headroom at every point and by most at -40 C. LP stays within 102.6 mV.
- DC levels. At rest HP, BP and LP sit within 12.8 mV of Vcm (LP at -12.8 mV at ss, 1.235 V, -40 C), within the 20 mV budget. With 0.9 mV offsets in all three CDBAs LP moves by up to -28.1 mV, past 20 mV at the five -40 C points and at ss, 1.235 V, 27 C (-20.3 mV). The cells' own offset sigma of 3.6 to 4.5 mV is four to five times that.
- X common mode. -63 to +63 mV from Vcm. It passes the +55 mV end of the range over which the CMRR is measured at ss, 1.235 V, 27 C (+58) and 85 C (+63), and stays within the -70 mV end.
- Rx at 1 MHz. 113 to 262 ohm at the summer and 195 to 420 ohm at the integrators, 120 and 286 ohm at ss, 1.235 V, -40 C, against 50 ohm.
- Settling. HP moves by 0.058 mV or less from 1.9 to 2 us after the step at every point.
- Damping, CMRR and Rz are cell figures, in the limits table above.

The peaks at the integrators' X terminals are 0.87 to 6.0 uA, largest at ss, 1.235 V, -40 C, where the cell's X range within 1% is 2.6 uA, 0.44 times the peak. The summer's peaks are 0.27 to 3.3 uA. The buffers carry 17.4 to 26.2 uA at HP, 16.0 to 23.9 uA at BP and 7.0 to 14.8 uA at LP.

### Summer's G4 loop

The summer's Z1 integrates the difference of its X currents on its own Cz and the 1 pF plate of `cells/cdba_compensation.spice`, and G4 from HP closes the loop that sets HP. The loop bench reads this loop from HP over the summer's ideal output (G1 Vin - G5 BP - G6 LP)/G4, with the quads' conductances at the operating point. In AC the ratio is the G4 loop's closed-loop response with every other loop of the biquad closed, and `ac::poles` fits it from 0.5 to 30 MHz with a pole pair, a real pole and two zeros (Levy's linear start and 20 rounds reweighted by the last denominator). `ac::pair` takes the complex pair of least magnitude, or the two slowest real poles where there is none, and its damping is below zero for a pair in the right half plane. In the report's summer step the same ratio gives the overshoot: the largest excess of HP over the ideal output in the first 200 ns after the 10 mV step, per the ideal output's step. Two more runs per point hold G4 and the Q quads on their calibrated taps and put the f0 quads at code 0's tap (330 of G4's 800 units, `sizing/tables/dac_f0.csv`) and at Va = VDD, the two ends of the f0 control.

We judge the damping at both ends against 0.6 (the plan) and the report's overshoot against 10%, which is what a pole pair alone at a damping of 0.6 gives (9.5%). A fit error past 0.10 of the response's rms fails the reading (`g4_reading`). The overshoot at the ends is recorded and not judged, because at Va = VDD the biquad itself oscillates, so the ratio's error follows the biquad's ringing and not only the G4 loop.

| Corner | T (C) | Code 0: pair (MHz) / damping | Calibrated | Va = VDD | Fit error, code 0 / calibrated / VDD | Overshoot, code 0 / report / VDD (%) | HP settling 1.9 to 2 us (mV) | Reading |
|---|---|---|---|---|---|---|---|---|
| tt | -40 | 7.41 / 0.776 | 7.45 / 0.766 | 6.75 / 0.619 | 0.045, 0.046, 0.096 | 5.4, 14.1, 121.3 | 0.053 | ok |
| tt | 27 | 6.80 / 0.708 | 6.79 / 0.690 | 6.56 / 0.617 | 0.039, 0.040, 0.051 | 7.0, 15.0, 74.2 | 0.055 | ok |
| tt | 85 | 6.43 / 0.651 | 6.42 / 0.629 | 6.37 / 0.577 | 0.034, 0.035, 0.037 | 9.2, 18.1, 54.6 | 0.057 | ok |
| ss, 1.235 V | -40 | 6.80 / 0.737 | 6.83 / 0.729 | 6.46 / 0.668 | 0.029, 0.031, 0.051 | 6.8, 15.8, 57.4 | 0.052 | ok |
| ss, 1.235 V | 27 | 6.77 / 0.709 | 6.68 / 0.686 | 6.47 / 0.640 | 0.023, 0.026, 0.032 | 8.5, 16.6, 38.7 | 0.051 | ok |
| ss, 1.235 V | 85 | 6.48 / 0.658 | 6.40 / 0.631 | 6.40 / 0.595 | 0.021, 0.025, 0.027 | 9.9, 18.7, 33.0 | 0.052 | ok |
| ff, 1.365 V | -40 | 7.87 / 0.775 | 7.95 / 0.763 | 6.32 / 0.537 | 0.057, 0.056, 0.172 | 5.6, 14.2, 255.2 | 0.056 | g4_high fit error 0.172 past 0.1 |
| ff, 1.365 V | 27 | 6.83 / 0.687 | 6.75 / 0.674 | 6.25 / 0.580 | 0.047, 0.050, 0.073 | 6.1, 15.2, 147.5 | 0.056 | ok |
| ff, 1.365 V | 85 | 6.42 / 0.622 | 6.29 / 0.607 | 6.06 / 0.550 | 0.040, 0.042, 0.044 | 9.4, 18.2, 100.1 | 0.058 | ok |
| sf | -40 | 7.24 / 0.761 | 7.32 / 0.753 | 6.64 / 0.627 | 0.034, 0.034, 0.108 | 5.4, 14.3, 140.1 | 0.053 | g4_high fit error 0.108 past 0.1 |
| sf | 27 | 6.96 / 0.713 | 6.96 / 0.697 | 6.65 / 0.621 | 0.033, 0.034, 0.049 | 6.7, 15.0, 83.0 | 0.054 | ok |
| sf | 85 | 6.65 / 0.661 | 6.67 / 0.641 | 6.55 / 0.584 | 0.030, 0.031, 0.033 | 8.8, 17.4, 58.7 | 0.056 | ok |
| fs | -40 | 7.18 / 0.770 | 7.18 / 0.755 | 6.64 / 0.619 | 0.056, 0.056, 0.091 | 5.7, 13.9, 105.4 | 0.054 | ok |
| fs | 27 | 6.53 / 0.693 | 6.51 / 0.673 | 6.34 / 0.607 | 0.044, 0.045, 0.053 | 7.6, 15.9, 66.0 | 0.055 | ok |
| fs | 85 | 6.13 / 0.601 | 6.23 / 0.573 | 6.08 / 0.525 | 0.038, 0.037, 0.036 | 11.4, 20.8, 52.5 | 0.057 | ok |

- Damping. 0.601 to 0.776 at code 0, 0.573 to 0.766 at the calibrated point and 0.525 to 0.668 at Va = VDD, below 0.6 at seven points there: every 85 C point, ff, 1.365 V at -40 C and 27 C. The least is at fs, 85 C. The pair sits at 6.1 to 7.9 MHz, lower at the high end, where the f0 quads' channel conductance loads X1 more.
- Overshoot. 13.9% to 20.8% after the report's step, past 10% at every point; the least is at fs, -40 C and the most at fs, 85 C. A pair alone at these dampings would overshoot by 2% to 11%, so the rest comes from the response's other poles and zeros, which the overshoot sees and the pair's damping does not.
- Settling. HP moves by 0.058 mV or less from 1.9 to 2 us after the step at every point, and the step ends without a cycle.
- Readings. The fit follows the response within 0.021 to 0.057 at code 0 and at the calibrated point; at Va = VDD it fails at ff, 1.365 V, -40 C (0.172) and sf, -40 C (0.108), where the biquad's own poles near 4 MHz enter the band.

The summer's follower MF was 40 fingers of 4 x 4 um, as in the integrators. A source follower with its source loaded by a capacitance has an input conductance of about -w^2 Cgs C/gm at its gate, and MF's gate is Z1, so it put a negative conductance on Z1 that grows with frequency (a probe with the loop broken at G4's input, on a copy that is not committed, showed it turning negative above a few MHz). With 10 fingers of 4 x 1 um the summer's Cz falls from 155 to 344 fF to 64 to 74 fF (`sizing/tables/cdba.csv`). At the points of `sizing/tables/g4_attempts.csv` below the G4 loop's damping at the calibrated point rises from 0.43 to 0.53 to 0.57 to 0.69 and the overshoot falls from 22% to 31% to 15% to 21%, and over the 15 points HD3 moved from -49.9 to -39.2 dBc to -55.7 to -37.9 dBc and the noise from 143.1 to 229.4 to 140.4 to 222.7 uVrms (the earlier table of this loop). The summer's buffer gain error rose to 2.91% (sf, 85 C), inside the G4 loop, which sets HP.

#### Y compensation

Y is not in the loop. `sizing/g4_attempts.tcl` (`make g4-attempts`) runs the G4 loop once at the calibrated controls of the loop table's design row, without a new calibration, at tt, 27 C, ss, 1.235 V, 85 C (the slow corner with the MiM high), ff, 1.365 V, 85 C and fs, 85 C, with one change to the summer or its compensation each. Its table is `sizing/tables/g4_attempts.csv`; f0, Q and the phase at f0 there are the uncalibrated BP reading at those controls.

| Attempt | Point | Pair (MHz) / damping | Fit error | Overshoot (%) | G4 loop's phase at 500 kHz (deg) | BP f0 (kHz) / Q / phase at f0 (deg) |
|---|---|---|---|---|---|---|
| committed: follower 10 x (4 x 1) um, 1 pF plate | tt, 27 C | 6.79 / 0.690 | 0.040 | 15 | -6.15 | 499.7 / 0.707 / -10.0 |
| the same | ss, 1.235 V, 85 C | 6.40 / 0.631 | 0.025 | 19 | -6.06 | 500.0 / 0.704 / -10.0 |
| the same | ff, 1.365 V, 85 C | 6.29 / 0.607 | 0.042 | 18 | -5.90 | 500.0 / 0.708 / -11.1 |
| the same | fs, 85 C | 6.23 / 0.573 | 0.037 | 21 | -5.98 | 500.0 / 0.706 / -11.0 |
| follower 40 x (4 x 4) um | tt, 27 C | 7.37 / 0.534 | 0.031 | 23 | -6.70 | 504.7 / 0.705 / -10.8 |
| the same | ss, 1.235 V, 85 C | 6.61 / 0.445 | 0.022 | 29 | -6.62 | 505.5 / 0.701 / -10.8 |
| the same | ff, 1.365 V, 85 C | 2.30 / 1.101 | 0.029 | -96 | -167.47 | no bandpass reading |
| the same | fs, 85 C | 6.11 / 0.432 | 0.028 | 31 | -6.55 | 505.6 / 0.702 / -11.9 |
| no plate | tt, 27 C | 31.85 / -0.117 | 0.425 | 1593 | -0.38 | 462.6 / 0.705 / -3.2 |
| the same | ss, 1.235 V, 85 C | 25.22 / -0.364 | 0.255 | 1451 | -0.38 | 462.9 / 0.703 / -3.3 |
| the same | ff, 1.365 V, 85 C | 20.22 / -0.277 | 0.396 | 1215 | -0.08 | 461.6 / 0.707 / -4.0 |
| the same | fs, 85 C | 23.35 / -0.294 | 0.338 | 1582 | -0.12 | 461.1 / 0.705 / -3.8 |
| no plate, Y 65 fF with 42 kohm | tt, 27 C | 29.47 / -0.206 | 0.338 | 1595 | -0.05 | 460.7 / 0.705 / -2.9 |
| the same | ss, 1.235 V, 85 C | 26.90 / -0.445 | 0.222 | 1439 | -0.05 | 461.0 / 0.703 / -3.0 |
| the same | ff, 1.365 V, 85 C | 21.49 / -0.279 | 0.347 | 1222 | 0.23 | 459.8 / 0.707 / -3.7 |
| the same | fs, 85 C | 20.67 / -0.351 | 0.342 | 1573 | 0.21 | 459.2 / 0.705 / -3.6 |
| no plate, X devices at three times their bias | tt, 27 C | 38.34 / 0.510 | 0.189 | 1564 | -0.41 | 462.5 / 0.708 / -3.3 |
| the same | ss, 1.235 V, 85 C | 28.22 / -0.257 | 0.342 | 1417 | -0.45 | 460.9 / 0.707 / -3.4 |
| the same | ff, 1.365 V, 85 C | 31.76 / 0.303 | 0.283 | 1193 | -0.47 | 460.8 / 0.709 / -4.1 |
| the same | fs, 85 C | 27.18 / -0.128 | 0.475 | 1574 | -0.44 | 459.5 / 0.707 / -3.9 |
| no plate, sensor loads at 50 fF | tt, 27 C | 29.88 / 0.190 | 0.193 | 1613 | -0.36 | 462.5 / 0.704 / -3.2 |
| the same | ss, 1.235 V, 85 C | 27.61 / 0.065 | 0.448 | 1484 | -0.37 | 462.8 / 0.703 / -3.3 |
| the same | ff, 1.365 V, 85 C | 24.88 / 0.141 | 0.263 | 1213 | -0.06 | 461.5 / 0.707 / -4.0 |
| the same | fs, 85 C | 22.59 / 0.125 | 0.277 | 1611 | -0.09 | 461.0 / 0.705 / -3.8 |
| plate and Y 1.07 pF with 60 kohm | tt, 27 C | 4.06 / 0.529 | 0.039 | 41 | -0.69 | 471.9 / 0.674 / -4.9 |
| the same | ss, 1.235 V, 85 C | 4.61 / 0.622 | 0.020 | 41 | -0.73 | 475.2 / 0.663 / -5.3 |
| the same | ff, 1.365 V, 85 C | 4.08 / 0.374 | 0.040 | 50 | -0.51 | 470.0 / 0.681 / -5.7 |
| the same | fs, 85 C | 3.98 / 0.455 | 0.040 | 48 | -0.55 | 471.7 / 0.672 / -5.7 |
| plate and Y 1.07 pF with 100 kohm | tt, 27 C | 4.77 / 0.535 | 0.074 | 33 | -0.89 | 479.0 / 0.654 / -5.7 |
| the same | ss, 1.235 V, 85 C | 5.31 / 0.683 | 0.027 | 34 | -1.08 | 485.0 / 0.639 / -6.4 |
| the same | ff, 1.365 V, 85 C | 4.05 / 0.483 | 0.060 | 41 | -0.60 | 474.7 / 0.666 / -6.1 |
| the same | fs, 85 C | 4.57 / 0.464 | 0.077 | 39 | -0.74 | 479.0 / 0.652 / -6.5 |
| plate and Y 1.07 pF with 160 kohm | tt, 27 C | 5.62 / 0.611 | 0.063 | 27 | -1.42 | 490.8 / 0.631 / -7.0 |
| the same | ss, 1.235 V, 85 C | 5.65 / 0.593 | 0.045 | 29 | -1.88 | 499.2 / 0.622 / -8.1 |
| the same | ff, 1.365 V, 85 C | 4.93 / 0.513 | 0.074 | 34 | -0.89 | 483.3 / 0.646 / -7.1 |
| the same | fs, 85 C | 5.08 / 0.529 | 0.063 | 33 | -1.27 | 491.1 / 0.627 / -8.0 |

- Without the plate at Z1 HP oscillates after the step at every point probed (overshoot above 1000% in 200 ns), with the committed summer, with the X devices at three times their bias and with the sensor loads at 50 fF, and the fit of the response fails its 0.10 gate (0.19 to 0.48) around a pair at 20 to 38 MHz, most of them in the right half plane. Y of the summer's own Cz (65 fF) in series with 42 kohm, the plan's design for a Z node alone, oscillates as well. The loop's gain G4/(2 pi Cz) crosses near 80 MHz with the device Cz alone, while the summer's current gain already lags by 2.4 to 3.8 degrees at 500 kHz (about 15 ns, `phase_p_500k` and `phase_n_500k` of `sizing/tables/cdba.csv`), so the plate is what makes the loop's dominant pole.
- With the plate, Y equal to the plate and the summer's Cz (1.07 pF) in series with 60 to 160 kohm takes the G4 loop's phase at 500 kHz from about -6 to -0.5 to -1.9 degrees and BP's uncalibrated phase at f0 from -10.0 to -11.1 to -4.9 to -8.1 degrees, but moves the pair down to 4.0 to 5.7 MHz, lowers the damping at three of the four points (0.37 to 0.68) and raises the overshoot to 27% to 50%, as DR29 predicted for a Y that cancels the plate.
- With the summer's follower at 40 x (4 x 4) um the loop at ff, 1.365 V, 85 C found an operating point without a bandpass response (HP 42 mV from Vcm, inside the 50 mV check), so that row reads no bandpass and its G4 figures are not those of the working loop.
- No attempt meets both the damping and the excess phase, so the loop keeps the plate without Y. A plate-free summer needs a current path fast enough for a crossover near 80 MHz, which the X loop's sensor at 70 uA does not give, and this is left open with the excess phase (DR29, DR30).

#### Hand model

`make cdba-loop-check` compares the rerun's pair at tt, 27 C with a model of the Z node (`cdba_loop::g4_model`): the plate at the point's MiM ratio and the summer's Cz in C, the G4 and Y currents reaching Z through the summer's current gain a/(1 + s tau) with a and tau from the cell bench at 500 kHz, so that s C + a (G4 - Y(s))/(1 + s tau) = 0 with Y(s) = s Y/(1 + s R Y). Without Y this is s^2 C tau + s C + a G4. Each of the pair's frequency and damping must be within 35% of the model's.

| Point | C (pF) | tau (ns) | a | G4 (uS) | Pair (MHz), loop / model | Damping, loop / model |
|---|---|---|---|---|---|---|
| tt, 27 C | 1.065 | 15.50 | 0.9191 | 34.41 | 6.786 / 6.966 (-2.6%) | 0.690 / 0.737 (-6.3%) |
| tt, -40 C | 1.065 | 12.97 | 0.9241 | 34.41 | 7.451 / 7.636 (-2.4%) | 0.766 / 0.803 (-4.6%) |
| ss, 1.235 V, 85 C | 1.210 | 18.02 | 0.9220 | 39.24 | 6.402 / 6.483 (-1.2%) | 0.631 / 0.681 (-7.4%) |
| ff, 1.365 V, 85 C | 0.944 | 19.45 | 0.9048 | 30.73 | 6.289 / 6.193 (+1.5%) | 0.607 / 0.661 (-8.1%) |
| fs, 85 C | 1.071 | 20.91 | 0.9054 | 34.31 | 6.233 / 5.927 (+5.2%) | 0.573 / 0.642 (-10.8%) |

The rows are `cdba_loop::g4_hand` on the report folders of the run that wrote this commit's table; CI checks the first row on its own rerun. The model's damping is 5% to 11% high, most at the hot points; it leaves out the buffer and the follower's conductance at Z1. The model holds where the plate sets the dominant pole. Without the plate it gives a stable pair near 28 MHz at a damping of 0.18, where the loop has a pair in the right half plane near 9 MHz, because it leaves out MF's negative conductance and the buffer.

### Noise fallbacks

The plan's noise fallbacks ran at the three points past the limit, in its order: a quieter sensor and BP buffer, then a smaller r at the summer's G1 and G5, then C towards 15 pF. G4 cannot run at a larger dV than the f0 quads while it is tied to them in this loop, so it is not among them.

| Attempt | Point | Noise (uVrms) | Quads / CDBA1 / CDBA2 / CDBA3 | HD3 / HD2 (dBc) | Current at rest (uA) | f0 at Va = VDD (MHz) |
|---|---|---|---|---|---|---|
| committed schematics | ff, 1.365 V, 27 C | 203.8 | 101.2 / 121.7 / 99.5 / 81.1 | -48.0 / -36.1 | 218.7 | 3.197 |
| committed schematics | ff, 1.365 V, 85 C | 222.7 | 105.4 / 134.0 / 112.1 / 88.9 | -41.0 / -32.6 | 220.2 | 2.578 |
| committed schematics | fs, 85 C | 206.3 | 94.7 / 132.9 / 100.3 / 76.2 | -51.9 / -39.1 | 219.4 | 1.850 |
| summer's sensor at 90 uA with 64 pair fingers, integrators' buffers at 16 uA | ff, 1.365 V, 27 C | 195.2 | 100.8 / 110.4 / 96.6 / 80.1 | -48.9 / -36.4 | 244.6 | 3.248 |
| the same | ff, 1.365 V, 85 C | 213.1 | 104.9 / 122.3 / 108.5 / 87.5 | -42.5 / -33.7 | 246.4 | 2.620 |
| the same | fs, 85 C | 197.2 | 94.2 / 123.1 / 96.3 / 74.4 | -52.8 / -39.4 | 245.5 | 1.858 |
| G1 and G5 of 4 fingers (larger dV, smaller r) | ff, 1.365 V, 27 C | 193.7 | 96.5 / 108.6 / 99.3 / 80.9 | -49.5 / -37.3 | 218.7 | 3.204 |
| the same | ff, 1.365 V, 85 C | 212.9 | 101.0 / 121.0 / 112.1 / 88.8 | -42.1 / -33.9 | 220.2 | 2.581 |
| the same | fs, 85 C | 196.5 | 90.8 / 120.3 / 100.2 / 76.1 | -54.3 / -40.3 | 219.4 | 1.846 |
| C1 and C2 at 15 pF | ff, 1.365 V, 27 C | 166.0 | 79.4 / 101.0 / 81.8 / 65.9 | -49.8 / -35.9 | 218.7 | 2.634 |
| the same | ff, 1.365 V, 85 C | 183.8 | 83.3 / 113.0 / 93.2 / 73.2 | -40.5 / -32.3 | 220.2 | 2.048 |
| the same | fs, 85 C | 174.1 | 75.4 / 114.2 / 85.6 / 64.7 | -52.2 / -39.5 | 219.4 | 1.244 |
| G1 and G5 of 4 fingers and C at 15 pF | ff, 1.365 V, 27 C | 158.8 | 76.2 / 91.4 / 81.8 / 65.9 | -51.7 / -36.8 | 218.7 | 2.633 |
| the same | ff, 1.365 V, 85 C | 176.5 | 80.3 / 103.3 / 93.1 / 73.1 | -41.5 / -33.3 | 220.2 | 2.048 |
| the same | fs, 85 C | 166.9 | 72.9 / 104.8 / 85.6 / 64.7 | -54.5 / -40.6 | 219.4 | 1.241 |

The quieter sensor and BP buffer take 8.6 to 9.6 uVrms off for 26 uA more, and the smaller r of G1 and G5 9.8 to 10.1 uVrms for no current. Both meet the limit at ff, 1.365 V, 27 C and fs, 85 C and neither at ff, 1.365 V, 85 C. C at 15 pF meets it at all three points (166.0 to 183.8 uVrms), and with the smaller r as well the three points give 158.8 to 176.5 uVrms; none meets the 150 uVrms target. The calibration at fs, 85 C with C at 15 pF, which stopped without a row with the earlier summer, ends with a row now (`sizing/tables/cdba_loop_failed.csv` is empty). HD3 is not moved past its limit by any attempt. With C at 15 pF and W kept, f0 at the top of the control falls to 1.241 MHz at fs, 85 C, which shows the loss of reach that the sizing issue has to avoid by scaling W with C.

We keep the committed schematics and C of 11.16 pF for now. C at 15 pF changes the sizing point of `sizing/params.tcl`, and with it the MiM array, the quads' dV and the ideal loop's tables, so it is a change of the sizing study and not of the CDBA, and the noise limit stays open with its best figure of 176.5 uVrms at ff, 1.365 V, 85 C until that change is made and run at all 15 points.

### Start-up

`benches/cdba_loop.sp` with startup set ramps the supply, Vcm, the bias currents and the gate controls from zero over 10 us with every node at zero, at the controls that the design row calibrated at the point, and runs to 20 ms with steps of at most 1 us. A run of 10 ns steps gave the same levels and current at 100 us to five digits (tt, 27 C, on the netlists before the 2 pF change). `sizing/cdba_loop.tcl` compares HP, BP and LP at 100 us and over the last 2 ms with the operating point of the report, and the supply current at the end with the rest current.

| Point | HP, BP, LP at 100 us (mV from Vcm) | Largest distance from the operating point, at 100 us / at the end | Supply current at 100 us / at the end / at rest (uA) | Levels reached | Current settled |
|---|---|---|---|---|---|
| ss, 1.235 V, -40 C | 3.77, 3.59, -12.81 | 3.3 uV / 3.3 uV | 186.6 / 186.7 / 196.9 | yes | no |
| ss, 1.235 V, 85 C | 0.95, 0.91, -3.30 | 10.4 uV / 1.5 uV | 257.8 / 219.8 / 214.9 | yes | no |
| ff, 1.365 V, 85 C | -3.19, -3.06, 11.03 | 0.6 uV / 0.02 uV | 229.0 / 220.2 / 220.2 | yes | yes |

In these steps the outputs reach their DC levels within 100 us at all three points, nothing latches on the second operating point, and over the last 2 ms HP, BP and LP move by 0.3 uV at most. Steps of up to 1 us cannot show a cycle near 30 MHz, and the power-up runs below, in steps of 1 ns or less, find one at most points. The supply current does not settle at ss, 1.235 V, -40 C, where it stays 10.2 uA below the operating point's value for the whole 20 ms, nor at ss, 1.235 V, 85 C, where it starts 42.9 uA above and still stands 4.9 uA above after 20 ms. At ff, 1.365 V, 85 C it starts 8.8 uA above and settles. The class-AB pull-ups of the buffers take their gate bias through the reverse-biased PMOS devices MR1 and MR2, whose resistance is far too high for the node to follow the supply ramp, so the pull-ups' rest current after start-up depends on the charge that the ramp leaves on their 1 pF, and recovers only as fast as those devices leak. At tt, 27 C with the earlier netlists the current was 281 uA at 100 us and 228 uA after 20 ms against 217.6 uA at rest. A start-up reset of that node, or a lower resistance in its bias, is the fix; neither is built (Power-up, below).

### Power-up

`make cdba-powerup` (`tclsh sizing/cdba_loop.tcl -powerups`) runs `benches/cdba_loop.sp` with powerup set at the controls of each point's design row in `sizing/tables/cdba_loop.csv`. From zero supply with every node at zero, the supply, Vcm, the bias currents and the gate controls ramp over 10 us, as in the start-up run. The forced start at tt, 27 C holds HP, BP, LP and the three Z nodes at the supply for the operating point that the run starts from, with the sources at their values. The two cases of the power-up fault report, ff, 1.365 V, -40 C from zero supply and the forced start, run to 80 us in steps of 0.5 ns, and every other point to 50 us in steps of 1 ns, 33 steps to a period of a 30 MHz cycle, with gear integration and KLU. Two crossings pair the RC corners that no locked corner pairs, at their process corner's controls: ss, 1.235 V, 85 C with low R and high C (the plan's slow crossing) and ff, 1.365 V, -40 C with high R and low C. Each run first solves the operating point of its controls, reached through the ideal loop's controls of `sizing/tables/loop.csv` because from the cells' levels alone the search ended on the second operating point at tt, -40 C. Over the last 20 us, the largest peak-to-peak of HP, BP and LP must be within 1 mV and their means within 1 mV of that operating point for the loop to have come up, and the mean supply current within 1% of its value there for the current to have settled. At the locked corners the operating point's current and levels must also agree with the design row's rest figures within 0.5% and 0.5 mV, a second simulation of the same point. The table is `sizing/tables/cdba_powerup.csv`.

| Point | T (C) | Start | Steps (ns) / end (us) | Peak-to-peak HP, BP, LP (mV) | Levels from the operating point, largest (mV) | Current / at the operating point (uA) | Came up | Current settled |
|---|---|---|---|---|---|---|---|---|
| tt | -40 | ramp | 1 / 50 | 0.46, 0.55, 1.56 | 0.45 | 233.0 / 215.8 | no | no |
| tt | 27 | ramp | 1 / 50 | 40.27, 42.25, 268.46 | 1.80 | 274.2 / 217.7 | no | no |
| tt | 85 | ramp | 1 / 50 | 9.30, 17.27, 143.33 | 0.89 | 271.2 / 219.1 | no | no |
| ss, 1.235 V | -40 | ramp | 1 / 50 | 253.12, 246.80, 124.78 | 3.78 | 173.2 / 196.9 | no | no |
| ss, 1.235 V | 27 | ramp | 1 / 50 | 0.52, 0.66, 1.73 | 0.29 | 213.8 / 210.1 | no | no |
| ss, 1.235 V | 85 | ramp | 1 / 50 | 0.40, 0.50, 1.19 | 0.25 | 243.1 / 214.9 | no | no |
| ff, 1.365 V | 27 | ramp | 1 / 50 | 24.77, 21.84, 337.42 | 2.01 | 291.9 / 218.7 | no | no |
| ff, 1.365 V | 85 | ramp | 1 / 50 | 0.14, 0.18, 0.42 | 0.13 | 247.2 / 220.2 | yes | no |
| sf | -40 | ramp | 1 / 50 | 3.76, 2.77, 6.18 | 0.86 | 201.9 / 209.2 | no | no |
| sf | 27 | ramp | 1 / 50 | 0.50, 0.59, 1.65 | 0.58 | 245.9 / 216.0 | no | no |
| sf | 85 | ramp | 1 / 50 | 1.71, 3.77, 27.64 | 0.48 | 281.0 / 218.4 | no | no |
| fs | -40 | ramp | 1 / 50 | 137.19, 82.71, 520.23 | 3.82 | 260.9 / 216.1 | no | no |
| fs | 27 | ramp | 1 / 50 | 1.91, 3.49, 29.44 | 0.27 | 249.3 / 217.7 | no | no |
| fs | 85 | ramp | 1 / 50 | 0.25, 0.29, 0.73 | 0.26 | 225.6 / 219.4 | yes | no |
| ss, 1.235 V, low R, high C | 85 | ramp | 1 / 50 | 0.42, 0.50, 1.34 | 0.43 | 267.7 / 219.6 | no | no |
| ff, 1.365 V, high R, low C | -40 | ramp | 1 / 50 | 28.14, 21.03, 323.14 | 3.14 | 275.3 / 215.8 | no | no |

The loop comes up at 2 of the 16 finished runs (ff, 1.365 V, 85 C; fs, 85 C), and its supply current is within 1% of the operating point's at none of them by the end (173.2 to 291.9 uA against 196.9 to 220.2 uA there). At 6 runs the outputs hold a cycle of 143.3 to 520.2 mV peak to peak over the last 20 us (tt, 27 C; tt, 85 C; ss, 1.235 V, -40 C; ff, 1.365 V, 27 C; fs, -40 C; ff, 1.365 V, high R, low C, -40 C); at the other 8 that did not come up the largest peak-to-peak is 1.19 to 29.44 mV, a smaller cycle or a level that still moves, which the table does not tell apart. The two runs of 0.5 ns steps to 80 us, at ff, 1.365 V, -40 C from zero supply and the forced start at tt, 27 C, ended without a row: they were stopped after about 95 and 57 minutes of a core, before their end (`sizing/tables/cdba_powerup_failed.csv`). The pull-ups' gate bias through MR1 and MR2 keeps the charge of the ramp (Start-up, above); no fix is built (`plan:loop:powerup`). In probes of `make cdba` on copies of the cells, a bias path with a time constant of a few microseconds (1 Mohm of res_xhigh_po with 3 pF, or a PMOS of 0.42 x 20 um in triode with 1 pF) moved the buffer error at 1.5 times its loop peak (`o_clip`) past its limit at points where it holds, because the gate no longer follows the mean of the follower's drain over the load tone. Whether such a path brings the loop up was not run to the end. A fix must hold both.

### Distortion

These probes were made with the summer's follower at 40 x (4 x 4) um and on the controls of the earlier table, calibrated on the phase zero, where HD3 was -42.8 dBc at this point, and they were not rerun on the fitted reading, which gives -39.8 dBc here. At ff, 1.365 V, 85 C we probed the loop deck of those controls with one change at a time, most without recalibration (one ngspice run each, on copies of the netlists from before the integrators' follower drain had 2 pF, not committed). BP's HD3 (-43.1 dBc there) comes in from HP. The X2 differential current, which G2 feeds from HP, had HD3 of -31.2 dBc, as HP itself (-31.0 dBc, against -40.9 dBc in the ideal loop). At Z1 the summer's follower MF (40 fingers of 4 x 4 um) draws a gate current whose third harmonic (0.100 uA) is close to the summer's whole X current at 3 f0 (0.128 uA). MF's drain-source voltage swings from 70 to 325 mV over the cycle, so it likely leaves saturation near the top of the swing, though its region was not read.

| Change at ff, 1.365 V, 85 C | HD3 at BP (dBc) |
|---|---|
| none | -43.1 |
| X common mode of all three CDBAs held at its rest level (AC) | -41.7 |
| CDBA2's Z current taken from its X currents, or its Z mirror made ideal | -45.0, -43.2 |
| MF's gate driven from an ideal copy of Z in the summer | -43.7 |
| the same in all three CDBAs, tone scaled to 100 mV at BP | -47.4 |
| and all three buffer outputs taken out of the loop | -51.5 |
| MS at L = 1 um in every cell | -43.3 |

The buffers' followers therefore account for about 8 of the 15 dB between the transistor loop and the ideal loop's -58 dBc. The distortion is spread over all three buffers, which is why one buffer at a time with more bias made no difference in the earlier probes (Choices). The remaining 5 to 6 dB is not traced, and the last two probes ran 10 to 17 kHz above f0 at Q = 0.725. The buffer needs MF to stay saturated over the swing, for example with a level shift between MF's drain and MS's gate, or a much smaller gate. The summer's MF is now 10 x (4 x 1) um for its G4 loop (Summer's G4 loop, above), which moved HD3 by -7.5 to +5.2 dB over the 15 points (lower at 14 of them); the integrators' MF is unchanged, and HD3 stays open.

### Operating point

The loop has a second operating point with HP near ground. From the cells' own levels as nodesets no one stepping method reached the working point at every run, so `sizing/cdba_loop.tcl` writes nodesets for every CDBA node from the cells' operating points at the corner, and each loop run first finds its working point in a run of its own (direct steps, then source stepping, then gmin stepping first, while HP is more than 50 mV from Vcm). That run starts from the last working solution at the point, and from the cells' levels where that fails. The run that follows starts from its solution, and every run is checked for HP within 50 mV of Vcm. The loop runs accept the same singular-matrix messages inside the CDBAs' resistors as `benches/cdba_op.sp` (`cdba::tolerated`).

## Hand checks

`checks/hand_cdba.tcl` runs in `make checks` and compares these figures with a hand calculation or a second simulation, each within 30%, at tt, 27 C unless the row names another point:

| Figure | Simulated | Hand | Ratio | How |
|---|---|---|---|---|
| Summer's sensing path noise at BP | 94.2 uVrms | 85.8 uVrms | 1.10 | e_x of the sensing devices from `benches/cdba_ex.sp` (10.4 nV/rtHz), times r SUM(G)/G5 (396.0 and 50.5 uS from `benches/cdba_rsg.sp`), times sqrt(pi/2 f0/Q), against the same devices' share in the loop's noise summary |
| Rx at Xp at 1 MHz | 136.2 ohm | 132.6 ohm | 1.03 | open-loop Rx of 1935 ohm over the return difference of the X loop (gain 14.1 at -62.8 degrees at 1 MHz), from the loop broken at the X devices' gates with replicas that keep the gates' load on the sensor; against `benches/cdba_ac.sp` |
| Summer's X loop damping | 0.924 | 1 | 0.92 | the step figure of `make cdba` against the damping of a two-pole loop with the broken loop's phase margin (81.3 degrees at 15.8 MHz, so 1.27), capped at 1 as the step's figure is where it does not overshoot; both say that the loop is damped past 0.9, which the step figure resolves only coarsely |
| Xp - Xn offset sigma, summer | 3.64 mV | 4.00 mV | 0.91 | 20 mismatch seeds of `make cdba`, against the sum in power over the matched pairs of the offset that 1 mV at one side's gates or 1% on one side's resistor gives at the operating point, times the sigma of that pair's difference from the kit's coefficients (`models_global.spice`) |
| Xp - Xn offset sigma, integrator | 4.50 mV | 5.12 mV | 0.88 | the same |
| Fitted f0 of the loop | 499.7 kHz | 473.0 kHz | 1.056 | the loop's sympy model (486.0 kHz, Q 0.682, from the quads' conductances at its operating point) with the integrators at the cell's current gain times buffer gain and C + Cz, and the summer's Z node at G + s (1 pF + its Cz), its BP magnitude fitted as the loop's is; against `sizing/tables/cdba_loop.csv` |
| Fitted Q of the loop | 0.7070 | 0.6854 | 1.032 | the same |
| The same at ff, 1.365 V, 85 C | 500.0 kHz, 0.7085 | 478.7 kHz, 0.6864 | 1.044, 1.032 | the same |
| Three CDBAs' supply current at rest | 217.7 uA | 217.7 uA | 1.000 | the summer and twice the integrator of `make cdba`, against the loop (220.2 against 220.4 uA at ff, 1.365 V, 85 C) |
| Noise at BP in the loop | 171.2 uVrms | 151.3 uVrms | 1.13 | each CDBA's Z current density and buffer output density of `make cdba` (5 kHz and 500 kHz, taken as white plus 1/f) through the loop's transfer functions with ideal CDBAs: with G = w0 (C + Cz), G5 = G/Q and the summer's Z node at G + s Cz1 (1 pF and its Cz), D = Y4 C'² s² + G G5 C' s + G³, a current at Z1, Z2, Z3 reaches BP as G C' s/D, Y4 C' s/D and G²/D, and a voltage at O1, O2, O3 as G C' Cz1 s²/D, Y4 C'² s²/D and G² C' s/D, integrated from 10 kHz to 10 MHz; against `sizing/tables/cdba_loop.csv` |

The hand model of the loop's f0 puts it 2.7% below the sympy model at tt, 27 C, with -5.6 degrees at f0, while the loop lies 2.8% above it with -10.0 degrees (-6.4 and -11.1 degrees at ff, 1.365 V, 85 C). The plate and the cells' figures thus explain a little over half of the excess phase. The summer's G4 loop lags by 6.2 degrees at 500 kHz in `sizing/tables/g4_attempts.csv`, close to the 5.6 degrees of the plate's pole at G4/(2 pi C), so the rest of the excess phase lies outside the summer, most likely in the integrators' own phase, which the hand model leaves ideal; it is not traced. The current gain alone would move f0 the other way.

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
| `benches/cdba_ac.sp` | Rx (Xp - Xn per ampere into one X, 1 kHz to 1 MHz), current gains and their phase at 500 kHz, Rz at 1 kHz, Cz at 1 MHz, buffer gain, Rout, CMRR and the Z current of a common-mode X current at Vcm - 70 mV, Vcm and Vcm + 55 mV, at 500 kHz and 1.5 MHz |
| `benches/cdba_dc.sp` | Z current against a slow ramp of differential X current, for the X range within 1% of linear |
| `benches/cdba_tran.sp` | X loop step (0.5 uA differential), O under a load current tone of 1.5 times its loop peak, supply current under a 100 mV tone at O |
| `benches/cdba_noise.sp` | densities of the Z current, of Xp - Xn and of O, at 5 kHz and 500 kHz |

The noise runs take the cells' noise views. ngspice gives the res_xhigh_po body no thermal noise, because its value is an expression in v(), so `sizing/cdba.tcl` adds beside each segment a resistor of the body's value and a VCCS that cancels its conductance. Every CDBA bench and the loop bench run on these views.

The operating point is the weak part of these benches. Direct Newton steps from the nodesets overflow the res_xhigh_po body expression at some corners, gmin stepping did not end at sf, -40 C, and source stepping has a second solution with the sensor's tail and the X devices off, which an AC analysis that solved its own operating point again found at sf, -40 C. So `benches/cdba_op.sp` alone of the cell benches runs with source stepping, its two messages are accepted there and in the loop runs only (see In the loop), its solution must show O and the X common mode within 1 mV of Vcm and current in the X devices and the tail, and every other cell bench starts from it as nodesets and runs without accepted messages.
