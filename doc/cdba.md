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

The buffer is a flipped voltage follower: an NMOS follower of L = 4 um with its body at O, biased from VDD, whose drain drives an NMOS pull-down at O. A PMOS pull-up at O is driven from the follower's drain through 1 pF, and its rest current is set from a replica diode through two reverse-biased PMOS devices, so it adds current where O must source more than its bias.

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
| Buffer output resistance, 1 kHz to 1 MHz | 20 ohm or less | 113.8 ohm (45 to 114 ohm) | summer, ss, 1.235 V, 85 C | no |
| X current within 1% of linear | 1.5 times the loop peak | 1.03 times (2.6 uA against 2.52 uA) | integrator, ss, 1.235 V, -40 C | no |
| Buffer error at 1.5 times its loop peak | 2 times its linear error or less | 3.11 times | integrator, sf, 85 C | no |
| BP buffer output noise at 500 kHz | 10 nV/rtHz or less | 12.3 nV/rtHz (8.1 to 12.3) | integrator, ff, 1.365 V, 85 C | no |
| BP buffer flicker corner | 100 kHz or less | 71.8 kHz | integrator, ff, 1.365 V, -40 C | yes |
| Three CDBAs at rest | 210 uA or less | 220.4 uA (197.7 to 220.4, past 210 at 13 points) | ff, 1.365 V, 85 C | no |
| Xp - Xn offset sigma, 20 mismatch seeds | 0.3 mV or less | 4.50 mV (the summer 4.20 mV) | integrator, tt, 27 C | no |

The current limit of 210 uA is the plan's ceiling where the noise needs it; its target of 180 uA is missed by more. The summer takes 96.5 to 110.9 uA and each integrator 50.6 to 55.2 uA, and under the 100 mV tone at O each takes within 0.2 uA of its rest current (`idd_tone_ua` in `sizing/tables/cdba.csv`).

The offset is far from its target for a reason that the kit sets. The kit gives the pfet_01v8_lvt a threshold mismatch of 10.89 mV um over sqrt(W L) (`sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt` in `models_global.spice`), so the sensing pair alone gives 10.89 sqrt(2) / sqrt(200 um2) = 1.09 mV sigma in the summer (50 fingers of 4 x 1 um) and 3.44 mV in the integrator (5 fingers). A pair of 0.3 mV sigma needs about 2600 um2 a device. `checks/hand_cdba.tcl` traces the rest (table below): the summer's fold resistors RLA and RLB, single res_xhigh_po segments of 1.87 um2 whose body varies by 4.64% over sqrt(W L), give 3.63 mV of its 4.0 mV, its pair 1.05, its cascodes M3, M4 1.00 and its loads M5, M6 0.77 mV. In the integrator the pair gives 3.39 mV, the fold resistors 2.37, the cascodes 2.19 and the loads 2.04 mV of 5.1 mV. Every one of these is past the 0.3 mV target on its own, so the target needs matched areas tens to hundreds of times larger in four places, or a trim.

## In the loop

`make cdba-loop` (`sizing/cdba_loop.tcl`) puts both variants into the loop bench (`benches/cdba_loop.sp`) with the sized quads and calibrates f0 to 500 kHz and Q to 0.707 through `sizing/loop.tcl -cdba -tied` at tt, 27 C and at ff, 1.365 V, 85 C, for the committed schematics and for the noise fallbacks. The summer has 1 pF of MiM at Z1 until the biquad's Y compensation. The figures below are `sizing/tables/cdba_loop.csv` of this commit, from one run of 1126 s with eight workers. Noise is 10 kHz to 10 MHz at BP, HD3 and HD2 at 100 mV peak BP, the DC level of LP with 0.9 mV offsets at all three CDBAs, supply current of the three CDBAs at rest and under the tone. The 15 points are the next issue's.

| Attempt | Point | Noise, uVrms | HD3, dBc | HD2, dBc | HP / LP peak, mV | LP DC, mV | Current, uA |
|---|---|---|---|---|---|---|---|
| committed schematics | tt, 27 C | 178.2 | -58.9 | -41.6 | 115.2 / 98.4 | -14.2 | 217.6 / 217.7 |
| committed schematics | ff, 1.365 V, 85 C | 236.2 | -43.1 | -39.6 | 108.9 / 100.6 | -4.0 | 220.1 / 220.1 |
| G1 and G5 of 4 fingers (smaller r) | tt, 27 C | 170.0 | -55.6 | -40.2 | 118.9 / 100.9 | -13.2 | 217.6 / 217.7 |
| G1 and G5 of 4 fingers | ff, 1.365 V, 85 C | 225.5 | -43.1 | -37.9 | 109.3 / 100.3 | -3.1 | 220.1 / 220.1 |
| C1 and C2 at 15 pF | tt, 27 C | 148.2 | -58.8 | -41.3 | 114.2 / 100.3 | -12.3 | 217.6 / 217.9 |
| C1 and C2 at 15 pF | ff, 1.365 V, 85 C | 195.6 | -41.4 | -40.3 | 108.6 / 99.2 | -4.5 | 220.1 / 220.1 |
| both | tt, 27 C | 142.1 | -60.1 | -40.4 | 114.2 / 100.4 | -11.5 | 217.6 / 217.8 |
| both | ff, 1.365 V, 85 C | 187.5 | -41.9 | -39.3 | 108.8 / 98.9 | -3.8 | 220.1 / 220.1 |

With the committed schematics the loop meets the 200 uVrms noise limit at tt, 27 C and misses it at ff, 1.365 V, 85 C, and it misses the 150 uVrms target at both. The first of the plan's noise fallbacks, more transconductance in the summer's sensor, is built into the schematics (its tail of 70 uA, see Choices), and the next ones were run in the plan's order: the smaller r of G1 and G5 takes 8 to 11 uVrms off, 15 pF takes 30 to 41, and both together give 187.5 uVrms at ff, 1.365 V, 85 C, within the limit and not the target. HD3 misses the -45 dBc limit at ff, 1.365 V, 85 C in every attempt (-41.4 to -43.1 dBc), and its cause is not traced (see Choices). The summer's HP moves by 0.11 mV or less from 1.9 to 2 us after a 10 mV input step (`settle_mv`).

The peaks at the X terminals are 1.1 uA at the summer and 3.4 uA at the integrators at tt, 27 C (0.39 and 2.6 to 2.9 uA at ff, 1.365 V, 85 C), above the 2.52 uA of the ideal loop that the cell's X range limit is taken against, so the integrators' X range of 4.4 and 3.6 uA at these points is 1.28 and 1.26 times their peaks in the loop. The buffers' peaks are 18.1, 19.1 and 11.2 uA at HP, BP and LP at tt, 27 C.

`checks/hand_cdba.tcl` reruns the loop at tt, 27 C with a noise summary of every device. There the summer gives 108.0 uVrms at BP, the BP integrator 84.1 and the LP integrator 65.5, against 78.9 uVrms from the summer's four quads and 36.8 and 34.0 from G2 and G3, so every CDBA misses the plan's share of no more than the quads that feed it. The summer's Xp - Xn sensing path alone (M1 to M6, RLA, RLB, R5, R6) gives 99.5 uVrms.

The loop's operating point needed care. The loop has a second operating point with HP near ground, and from the cells' own levels as nodesets no one stepping method reached the working point at all eight runs: at tt, 27 C gmin stepping first ended on the second point, and at ff, 1.365 V, 85 C with 15 pF the direct steps failed, gmin stepping ended there, and source stepping reached the working point. An AC or noise analysis that solved its operating point again after gmin stepping also found the second point. So `sizing/cdba_loop.tcl` writes nodesets for every CDBA node from the cells' operating points at the corner, each loop run first finds its working point in a run of its own (direct steps, then source stepping, then gmin stepping, while HP is more than 50 mV from Vcm), and the run that follows starts from that solution. Every run is checked for HP within 50 mV of Vcm. The loop runs accept the same singular-matrix messages inside the CDBAs' resistors as `benches/cdba_op.sp` (`cdba::tolerated`).

## Hand checks

`checks/hand_cdba.tcl` runs in `make checks` and compares these figures with a hand calculation or a second simulation, each within 30%, at tt, 27 C unless the row names another point:

| Figure | Simulated | Hand | Ratio | How |
|---|---|---|---|---|
| Summer's sensing path noise at BP | 99.5 uVrms | 87.1 uVrms | 1.14 | e_x of the sensing devices from `benches/cdba_ex.sp` (10.4 nV/rtHz), times r SUM(G)/G5 (404.7 and 50.8 uS from `benches/cdba_rsg.sp`), times sqrt(pi/2 f0/Q), against the same devices' share in the loop's noise summary |
| Rx at Xp at 1 MHz | 136.9 ohm | 133.2 ohm | 1.03 | open-loop Rx of 1905 ohm over the return difference of the X loop (gain 13.8 at -62.8 degrees at 1 MHz), from the loop broken at the X devices' gates with replicas that keep the gates' load on the sensor; against `benches/cdba_ac.sp` |

| Summer's X loop damping | 0.927 | 1 | 0.93 | the step figure of `make cdba` against the damping of a two-pole loop with the broken loop's phase margin (81.8 degrees at 15.5 MHz, so 1.31), capped at 1 as the step's figure is where it does not overshoot; both say that the loop is damped past 0.9, which the step figure resolves only coarsely |
| Xp - Xn offset sigma, summer | 4.21 mV | 4.00 mV | 1.05 | 20 mismatch seeds of `make cdba`, against the sum in power over the matched pairs of the offset that 1 mV at one side's gates or 1% on one side's resistor gives at the operating point, times the sigma of that pair's difference from the kit's coefficients (`models_global.spice`) |
| Xp - Xn offset sigma, integrator | 4.50 mV | 5.12 mV | 0.88 | the same |
| Excess of the f0 quads' dV in the loop over the ideal loop | 0.0944 | 0.0984 | 0.96 | (1 + Cz/C)/(g b) - 1 from the integrator's current gain g (mean of both sides), buffer gain b and Cz of `make cdba`, since f0 goes with G g b over C + Cz at each integrator and G with dV; against `sizing/tables/cdba_loop.csv` over `sizing/tables/loop.csv` |
| The same at ff, 1.365 V, 85 C | 0.1223 | 0.1229 | 0.995 | the same |
| Three CDBAs' supply current at rest | 217.6 uA | 217.6 uA | 1.000 | the summer and twice the integrator of `make cdba`, against the loop (220.1 against 220.4 uA at ff, 1.365 V, 85 C) |

Without the replicas the broken loop's gain read 17.5 at -54.4 degrees and the hand Rx 105.1 ohm, 1.30 times low. The offset sum leaves out the resistors' heads and the quads' mismatch, and 20 seeds know a sigma to about 16%.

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
