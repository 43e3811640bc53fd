# Sizing of the quads

The quads are Czarnul quads of nfet_01v8_lvt fingers (W = 1 um, L = 4 um) with their bodies at ground. The lower gate Vb sits Vov_b above a diode-connected replica (W = 2 um, L = 4 um, 0.2 uA) whose source is at Vcm, and the upper gate Va = Vb + dV is tuned. We chose the operating point below from a study of every candidate at every corner and temperature of the specification, and `sizing/quad.tcl` writes it to `sizing/params.tcl`, which the tiler and `sizing/cells.tcl` read.

| Parameter | Value |
|---|---|
| Vcm | 0.25 V |
| Vov_b | 0.08 V |
| L | 4 um |
| G2, G3, G4, G6 (`quad`) | 4 fingers a device |
| G1, G5 (`quad_q`) | 6 fingers a device |
| C1 = C2, before the Cz trim | 11.16 pF |
| dV_cal and Vb at tt, 27 C | 0.1448 V, 0.8444 V |

## Method

`sizing/kit.tcl` runs `benches/kit_nfet.sp` and `benches/kit_mim.sp` at the five locked corners and at -40, 27 and 85 C. The nfet figures are the chord of the triode conductance of one finger between the Vb and Va of the sizing point, with the source at Vcm. `sizing/quad.tcl` then runs `benches/quad_curve.sp` for each candidate (Vcm of 0.20, 0.25 and 0.30 V, Vov_b of 0.08, 0.10 and 0.12 V, L of 2 and 4 um) at the 15 points. The bench sweeps dV from 4 mV up to VDD - Vb with the outputs held at Vcm and gives the conductance of one finger a device and the common-mode current.

- The calibrated conductance is G_cal = 2 pi 500 kHz C, with C scaled by the MiM corner of the point. The resistor corner moves G4 through the servo and so G_cal by about 5%. We leave this out, which is conservative for the reach at the slow, high-RC corner.
- The fingers per pF come from the worst reach. The reach G(Va = VDD)/G_cal must be 1.7 or more at every point, and we add a margin of 3%, so the worst point sits at 1.75.
- The least even finger count whose C is 10 pF or more sets C, and where that C would pass 15 pF, C stays at 15 pF.
- At each point dV_cal is where the curve meets G_cal. `benches/quad_point.sp` then gives r, the open-loop HD3 and HD2 of the differential current for 100 and 120 mV peak at 1 kHz (one period, coherent DFT), and the noise factor, the quad's differential noise power over that of a resistor of the same conductance, at 10 kHz and 1 MHz.

The choice takes, among candidates with a worst r of 3.5 or less, the one with the best worst-case open-loop HD3 at 100 mV. Vcm below 0.25 V is studied but not chosen, because the CDBA's Xp and Xn shunts and its buffer outputs need the 0.13 V that a 120 mV swing leaves above ground at 0.25 V. At Vcm = 0.20 V the same rule would take Vov_b = 0.10 V with an HD3 2.2 dB better.

All figures below come from `make sizing` (`tclsh sizing/kit.tcl`, then `tclsh sizing/quad.tcl`) and are stored in `sizing/tables/`.

## Kit table

| Corner | T (C) | uCox (uA/V2) | VT (V) | Vb (V) | MiM unit (pF) |
|---|---|---|---|---|---|
| tt | -40 | 359 | 0.552 | 0.888 | 0.2060 |
| tt | 27 | 242 | 0.500 | 0.844 | 0.2060 |
| tt | 85 | 186 | 0.462 | 0.810 | 0.2060 |
| ss, 1.235 V, high RC | -40 | 339 | 0.574 | 0.910 | 0.2341 |
| ss, 1.235 V, high RC | 27 | 229 | 0.522 | 0.866 | 0.2341 |
| ss, 1.235 V, high RC | 85 | 176 | 0.483 | 0.832 | 0.2341 |
| ff, 1.365 V, low RC | -40 | 378 | 0.531 | 0.867 | 0.1800 |
| ff, 1.365 V, low RC | 27 | 255 | 0.479 | 0.823 | 0.1800 |
| ff, 1.365 V, low RC | 85 | 197 | 0.440 | 0.789 | 0.1800 |
| sf | -40 | 362 | 0.522 | 0.860 | 0.2060 |
| sf | 27 | 244 | 0.471 | 0.816 | 0.2060 |
| sf | 85 | 188 | 0.432 | 0.782 | 0.2060 |
| fs | -40 | 356 | 0.582 | 0.917 | 0.2060 |
| fs | 27 | 240 | 0.530 | 0.873 | 0.2060 |
| fs | 85 | 184 | 0.491 | 0.839 | 0.2060 |

The MiM unit is 10 um x 10 um. Its model has no temperature term, and its corners are +13.6% and -12.7%. The res_xhigh_po corners and temperature behaviour are in `doc/sizing_dac.md`.

## Candidates

| Vcm (V) | Vov_b (V) | L (um) | Fingers | C (pF) | Worst r | Worst HD3, 100 mV (dBc) | Worst HD3, 120 mV (dBc) | Worst noise factor |
|---|---|---|---|---|---|---|---|---|
| 0.2 | 0.08 | 2 | 2 | 13.02 | 2.53 | -35.6 | -32.2 | 4.33 |
| 0.2 | 0.08 | 4 | 4 | 12.76 | 2.88 | -37.4 | -33.8 | 4.98 |
| 0.2 | 0.1 | 2 | 2 | 12.51 | 2.98 | -37.1 | -33.7 | 5.12 |
| 0.2 | 0.1 | 4 | 4 | 12.23 | 3.37 | -39.2 | -35.6 | 5.87 |
| 0.2 | 0.12 | 2 | 2 | 11.97 | 3.50 | -38.5 | -35.3 | 6.05 |
| 0.2 | 0.12 | 4 | 4 | 11.69 | 3.94 | -41.0 | -37.6 | 6.89 |
| 0.25 | 0.08 | 2 | 2 | 11.38 | 2.75 | -35.4 | -31.9 | 4.70 |
| 0.25 | 0.08 | 4 | 4 | 11.16 | 3.14 | -37.0 | -33.3 | 5.42 |
| 0.25 | 0.1 | 2 | 2 | 10.87 | 3.28 | -36.8 | -33.4 | 5.64 |
| 0.25 | 0.1 | 4 | 4 | 10.64 | 3.72 | -38.8 | -35.2 | 6.47 |
| 0.25 | 0.12 | 2 | 2 | 10.33 | 3.91 | -38.3 | -35.0 | 6.74 |
| 0.25 | 0.12 | 4 | 4 | 10.10 | 4.40 | -40.6 | -37.1 | 7.68 |
| 0.3 | 0.08 | 2 | 4 | 15.00 | 3.66 | -34.4 | -30.9 | 6.22 |
| 0.3 | 0.08 | 4 | 6 | 14.30 | 3.50 | -36.5 | -32.8 | 6.02 |
| 0.3 | 0.1 | 2 | 4 | 15.00 | 4.31 | -36.0 | -32.4 | 7.38 |
| 0.3 | 0.1 | 4 | 6 | 13.52 | 4.20 | -38.3 | -34.6 | 7.29 |
| 0.3 | 0.12 | 2 | 4 | 15.00 | 5.01 | -37.6 | -34.3 | 8.62 |
| 0.3 | 0.12 | 4 | 6 | 12.71 | 5.04 | -40.1 | -36.7 | 8.78 |

No candidate meets both a worst r of 3.5 and an open-loop HD3 of -40 dBc at 100 mV. The plan's target is on the closed-loop HD3 of -50 dBc, which the loop study covers below. Raising Vov_b improves the open-loop HD3 by about 1.8 dB for each 20 mV but raises r by about 0.6, and L of 2 um is 1.5 to 2 dB worse in HD3 than 4 um at a lower r.

## The chosen point at every corner and temperature

| Corner | T (C) | dV_cal (V) | G (uS) | Reach | r | Noise factor | HD3, 100 mV (dBc) | HD2, 100 mV (dBc) | HD3, 120 mV (dBc) | HD2, 120 mV (dBc) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 0.099 | 35.0 | 4.24 | 2.76 | 4.78 | -37.5 | -27.6 | -33.9 | -25.2 |
| tt | 27 | 0.145 | 35.0 | 3.13 | 2.30 | 4.04 | -40.0 | -31.7 | -36.9 | -29.5 |
| tt | 85 | 0.187 | 35.0 | 2.54 | 2.05 | 3.64 | -40.7 | -35.8 | -38.2 | -33.8 |
| ss, 1.235 V, high RC | -40 | 0.119 | 39.8 | 2.78 | 2.46 | 4.27 | -38.1 | -28.9 | -34.6 | -26.4 |
| ss, 1.235 V, high RC | 27 | 0.174 | 39.8 | 2.11 | 2.07 | 3.66 | -40.6 | -33.5 | -37.6 | -31.2 |
| ss, 1.235 V, high RC | 85 | 0.226 | 39.8 | 1.75 | 1.87 | 3.33 | -41.3 | -38.3 | -38.8 | -36.2 |
| ff, 1.365 V, low RC | -40 | 0.083 | 30.6 | 6.21 | 3.14 | 5.42 | -37.0 | -26.6 | -33.3 | -24.1 |
| ff, 1.365 V, low RC | 27 | 0.120 | 30.6 | 4.49 | 2.57 | 4.51 | -39.5 | -30.2 | -36.3 | -28.1 |
| ff, 1.365 V, low RC | 85 | 0.155 | 30.6 | 3.59 | 2.27 | 4.02 | -40.3 | -33.6 | -37.6 | -31.7 |
| sf | -40 | 0.099 | 35.0 | 4.59 | 2.80 | 4.85 | -37.9 | -27.7 | -34.2 | -25.3 |
| sf | 27 | 0.144 | 35.0 | 3.37 | 2.33 | 4.09 | -40.2 | -31.7 | -37.2 | -29.5 |
| sf | 85 | 0.185 | 35.0 | 2.72 | 2.07 | 3.68 | -40.9 | -35.7 | -38.3 | -33.7 |
| fs | -40 | 0.100 | 35.0 | 3.91 | 2.72 | 4.71 | -37.2 | -27.6 | -33.6 | -25.1 |
| fs | 27 | 0.146 | 35.0 | 2.91 | 2.27 | 3.99 | -39.7 | -31.8 | -36.7 | -29.5 |
| fs | 85 | 0.189 | 35.0 | 2.37 | 2.03 | 3.60 | -40.6 | -35.9 | -38.0 | -33.9 |

The worst reach is 1.75 at ss, 1.235 V, 85 C with high RC, and the worst r is 3.14 at ff, 1.365 V, -40 C with low RC. The noise factor is 3.3 to 5.4, against 2r of 3.7 to 6.3, and it is the same at 10 kHz and 1 MHz, because the quad carries no DC current with its inputs and outputs at Vcm and so shows no flicker noise.

Two cross-checks tie the study to the signed-off cell. The extracted `quad` at the tt, 27 C point gives G = 35.06 uS, r = 2.30 and an open-loop HD3 of -39.98 dBc in `signoff run` (the `quad` bench), against 35.05 uS, 2.30 and -39.97 dBc from the study's schematic. `checks/hand_g.tcl` compares the same G with uCox (W/L)(Va - Vb) = 35.11 uS and r with (Vov_a + Vov_b)/dV = 2.30 from the kit bench.

## In the loop

`sizing/loop.tcl` puts these quads into the KHN biquad with ideal CDBAs, calibrates f0 and Q at each of the 15 points and reports the closed-loop figures (`doc/sizing_loop.md`). The baseline has G4 following the servo, so its conductance stays at the calibrated value over temperature. A second table holds G4 at a fixed dV as a harsher bound.

## DAC tables

`sizing/dac.tcl` writes the f0 and Q tap tables from the f0 law and the kit's spread at this point (`doc/sizing_dac.md`).

## Targets

| Target | Result | Met |
|---|---|---|
| Reach of 1.7 or more at every point | 1.75 at ss, 1.235 V, 85 C (`sizing/tables/quad.csv`) | yes, with 3% margin by construction |
| r of 3.5 or less at every point | 3.14 at ff, 1.365 V, -40 C in the quad study, 3.08 in the loop | yes |
| Closed-loop HD3 of -50 dBc or less | -57.2 to -59.4 dBc (`sizing/tables/loop.csv`); -48.2 dBc at ff, -40 C with G4 at a fixed dV (`sizing/tables/loop_fixed_g4.csv`) | yes in the baseline, with ideal CDBAs |
| Noise within 150 uVrms with the CDBA share estimated | 72 to 97 uVrms from the quads; 229 to 312 uVrms with the assumed CDBAs and buffers of the first budget, and 146.6 to 237.6 uVrms with the transistor CDBAs (`tclsh sizing/budget.tcl`, `doc/sizing_budget.md`) | no, at 14 of the 15 points; the limit of 200 uVrms is missed at three |
| Supply current of 300 uA (limit), 250 uA (target) | 390 uA with class-A CDBAs and 218 uA with class AB in the first budget, 245.6 uA under the tone with the transistor CDBAs (`tclsh sizing/budget.tcl`) | yes, with estimates for the servo, string and bias |
| DC levels within 20 mV of Vcm for 0.9 mV offsets in all CDBAs | LP at -20.1 mV at ff, 1.365 V, -40 C; HP and BP within 2.8 mV | no, by 0.06 mV at one point |
| Headroom of 120 mV at HP and LP | HP peaks at 133 mV at ff, 1.365 V, -40 C | no |
| DAC steps: f0 3% or less from 350 to 690 kHz, Q 5% or less near 0.707, ends at 133 kHz and 1.41 MHz | 2.77% to 2.98%, 4.08% to 4.20%, 132.5 kHz and VDD at code 31 | yes on the ideal law |

The closed-loop HD3, r and reach hold in the baseline, and the headroom and the DC levels miss. Both are worst at ff, 1.365 V, -40 C, where r is largest, and the LP shift is the r G e of the summer's quads over G6, as the plan describes. The noise misses by much more, and almost all of it is the assumed CDBAs' (`doc/sizing_budget.md`). The fallbacks are recorded below.

The open-loop HD3 of the quads is -37.0 to -41.3 dBc at 100 mV, which the loop suppresses by 16 to 20 dB.

## Fallbacks

The plan's first fallback scales the HP and LP swings down: G2 and G4 rise together, and G3 and G6 move by factors whose product is one, which leaves w0 and Q alone. `benches/khn_loop.sp` takes a scale for each of the G2, G3, G4 and G6 quads (1 by default, which is the baseline), and `sizing/loop.tcl -param` sets them. Each attempt ran the whole loop study at the 15 points and then the budget on its table. The second fallback, an inverted copy of each quad's signal from a second CDBA output, was not tried: it changes the CDBA and adds an integrating capacitor to each integrator, so it belongs to the CDBA's design.

| Attempt | Scales G2, G4 / G3 / G6 | Fingers G2, G4 / G3 / G6 | HD3 worst (dBc) | HP, LP peak (mV) | LP DC worst (mV) | Quads' noise (uVrms) | Total noise (uVrms) | Current A, AB (uA) |
|---|---|---|---|---|---|---|---|---|
| Baseline (`sizing/tables/loop.csv`) | 1 / 1 / 1 | 4 / 4 / 4 | -57.2 | 133, 98 | -20.1 | 72 to 97 | 229 to 312 | 390, 218 |
| A (`sizing/tables/loop_fallback_a.csv`) | 1.5 / 0.5 / 2 | 6 / 2 / 8 | -55.4 | 72, 49 | -12.7 | 89 to 118 | 271 to 351 | 341, 194 |
| B (`sizing/tables/loop_fallback_b.csv`) | 1.25 / 0.8 / 1.25 | 5 / 3.2 / 5 | -67.9 | 90, 78 | -17.7 | 78 to 105 | 239 to 322 | 369, 207 |

The loop figures come from `make sizing` (the last two lines of its loop runs, on the fitted reading of `checks/ac.tcl`), 15 points each, and the budget figures from `tclsh sizing/budget.tcl -loop sizing/tables/loop_fallback_a.csv -out build/sizing/budget/fa -work build/sizing/budget_fa` and the same for B. The HD3 is the worst of the 15 points, the peaks are the largest swings from Vcm for 100 mV at BP, the LP DC is the largest shift for 0.9 mV offsets in all CDBAs, and the totals add the assumed CDBAs and buffers of the first version of `sizing/budget.tcl`, which the transistor CDBAs' budget has since replaced (`doc/sizing_budget.md`).

- A meets the headroom and the DC levels with margin and keeps the HD3, but the quads' noise rises by a fifth, because the larger G2 and G4 and the smaller G3 put more conductance noise into BP, and the total rises by 12%. It leaves 66 uVrms of the 150 uVrms target to the three CDBAs at ff, 1.365 V, 85 C, against 94 uVrms in the baseline, so their noise power would have to fall by 19 times rather than 9.4.
- B meets both as well, and its HD3 improves by 11 dB, with a smaller noise cost (total +3%). Its G3 of 3.2 fingers cannot be drawn with the 1 um finger, and 5 fingers do not split into the mirrored common-centroid row of the quad tiler, which needs an even count. Four fingers of another length would draw it (L = 3.2 um for the 1.25 quads, L = 5 um for G3), or of another width (1.25 um and 0.8 um), and no such leaf cell exists yet.
- With fingers of 1 um at 4 fingers a device, the only drawable split that keeps G3 G6 is A's (2 and 8 fingers), or its mirror image, which raises LP instead of lowering it.

We keep the baseline. The noise target is the figure that breaks the budget, and A makes it worse while the CDBA already has to cut its noise power ninefold; the headroom and DC misses are 13 mV and 0.06 mV at one corner, which the CDBA's swing and offset can still close. B is the better trade and goes to the CDBA issue together with the second fallback, once the CDBA's own noise is known: it needs two more finger cells, and the L of a quad also moves its r and distortion, so B would be run again with the drawn lengths.

