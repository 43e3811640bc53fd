# String DAC taps

The f0 and Q taps of the 5-bit string DAC come from `sizing/dac.tcl`. One res_xhigh_po string runs from Vb to VDD, and the servo amplifier drives its master tap, so every tap below the master is a resistor ratio of the master's dV. With triode quads (G = K dV) and G4 fixed at the tap of dV_cal, a code gives f0 = 500 kHz (dV/dV_cal)^1.5 and Q = 0.7071 dV_cal/dV_Q at nominal RC. Both tables count taps in whole units from Vb, so Q falls as its code rises. The nominal point is the quad study's choice at tt, 27 C, dV_cal = 0.1448 V and Vb = 0.8444 V, read from `sizing/params.tcl`, with VDD = 1.3 V. The script takes other values as `-dv`, `-vb` and `-vdd`.

## Master tap

We put the master tap at the highest tap that has to track the servo, not at the 500 kHz point. That is the tap for Q = 0.566 at 1.25 dV_cal, which lies 8 units above the top fine f0 code at 690 kHz. With the master at 500 kHz, the fine codes from 500 to 690 kHz would sit on the segment to VDD, where a tap follows VDD − Vb − dV_master. From the tt rows of `sizing/tables/kit.csv` that span is 2.8 times dV_master at −40 C and 1.8 times at 27 C, so a 3% step drawn at 27 C would be about 4.6% at −40 C, and the slow RC corners calibrate near 650 kHz on the nominal scale. The price is a master tap 25% higher, which leaves at least 0.186 V between the master tap and VDD at every corner (`tclsh sizing/dac.tcl tables`, `sizing/tables/dac_corners.csv`).

Code 31 is VDD itself. At the earlier nominal point of dV_cal = 0.16 V and Vb = 0.87 V, a tap at 1.41 MHz on the nominal scale sat at 52% of the upper segment and would have given about 840 kHz at ss, 1.235 V, 85 C with high RC (worked by hand from the tables of that point), while VDD gave 1.165 MHz there. At the chosen point VDD gives 1.353 MHz there (`sizing/tables/dac_corners.csv`).

## Unit resistor

The unit is W = L = 0.69 um, one square of about 2 kohm. 0.69 um is the narrowest drawn width of the kit's xhigh_po for which the model adds no current-crowding term. One square keeps the 1000 units below the master near 2.2 Mohm. Since every segment is whole units, the heads and their own temperature coefficient drop out of every ratio. A unit's mismatch is about 6.7% (4.64e-2/sqrt(WL)), which moves a fine step of 12 to 19 units by about 0.05% of f0 at one sigma.

`benches/kit_res.sp` holds 10 mV across one unit with r1 and the substrate at ground, so the model's voltage and substrate terms stay at 1. `tclsh sizing/dac.tcl` runs it at the 15 corner and temperature points, writes `sizing/tables/kit_res.csv`, and fits R25, tc1 and tc2 through the three temperatures of each corner.

| Corner | R at 27 C | Fitted tc1 | Fitted tc2 | Model tc1 | Model tc2 |
|---|---|---|---|---|---|
| tt, sf, fs | 2.174 kohm | −3.64e-5 | −1.10e-6 | −2.30e-3 | 1.37e-6 |
| ss, high R | 2.495 kohm | −3.57e-5 | −1.08e-6 | −2.44e-3 | 1.40e-6 |
| ff, low R | 1.852 kohm | −3.74e-5 | −1.13e-6 | −2.16e-3 | 1.33e-6 |

The hand check fails. The model values weight the body's tc1 of −1.47e-3 − 5e-7 Rs and tc2 of 2.7e-6 and the heads' −4.3e-4 and −1.3e-5 by their share of the unit, and we hold the fit to 1e-5 per K on tc1, 1e-7 per K2 on tc2 and 0.5% on R25. R25 agrees, but the fitted coefficients equal the heads' share alone to four digits. ngspice applies a model's tc1 and tc2 only to a resistor of plain value. The body of sky130_fd_pr__res_xhigh_po is an expression in v(t1,t2), so ngspice treats it as a behavioural resistor and drops them. A probe of three resistors in ngspice-45 showed the same, and a behavioural resistor with tc1 and tc2 on its instance line did follow them. This is issue 169 of the SkyWater PDK, still open. Until the project's decks restore the body's coefficients, the simulated reference resistor is flat over temperature. A V_test with the model's TC would then show up in simulation as a G_m error of about 15% at −40 C and 13% at 85 C, and the servo's compensation cannot be checked.

## RC spread

We take the spread from the MiM column of `kit.csv` (0.873 to 1.136 of typical for the 10 um unit with its edge) and from `kit_res.csv` at the same temperature (0.852 to 1.148). The servo's V_test is taken to track the typical resistor, so f0 at a tracking code scales with R_tt(T) C_tt / (R(T) C). This gives 0.767 at ss with high RC and 1.344 at ff with low RC, so 500 kHz needs 372 to 652 kHz of the nominal scale. The fine window of 350 to 690 kHz leaves about 6% at each end for the master quad's offset and the CDBA gain errors, which we did not model.

## Count, current and rounding

Twenty-three steps of 3% span 1.9736, against the 1.9714 from 350 to 690 kHz, so whole units cannot keep 23 steps under 3% with a code at each end of the window. We use 24 fine steps (2.870% ideal), 4 steps below the window and 3 above it. The script places each stretch of taps by bisection on its worst ratio with greedy whole-unit placement, which needs about 800 units to the 500 kHz tap. With 600 units the worst fine step is 3.006% and the check fails (`dac::tables` with `calibration_units` set to 600).

The string holds 1100 units, 1000 from Vb to the master and 100 above it. The f0 and Q taps share two positions, so the tiler draws 63 segments with a tap above each, G4's tap at unit 800 included. At dV_cal = 0.1448 V the master sits at 0.181 V above Vb, 83 nA flows from the master tap to Vb, and 1.26 uA flows from VDD to the master tap, which the servo amplifier sinks (`tclsh sizing/dac.tcl tables`).

| f0 codes | Nominal f0 | Steps | Rounding error of a step | Units a segment |
|---|---|---|---|---|
| 0 to 4 | 132.5 to 349.4 kHz | 27.41% to 27.49% | +0.04% to +0.12% | 58 to 94, and 330 below code 0 |
| 4 to 28 | 349.4 to 690.4 kHz | 2.765% to 2.975% | −0.104% to +0.107% | 12 to 19 |
| 28 to 31 | 690.4 to 2791 kHz | 58.6% to 60.6% | −0.75% to +1.23% | 31 to 44 |

| Q codes | Nominal Q | Steps | Rounding error of a step | Units a segment |
|---|---|---|---|---|
| 0 to 21 | 10.10 to 0.849 | 11.75% to 12.75% | −0.72% to +0.28% | 7 to 70, and 56 below code 0 |
| 21 to 31 | 0.849 to 0.5657 | 4.08% to 4.20% | −0.056% to +0.066% | 28 to 40 |

The rounding error is the step less the even step of its stretch. The full tables are `sizing/tables/dac_f0.csv` and `sizing/tables/dac_q.csv` (`tclsh sizing/dac.tcl tables`).

## Corners

The corner table applies the same law at the 15 points with K from uCox and Vb from `kit.csv`. Codes above the master follow VDD − Vb. The script fails if a point breaks a row below.

| Figure | Worst point | Value | Limit |
|---|---|---|---|
| f0 at code 0 | ff, low RC | 178.0 kHz | 200 kHz (f0_range_low) |
| f0 at code 31 | ss, 1.235 V, 85 C, high RC | 1353 kHz | 1 MHz (f0_range_high) |
| nearest code to 500 kHz | tt, sf, fs | +0.94% | 1.5% |
| master tap below VDD | ss, 1.235 V, 85 C | 0.186 V | above 0 |

The tap positions do not depend on the nominal point, since every tap below the master is a ratio. At the earlier point of dV_cal = 0.16 V and Vb = 0.87 V (`tclsh sizing/dac.tcl tables -dv 0.16 -vb 0.87`, which writes the tables of that point), code 31 gave 2.20 MHz nominal and 1.165 MHz at ss, 85 C, with 0.163 V of headroom.

## Open points

The corner figures rest on the ideal law G = K dV. The string, its two multiplexers and the servo have not been simulated, and neither mismatch nor the leakage of the multiplexer switches into a string that carries only 83 nA has been estimated. The limits file pairs high R with high C. Worked by hand from the same tables, ss at 1.235 V and 85 C with low R and high C gave 1.003 MHz at code 31 and 79 mV above the master tap at the earlier point. The string's bottom returns 83 nA into Vb, which is about 40% of the 0.2 uA replica current of the quad bench, so Vb needs a buffer or a replica sized for it. The coarse steps are 27% and about 60%, wider than the 23% that the second review suggested, because code 31 must be VDD and the fine window needs 24 steps. With the transistor CDBAs the loop oscillates at f0 code 31, at code 30 at ff, 1.365 V, -40 C, and at Q code 0.
