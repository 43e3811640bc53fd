# Loop study of the quads

The quads of the sizing choice are simulated at transistor level in the KHN biquad of "Voltage Mode Kerwin-Huelsman-Newcomb Circuit Using CDBAs" (Section 2, eqs. 3 to 8), with ideal CDBAs, at the 15 corner and temperature points of the specification. `sizing/loop.tcl` calibrates f0 and Q at each point in AC and then reports the closed-loop distortion, noise, DC levels under offset, swings and terminal currents. The bench is `benches/khn_loop.sp`.

## The bench

The biquad follows the architecture's table: G1 from Vin, G4 from HP, G5 from BP and G6 from LP into CDBA1, G2 from HP into CDBA2 and G3 from BP into CDBA3, with C1 at Z2 and C2 at Z3 to ground. Each quad's second input is at Vcm. We use row 1 of Table 1 (HP, BP and LP all in phase with Vin), so the Va devices of G1, G2 and G3 feed Xp and those of G4, G5 and G6 feed Xn. An AC check at tt, 27 C gives LP at 1 kHz at −0.003 rad and HP at 50 MHz at −0.19 rad, so both are non-inverting.

Each ideal CDBA is made of controlled sources:

| Part | Model |
|---|---|
| Xp, Xn | zero-volt sources that read the currents and meet at one node per CDBA, with an offset source in series with Xp (`vos1` to `vos3`, 0 by default) |
| X common mode | that node tied to Vcm (`xfloat=0`, the default) or left to the quads with 50 kohm to Vcm (`xfloat=1`) |
| Z | two CCCS that copy Ip into Z and pull In out of it |
| W | unity VCVS of V(Z), with a zero-volt source that reads the output current |
| Z1 | 1 nS VCCS to Vcm in place of Rz, and 20 fF to ground |

The 1 nS is a VCCS because a resistor would add its own noise. The 20 fF at Z1 is needed. The quads' channel transcapacitances from HP into Xp and Xn act as a few fF of negative capacitance at Z1. At the plan's probe sizes the transient stops on a collapsed time step with nothing there and runs away with 1 fF. At the chosen point a 10 mV input step runs away with 2 fF in a trapezoidal transient of 1 to 2 ps steps, at tt, 27 C and at ss, 85 C, and 4 fF settles. At 20 fF the summer pole is near 250 MHz. The AC calibration cannot see this, so the report run applies the 10 mV step at every point and fails if HP moves by more than 2 mV from 6 to 11 ns after it (`settle_mv`, 0.24 to 0.36 mV in every run below).

The study quad has four nfet_01v8_lvt devices with parameters W, L and nf, where W is the width of a device summed over its fingers. The cells are rows of W = 1 um fingers, and a single W = 4 um device gives a quad G 12% above that of four 1 um fingers at tt, 27 C, while W = 4 um with nf = 4 matches the fingers exactly. The parameter `g2_m2_ratio` scales the W of M2 of the G2 quad for the planted fault. The replica bias is that of `benches/quad.sp`, and the gate controls are Va = Vb + dV_f0 for G2, G3 and G6, Vb + dV_Q for G1 and G5 and Vb + dV_G4 for G4.

The default point is the sizing choice read from `sizing/params.tcl`: Vcm = 0.25 V, Vov_b = 0.08 V, L = 4 um, 4 fingers for G2, G3, G4 and G6, 6 fingers for G1 and G5, and C = 11.157 pF. C1 and C2 are ideal capacitors scaled by the MiM unit of the corner in `sizing/tables/kit.csv` (12.67 pF at ss with high RC, 9.74 pF at ff with low RC).

## Method

- f0 and Q are read from the BP response as `ac::fit` in `checks/ac.tcl` gives them: a least-squares fit of a second-order bandpass magnitude, in dB, over f0/sqrt(2) to sqrt(2) f0 of a 200 point a decade sweep from 10 kHz to 10 MHz, the band following the fitted f0. The f0 search varies dV_f0 with a secant in ln dV, with steps held to a factor of two, and stops within 0.1% of 500 kHz. The Q search then varies dV_Q and stops within 0.5% of 0.707. If f0 has moved past 0.1% by then, both searches run again, and three rounds without agreement are an error. A probe whose fit band leaves the sweep is run once more from 1 kHz to 100 MHz. No probe is judged by the fit's gates.
- At the final controls the report run reads the whole response (`ac::reading`): the fit with its rms error, the magnitude peak inside the fit band with f0 over its -3 dB bandwidth, the phase at the fitted f0 (the excess phase) and the phase zero. The gates of `ac::gates` then judge it: a fit error of 0.05 dB or less, the peak and its Q within 1% of the fit, and a phase within 90 degrees at f0. The `reading` column holds `ok` or the gates that failed.
- The same run reads the quads' conductances at its operating point, each the channel conductance of the Va device less that of the Vb device on the signal input, and `analysis/hand.py` gives f0 and Q of the sympy model with ideal CDBAs and the loop's C1 and C2 (`f0_model_hz`, `q_model`). A further AC run puts Va of G2, G3 and G6 at the supply with G4 and G1, G5 as calibrated, and its fitted f0 is `f0_top_hz`, with `q_top` and `top_fit_db`.
- G4 takes one of two models of the servo's fixed tap. With `-tied`, G4 has the f0 quads' dV at each point. The servo holds the master conductance constant over temperature, and at nominal RC the calibration then puts the f0 quads at the same conductance, so this is our baseline (`sizing/tables/loop.csv`). Without it, G4 keeps the dV calibrated at tt, 27 C (0.14477 V at the chosen point, against 0.1448 V from the quad study) at every point, which lets G4 follow uCox over temperature and is a harsher bound (`sizing/tables/loop_fixed_g4.csv`).
- The report run repeats the AC sweep, integrates `.noise` at BP from 10 kHz to 10 MHz, and runs one transient with the tone at the fitted f0 and its amplitude set from the fitted gain for 100 mV at BP. The transient has 20 periods of 200 samples (Gear, reltol 1e-5). A coherent DFT over the last 10 periods gives HD2 and HD3. The large-signal gain differs from the small-signal one, so where the BP fundamental is more than 0.5% from 100 mV the tone is scaled by their ratio and the transient alone is run again, up to four transients in all (`tone_runs`), and a fundamental still past 0.5% is an error. Peaks of HP and LP about Vcm and of every CDBA terminal current are taken over the same 10 periods. Since the quads are at transistor level, these currents carry the common-mode part and are r-weighted.
- The DC levels come from an operating point with Xp 0.9 mV above Xn in all three CDBAs. The BP shift equals r e of the G3 quad, because CDBA3 balances G3's injected r G e with G times the shift, and that gives the `r` column.
- Tightening reltol to 1e-6, or doubling the samples a period, moves HD3 by 0.03 dB or less at ff, 1.365 V, −40 C. At the probe sizes at tt, 27 C the last 5 periods give the same HD3 as the last 10.

A point takes 6 to 10 ngspice runs and about 7 s after the nominal calibration of G4, and `tclsh sizing/loop.tcl -all` takes about two minutes for the 15 points.

## Results at the chosen point

This section gives the harsher bound first, from `tclsh sizing/loop.tcl -all -out sizing/tables/loop_fixed_g4.csv`, with G4 at dV = 0.14477 V everywhere. The baseline with G4 tied follows in the next section.

| Corner | T (C) | C (pF) | dV_f0 (V) | dV_Q (V) | Va_f0 (V) | r | f0 (kHz) | Q | HD3 (dBc) | HD2 (dBc) | Noise (uVrms) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | −40 | 11.16 | 0.1123 | 0.1204 | 1.001 | 2.54 | 500.0 | 0.7070 | −50.7 | −35.3 | 69.3 |
| tt | 27 | 11.16 | 0.1444 | 0.1363 | 0.989 | 2.29 | 500.0 | 0.7081 | −58.4 | −38.1 | 84.1 |
| tt | 85 | 11.16 | 0.1713 | 0.1488 | 0.982 | 2.14 | 500.0 | 0.7059 | −66.6 | −39.7 | 96.7 |
| ss, 1.235 V, high RC | −40 | 12.67 | 0.1260 | 0.1271 | 1.036 | 2.39 | 499.7 | 0.7092 | −53.5 | −36.4 | 66.5 |
| ss, 1.235 V, high RC | 27 | 12.67 | 0.1624 | 0.1449 | 1.028 | 2.16 | 500.0 | 0.7057 | −64.4 | −38.7 | 81.1 |
| ss, 1.235 V, high RC | 85 | 12.67 | 0.1933 | 0.1582 | 1.026 | 2.03 | 500.4 | 0.7041 | −76.7 | −39.9 | 93.7 |
| ff, 1.365 V, low RC | −40 | 9.74 | 0.0998 | 0.1135 | 0.967 | 2.71 | 499.5 | 0.7070 | −48.2 | −34.0 | 73.0 |
| ff, 1.365 V, low RC | 27 | 9.74 | 0.1281 | 0.1286 | 0.951 | 2.44 | 500.0 | 0.7070 | −54.7 | −37.1 | 87.7 |
| ff, 1.365 V, low RC | 85 | 9.74 | 0.1517 | 0.1397 | 0.940 | 2.27 | 500.4 | 0.7084 | −59.9 | −39.1 | 100.5 |
| sf | −40 | 11.16 | 0.1121 | 0.1203 | 0.972 | 2.53 | 500.0 | 0.7070 | −50.5 | −34.9 | 69.0 |
| sf | 27 | 11.16 | 0.1439 | 0.1359 | 0.960 | 2.28 | 500.0 | 0.7092 | −58.2 | −37.7 | 83.8 |
| sf | 85 | 11.16 | 0.1706 | 0.1483 | 0.952 | 2.13 | 500.1 | 0.7084 | −65.6 | −39.3 | 96.2 |
| fs | −40 | 11.16 | 0.1127 | 0.1205 | 1.030 | 2.55 | 500.3 | 0.7070 | −50.9 | −35.7 | 69.6 |
| fs | 27 | 11.16 | 0.1450 | 0.1367 | 1.018 | 2.30 | 500.0 | 0.7068 | −58.6 | −38.5 | 84.4 |
| fs | 85 | 11.16 | 0.1722 | 0.1493 | 1.012 | 2.15 | 500.0 | 0.7048 | −67.1 | −40.1 | 97.1 |

Swings, DC levels with 0.9 mV offsets and peak currents from the same runs. HP and BP move by the same amount, and Xp1 and Xn1 agree to 0.01 uA, so each pair shares a column.

| Corner | T (C) | HP peak (mV) | LP peak (mV) | HP, BP DC (mV) | LP DC (mV) | Xp1, Xn1 (uA) | Out1 (uA) | Xp2 (uA) | Xn2 (uA) | Out2 (uA) | Xp3 (uA) | Xn3 (uA) | Out3 (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | −40 | 100.6 | 111.9 | +2.28 | −18.4 | 22.1 | 24.7 | 7.7 | 4.2 | 36.1 | 9.1 | 5.1 | 16.9 |
| tt | 27 | 113.7 | 97.8 | +2.06 | −15.0 | 16.3 | 22.0 | 7.3 | 3.8 | 27.1 | 7.2 | 3.7 | 10.8 |
| tt | 85 | 123.2 | 88.9 | +1.93 | −13.2 | 13.3 | 20.6 | 7.0 | 3.5 | 22.5 | 6.2 | 3.0 | 8.1 |
| ss, 1.235 V, high RC | −40 | 107.1 | 105.2 | +2.15 | −16.5 | 21.5 | 26.2 | 8.4 | 4.4 | 35.4 | 9.2 | 4.9 | 15.4 |
| ss, 1.235 V, high RC | 27 | 121.2 | 91.7 | +1.95 | −13.6 | 15.9 | 23.4 | 7.9 | 4.0 | 26.7 | 7.3 | 3.6 | 9.9 |
| ss, 1.235 V, high RC | 85 | 131.3 | 83.3 | +1.83 | −12.0 | 13.0 | 21.9 | 7.7 | 3.7 | 22.1 | 6.3 | 2.9 | 7.4 |
| ff, 1.365 V, low RC | −40 | 94.4 | 119.1 | +2.44 | −20.5 | 22.7 | 23.2 | 7.0 | 3.9 | 36.8 | 9.1 | 5.3 | 18.6 |
| ff, 1.365 V, low RC | 27 | 106.6 | 104.4 | +2.19 | −16.7 | 16.7 | 20.7 | 6.6 | 3.6 | 27.6 | 7.1 | 3.9 | 11.9 |
| ff, 1.365 V, low RC | 85 | 115.5 | 95.1 | +2.04 | −14.6 | 13.7 | 19.3 | 6.4 | 3.3 | 22.8 | 6.1 | 3.2 | 8.8 |
| sf | −40 | 100.8 | 112.2 | +2.27 | −18.3 | 22.1 | 24.6 | 7.6 | 4.2 | 36.1 | 9.1 | 5.1 | 17.0 |
| sf | 27 | 113.8 | 98.1 | +2.05 | −15.0 | 16.3 | 21.9 | 7.2 | 3.7 | 27.1 | 7.2 | 3.7 | 10.9 |
| sf | 85 | 123.1 | 89.3 | +1.92 | −13.2 | 13.4 | 20.5 | 7.0 | 3.5 | 22.5 | 6.2 | 3.0 | 8.1 |
| fs | −40 | 100.5 | 111.5 | +2.29 | −18.4 | 22.1 | 24.9 | 7.7 | 4.2 | 36.1 | 9.1 | 5.1 | 16.8 |
| fs | 27 | 113.7 | 97.4 | +2.07 | −15.1 | 16.3 | 22.1 | 7.3 | 3.8 | 27.1 | 7.2 | 3.7 | 10.8 |
| fs | 85 | 123.2 | 88.6 | +1.93 | −13.2 | 13.3 | 20.6 | 7.0 | 3.6 | 22.4 | 6.2 | 3.0 | 8.0 |

Against the budgets of the architecture:

- HD3 misses −50 dBc at ff, 1.365 V, −40 C with −48.2 dBc and is within 0.9 dB of it at tt, sf and fs at −40 C. The limit of −45 dBc holds everywhere. The −76.7 dBc at ss, 85 C is a null of cancelling terms and not a margin.
- The quads' noise is 66 to 101 uVrms, which leaves at least 111 uVrms in quadrature for the CDBAs, servo and bias within 150 uVrms.
- With 0.9 mV of offset in every CDBA, LP moves by −12.0 to −20.5 mV, past the 20 mV budget at ff, −40 C. HP and BP move by 1.8 to 2.4 mV. The same-sign 3 sigma case in all three CDBAs is pessimistic, and we ran only Xp above Xn.
- HP peaks at up to 131 mV (ss, 85 C) and LP at up to 119 mV (ff, −40 C), above the 120 mV of headroom at HP. The peaks include HP's own distortion, which is much larger than BP's.
- The largest current at an output is 36.8 uA at BP, which drives G3 and the 6-finger G5, and the summer's Xp and Xn each carry up to 22.7 uA.

## G4 tied to the f0 quads

A fixed dV for G4 lets G4 follow uCox over temperature while the calibration moves the f0 quads the other way, so at −40 C G4 is about 1.5 times the conductance that a servo holding G constant would give. From `tclsh sizing/loop.tcl -all -tied` (`sizing/tables/loop.csv`), with G4 tied at each point:

| Corner | T (C) | dV_f0 = dV_G4 (V) | r | HD3 (dBc) | HD2 (dBc) | Noise (uVrms) | HP peak (mV) | LP peak (mV) | LP DC (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | −40 | 0.0991 | 2.76 | −57.5 | −34.3 | 80.7 | 126.0 | 98.2 | −18.0 |
| tt | 27 | 0.1444 | 2.29 | −58.4 | −38.1 | 84.1 | 113.7 | 97.8 | −15.1 |
| tt | 85 | 0.1867 | 2.05 | −59.0 | −42.0 | 87.1 | 109.6 | 97.3 | −13.5 |
| ss, 1.235 V, high RC | −40 | 0.1178 | 2.49 | −57.8 | −35.7 | 72.1 | 120.3 | 98.0 | −16.3 |
| ss, 1.235 V, high RC | 27 | 0.1724 | 2.09 | −59.0 | −40.0 | 75.5 | 111.3 | 97.6 | −13.8 |
| ss, 1.235 V, high RC | 85 | 0.2240 | 1.89 | −59.4 | −44.8 | 78.6 | 107.9 | 97.2 | −12.4 |
| ff, 1.365 V, low RC | −40 | 0.0831 | 3.08 | −57.2 | −33.2 | 91.2 | 133.2 | 97.9 | −20.1 |
| ff, 1.365 V, low RC | 27 | 0.1207 | 2.53 | −57.8 | −36.4 | 94.4 | 116.8 | 98.0 | −16.6 |
| ff, 1.365 V, low RC | 85 | 0.1554 | 2.24 | −58.4 | −39.6 | 97.4 | 111.6 | 97.6 | −14.7 |
| sf | −40 | 0.0988 | 2.74 | −57.3 | −34.0 | 80.5 | 126.8 | 98.3 | −17.9 |
| sf | 27 | 0.1436 | 2.29 | −58.3 | −37.6 | 84.1 | 114.2 | 97.9 | −15.0 |
| sf | 85 | 0.1853 | 2.04 | −58.9 | −41.5 | 86.8 | 109.9 | 97.5 | −13.5 |
| fs | −40 | 0.0996 | 2.76 | −57.6 | −34.6 | 80.9 | 125.1 | 98.0 | −18.1 |
| fs | 27 | 0.1454 | 2.30 | −58.5 | −38.5 | 84.0 | 113.3 | 97.7 | −15.1 |
| fs | 85 | 0.1883 | 2.05 | −59.1 | −42.6 | 87.2 | 109.3 | 97.2 | −13.5 |

HD3 is then −57.2 to −59.4 dBc at every point, so the shortfall at −40 C above comes from the fixed dV and not from the quads. Against the budgets, this baseline meets −50 dBc of HD3 everywhere, and its quads' noise of 72 to 97 uVrms leaves at least 114 uVrms in quadrature for the rest within 150 uVrms. Two budgets are still missed. LP moves by up to −20.1 mV with 0.9 mV offsets at ff, 1.365 V, −40 C (20 mV budget), and HP peaks at 133 mV there, past the 120 mV of headroom. The peak holds HP's amplitude, its DC shift under the tone and the asymmetry of its HD2. A servo that holds G4 constant over temperature but lets it follow the resistor corner lies between the two tables at the RC corners. The r of 3.08 at ff, −40 C is the largest at the chosen point and stays within 3.5.

## Reading at the final controls

Every point of the tied baseline (`sizing/tables/loop.csv`) passes the reading's gates. The fit error is below 1e-6 dB, the peak reading agrees with the fit to 0.01%, and the phase at f0 is −0.02 to −0.17 degrees, so with ideal CDBAs the fitted f0, the peak and the phase zero (within 0.21%) are one figure. The sympy model of the quads' conductances at the operating point (`f0_model_hz`, `q_model`) lies 0.10% to 0.25% above the fitted f0 and within 0.10% of its Q. The BP fundamental of the tone is within 0.5% of 100 mV at every point, after a second transient at ff, 1.365 V, −40 C. With Va of the f0 quads at the supply and G4 as calibrated, f0 reaches 1.18 MHz at ss, 1.235 V, 85 C and 1.56 to 7.75 MHz elsewhere.

| Corner | T (C) | f0 (kHz) | Q | Fit error (dB) | Peak f0 (kHz) | Peak Q | Phase at f0 (deg) | Model f0 (kHz) | Model Q | f0 at Va = VDD (MHz) | BP fundamental (mV) | Transients |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | −40 | 499.99 | 0.7070 | 3.0e-07 | 499.99 | 0.7070 | −0.11 | 501.1 | 0.7070 | 4.42 | 100.34 | 1 |
| tt | 27 | 500.00 | 0.7068 | 3.4e-07 | 500.00 | 0.7068 | −0.12 | 500.8 | 0.7068 | 2.80 | 100.05 | 1 |
| tt | 85 | 499.98 | 0.7070 | 8.6e-07 | 499.98 | 0.7070 | −0.13 | 500.5 | 0.7068 | 2.04 | 99.92 | 1 |
| ss, 1.235 V, high RC | −40 | 499.98 | 0.7070 | 1.0e-08 | 499.98 | 0.7070 | −0.17 | 501.2 | 0.7070 | 2.37 | 100.19 | 1 |
| ss, 1.235 V, high RC | 27 | 500.07 | 0.7070 | 1.6e-09 | 500.07 | 0.7070 | −0.02 | 501.0 | 0.7070 | 1.56 | 99.99 | 1 |
| ss, 1.235 V, high RC | 85 | 499.84 | 0.7071 | 3.4e-07 | 499.84 | 0.7071 | −0.12 | 500.6 | 0.7070 | 1.18 | 99.93 | 1 |
| ff, 1.365 V, low RC | −40 | 499.80 | 0.7070 | 3.7e-07 | 499.80 | 0.7070 | −0.12 | 500.8 | 0.7070 | 7.75 | 99.99 | 2 |
| ff, 1.365 V, low RC | 27 | 500.01 | 0.7069 | 2.9e-07 | 500.01 | 0.7069 | −0.14 | 500.6 | 0.7069 | 4.77 | 100.15 | 1 |
| ff, 1.365 V, low RC | 85 | 499.87 | 0.7070 | 3.7e-07 | 499.87 | 0.7070 | −0.14 | 500.4 | 0.7066 | 3.41 | 99.98 | 1 |
| sf | −40 | 499.99 | 0.7066 | 2.7e-07 | 499.99 | 0.7066 | −0.11 | 501.1 | 0.7059 | 4.95 | 100.29 | 1 |
| sf | 27 | 500.00 | 0.7097 | 7.8e-08 | 500.00 | 0.7097 | −0.02 | 500.8 | 0.7097 | 3.11 | 100.08 | 1 |
| sf | 85 | 499.99 | 0.7038 | 1.5e-07 | 499.99 | 0.7038 | −0.13 | 500.5 | 0.7038 | 2.25 | 99.96 | 1 |
| fs | −40 | 500.01 | 0.7070 | 2.7e-07 | 500.01 | 0.7070 | −0.11 | 501.1 | 0.7070 | 3.90 | 100.28 | 1 |
| fs | 27 | 500.00 | 0.7038 | 2.1e-07 | 500.00 | 0.7038 | −0.12 | 500.8 | 0.7038 | 2.51 | 100.03 | 1 |
| fs | 85 | 499.98 | 0.7070 | 2.8e-07 | 499.98 | 0.7070 | −0.13 | 500.5 | 0.7068 | 1.84 | 99.90 | 1 |

## Floating X common mode

With `-float` the bench sets `xfloat=1`, and each ideal CDBA holds only Xp − Xn at zero while still copying Ip − In into Z. The node where its Xp and Xn sources meet then has only 50 kohm to Vcm, which carries the quads' common-mode current, so the quads set the common mode of Xp and Xn. The 50 kohm is a CCVS and adds no noise, because common-mode noise cancels at Z in a real CDBA. The transient writes the mean of Xp and Xn of each CDBA, and the table gives its highest and lowest value about Vcm (`xcm1_high_mv`, `xcm1_low_mv`) and its mean shift under the tone (`xcm1_shift_mv`) over the same 10 periods as the other peaks. These columns are measured in the held mode as well, and they are zero at every point there.

Both modes were run with G4 tied, and each point is calibrated in its own mode. Columns marked held come from `tclsh sizing/loop.tcl -all -tied` (`sizing/tables/loop.csv`), and columns marked floating from `tclsh sizing/loop.tcl -all -tied -float -out sizing/tables/loop_float.csv`.

| Corner | T (C) | HD3, held (dBc) | HD3, floating (dBc) | HD2, held (dBc) | HD2, floating (dBc) | Noise, held (uVrms) | Noise, floating (uVrms) |
|---|---|---|---|---|---|---|---|
| tt | −40 | −57.5 | −57.3 | −34.3 | −34.6 | 80.7 | 80.7 |
| tt | 27 | −58.4 | −56.3 | −38.1 | −38.7 | 84.1 | 84.0 |
| tt | 85 | −59.0 | −55.6 | −42.0 | −42.8 | 87.1 | 87.1 |
| ss, 1.235 V, high RC | −40 | −57.8 | −56.6 | −35.7 | −35.9 | 72.1 | 72.1 |
| ss, 1.235 V, high RC | 27 | −59.0 | −55.9 | −40.0 | −40.5 | 75.5 | 75.5 |
| ss, 1.235 V, high RC | 85 | −59.4 | −54.9 | −44.8 | −45.4 | 78.6 | 78.6 |
| ff, 1.365 V, low RC | −40 | −57.2 | −58.4 | −33.2 | −33.5 | 91.2 | 91.1 |
| ff, 1.365 V, low RC | 27 | −57.8 | −56.6 | −36.4 | −37.2 | 94.4 | 94.4 |
| ff, 1.365 V, low RC | 85 | −58.4 | −56.1 | −39.6 | −40.6 | 97.4 | 97.3 |
| sf | −40 | −57.3 | −57.5 | −34.0 | −34.3 | 80.5 | 80.5 |
| sf | 27 | −58.3 | −56.5 | −37.6 | −38.3 | 84.1 | 84.0 |
| sf | 85 | −58.9 | −55.8 | −41.5 | −42.3 | 86.8 | 86.8 |
| fs | −40 | −57.6 | −57.1 | −34.6 | −34.9 | 80.9 | 80.9 |
| fs | 27 | −58.5 | −56.1 | −38.5 | −39.2 | 84.0 | 84.0 |
| fs | 85 | −59.1 | −55.3 | −42.6 | −43.4 | 87.2 | 87.2 |

Peak currents with the X common mode held, in uA. Out1, Out2 and Out3 are the buffer outputs at HP, BP and LP.

| Corner | T (C) | Xp1 | Xn1 | Xp2 | Xn2 | Xp3 | Xn3 | Out1 | Out2 | Out3 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | −40 | 20.7 | 20.7 | 8.5 | 5.0 | 8.6 | 5.1 | 27.2 | 34.1 | 13.8 |
| tt | 27 | 16.3 | 16.3 | 7.3 | 3.8 | 7.2 | 3.7 | 22.0 | 27.1 | 10.8 |
| tt | 85 | 14.1 | 14.1 | 6.6 | 3.1 | 6.5 | 3.0 | 19.5 | 23.5 | 9.3 |
| ss, 1.235 V, high RC | −40 | 20.7 | 20.7 | 8.8 | 4.9 | 8.9 | 4.9 | 27.5 | 34.2 | 13.7 |
| ss, 1.235 V, high RC | 27 | 16.5 | 16.5 | 7.6 | 3.6 | 7.5 | 3.6 | 22.5 | 27.5 | 10.9 |
| ss, 1.235 V, high RC | 85 | 14.3 | 14.3 | 7.0 | 3.0 | 6.8 | 2.9 | 20.0 | 24.0 | 9.5 |
| ff, 1.365 V, low RC | −40 | 20.5 | 20.5 | 8.2 | 5.2 | 8.4 | 5.3 | 26.7 | 33.8 | 13.7 |
| ff, 1.365 V, low RC | 27 | 16.2 | 16.2 | 6.9 | 3.9 | 6.9 | 3.9 | 21.6 | 26.8 | 10.8 |
| ff, 1.365 V, low RC | 85 | 13.9 | 13.9 | 6.3 | 3.2 | 6.2 | 3.2 | 18.9 | 23.1 | 9.2 |
| sf | −40 | 20.6 | 20.6 | 8.5 | 5.0 | 8.6 | 5.1 | 27.0 | 34.0 | 13.8 |
| sf | 27 | 16.3 | 16.3 | 7.2 | 3.7 | 7.2 | 3.7 | 22.0 | 27.1 | 10.9 |
| sf | 85 | 14.1 | 14.1 | 6.6 | 3.1 | 6.5 | 3.0 | 19.4 | 23.5 | 9.3 |
| fs | −40 | 20.7 | 20.7 | 8.6 | 5.1 | 8.6 | 5.1 | 27.3 | 34.2 | 13.7 |
| fs | 27 | 16.4 | 16.4 | 7.3 | 3.8 | 7.2 | 3.7 | 22.1 | 27.2 | 10.8 |
| fs | 85 | 14.1 | 14.1 | 6.6 | 3.1 | 6.5 | 3.0 | 19.5 | 23.5 | 9.3 |

Peak currents with the X common mode floating, in uA:

| Corner | T (C) | Xp1 | Xn1 | Xp2 | Xn2 | Xp3 | Xn3 | Out1 | Out2 | Out3 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | −40 | 0.36 | 0.37 | 2.3 | 1.4 | 2.3 | 1.2 | 20.1 | 21.5 | 13.4 |
| tt | 27 | 0.35 | 0.36 | 2.3 | 1.4 | 2.3 | 1.2 | 16.3 | 17.1 | 10.6 |
| tt | 85 | 0.34 | 0.35 | 2.3 | 1.4 | 2.2 | 1.3 | 14.5 | 14.9 | 9.2 |
| ss, 1.235 V, high RC | −40 | 0.36 | 0.36 | 2.5 | 1.6 | 2.5 | 1.5 | 20.2 | 21.6 | 13.4 |
| ss, 1.235 V, high RC | 27 | 0.34 | 0.35 | 2.5 | 1.6 | 2.5 | 1.5 | 16.7 | 17.4 | 10.8 |
| ss, 1.235 V, high RC | 85 | 0.34 | 0.34 | 2.5 | 1.6 | 2.4 | 1.5 | 14.9 | 15.2 | 9.4 |
| ff, 1.365 V, low RC | −40 | 0.36 | 0.37 | 2.1 | 1.2 | 2.1 | 1.0 | 19.7 | 21.2 | 13.3 |
| ff, 1.365 V, low RC | 27 | 0.35 | 0.36 | 2.0 | 1.2 | 2.0 | 1.0 | 16.1 | 16.9 | 10.6 |
| ff, 1.365 V, low RC | 85 | 0.35 | 0.35 | 2.0 | 1.1 | 2.0 | 1.1 | 14.1 | 14.6 | 9.1 |
| sf | −40 | 0.36 | 0.37 | 2.3 | 1.4 | 2.3 | 1.2 | 20.0 | 21.4 | 13.4 |
| sf | 27 | 0.35 | 0.36 | 2.3 | 1.4 | 2.3 | 1.2 | 16.3 | 17.1 | 10.7 |
| sf | 85 | 0.34 | 0.35 | 2.3 | 1.4 | 2.2 | 1.3 | 14.4 | 14.9 | 9.2 |
| fs | −40 | 0.36 | 0.37 | 2.3 | 1.4 | 2.3 | 1.2 | 20.1 | 21.5 | 13.3 |
| fs | 27 | 0.35 | 0.35 | 2.3 | 1.4 | 2.2 | 1.2 | 16.4 | 17.2 | 10.6 |
| fs | 85 | 0.34 | 0.35 | 2.3 | 1.4 | 2.2 | 1.3 | 14.5 | 14.9 | 9.2 |

X common mode about Vcm with the X common mode floating, in mV:

| Corner | T (C) | CDBA1 high | CDBA1 low | CDBA1 shift | CDBA2 high | CDBA2 low | CDBA2 shift | CDBA3 high | CDBA3 low | CDBA3 shift |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | −40 | +19.5 | −36.3 | −7.4 | +36.2 | −52.1 | −4.0 | +32.8 | −52.5 | −3.5 |
| tt | 27 | +21.3 | −35.2 | −6.2 | +37.3 | −51.1 | −3.4 | +34.7 | −50.9 | −3.2 |
| tt | 85 | +22.5 | −34.4 | −5.5 | +37.8 | −50.4 | −3.1 | +35.7 | −49.7 | −2.9 |
| ss, 1.235 V, high RC | −40 | +20.2 | −35.9 | −7.0 | +37.0 | −52.0 | −3.8 | +33.8 | −52.3 | −3.4 |
| ss, 1.235 V, high RC | 27 | +22.0 | −34.8 | −5.8 | +38.0 | −51.0 | −3.3 | +35.7 | −50.7 | −3.0 |
| ss, 1.235 V, high RC | 85 | +23.1 | −34.0 | −5.0 | +38.5 | −50.4 | −2.9 | +36.7 | −49.6 | −2.8 |
| ff, 1.365 V, low RC | −40 | +18.7 | −36.4 | −7.8 | +35.2 | −51.8 | −4.1 | +31.6 | −52.3 | −3.6 |
| ff, 1.365 V, low RC | 27 | +20.6 | −35.6 | −6.7 | +36.5 | −51.1 | −3.6 | +33.6 | −51.1 | −3.3 |
| ff, 1.365 V, low RC | 85 | +21.8 | −34.8 | −5.9 | +37.0 | −50.5 | −3.3 | +34.7 | −49.9 | −3.0 |
| sf | −40 | +19.4 | −36.3 | −7.5 | +36.2 | −52.0 | −4.0 | +32.7 | −52.5 | −3.5 |
| sf | 27 | +21.2 | −35.2 | −6.3 | +37.3 | −51.0 | −3.4 | +34.6 | −50.9 | −3.1 |
| sf | 85 | +22.5 | −34.5 | −5.5 | +37.8 | −50.4 | −3.1 | +35.7 | −49.7 | −2.9 |
| fs | −40 | +19.6 | −36.3 | −7.4 | +36.1 | −52.2 | −4.0 | +32.8 | −52.5 | −3.6 |
| fs | 27 | +21.5 | −35.1 | −6.2 | +37.2 | −51.1 | −3.5 | +34.7 | −50.9 | −3.2 |
| fs | 85 | +22.6 | −34.4 | −5.4 | +37.8 | −50.5 | −3.1 | +35.8 | −49.7 | −2.9 |

What floating changes:

- The X terminal currents fall from 13.9 to 20.7 uA to 0.34 to 0.37 uA at CDBA1. That is half of the 50 kohm's own current at each terminal (36.7 mV over 50 kohm is 0.73 uA), because an ideal summer's Z takes none. At CDBA2 and CDBA3 the Xp peaks fall from 6.2 to 8.9 uA to 2.0 to 2.5 uA and the Xn peaks from 2.9 to 5.3 uA to 1.0 to 1.6 uA, and each terminal then carries about half of the integrating current and half of the 50 kohm's current.
- The buffer peaks fall from 18.9 to 27.5 uA to 14.1 to 20.2 uA at HP and from 23.1 to 34.2 uA to 14.6 to 21.6 uA at BP. LP moves least, from 9.2 to 13.8 uA to 9.1 to 13.4 uA.
- HD3 is −54.9 to −58.4 dBc, against −57.2 to −59.4 dBc held. It is worse by up to 4.6 dB at 85 C (ss, 1.235 V, 85 C), and better by 1.2 dB at ff, 1.365 V, −40 C and by 0.18 dB at sf, −40 C. The −50 dBc budget still holds with 4.9 dB to spare. HD2 is better by 0.25 to 1.04 dB at every point.
- The noise at BP moves by 0.04 uVrms or less.
- The X common mode swings by +18.7 to +23.1 mV and −34.0 to −36.4 mV at CDBA1, and by +31.6 to +38.5 mV and −49.6 to −52.5 mV at CDBA2 and CDBA3. Its mean falls by 5.0 to 7.8 mV at CDBA1 and by 2.8 to 4.1 mV at the integrators. The negative swings and the mean shifts are largest at ff, 1.365 V, −40 C, where r is largest, and the positive swings at ss, 1.235 V, 85 C. All of them lie within the X common-mode range of −70 mV to +55 mV given to the CDBA.

We checked the largest integrator swing by hand, at CDBA2 at ff, 1.365 V, −40 C, which only the G2 quad feeds. With square-law devices in triode and the four currents into Xp and Xn summing to zero, the quad puts the X common mode at V/2 − V²/(4S) about Vcm, where V is HP about Vcm and S = Vov_a + Vov_b. We take S = r dV_f0 = 3.058 × 0.0831 V = 0.254 V from that point's row, and V = −96.1 mV, the lowest HP, which falls on the same sample as the lowest X common mode in the transient of `tclsh sizing/loop.tcl -corner ff_high_supply_low_rc -temp -40 -tied -float` (`build/sizing/loop/ff_high_supply_low_rc-40/khn_loop_tran.txt`). The bound is then −(48.1 + 9.1) = −57.2 mV, against −51.8 mV simulated. The 50 kohm's 20 uS against the quad's common-mode conductance 2 r G of 187 uS (G = 2 pi f0 C = 30.6 uS) takes about 10% off the linear term, which brings the estimate to about −52.4 mV. A factor of 2 in the simulated swing, such as the sum of Xp and Xn in place of their mean, would read −104 or −26 mV. The positive peak is the smaller one because the square term subtracts there.

The plan's probe of the same change reported HD3 of −54.8 to −58.2 dBc floating, X terminal peaks of 0.36 uA at CDBA1 and 2.0 to 2.5 uA at the integrators, buffer peaks of 14.1 to 20.3 uA at HP, 14.6 to 21.6 uA at BP and 7.9 to 13.4 uA at LP, X common-mode swings of 34 to 37 mV at CDBA1 and 50 to 52 mV at the integrators, and a mean shift of up to 6 mV. Our runs agree to within 0.1 dB and 0.1 uA except in three places. The LP buffer's smallest peak is 9.1 uA, not 7.9 uA. CDBA3 swings from −49.6 to −52.5 mV, slightly wider than 50 to 52 mV. The mean at CDBA1 falls by up to 7.8 mV, not 6 mV. These are the figures of the tables on the fitted reading, which moved HD3 of the floating loop by 0.1 to 0.3 dB from the runs on the phase zero that the comparison was first made with.

In the held mode the Xp and Xn sources meet at a node of their own, which a CCVS of zero transresistance ties to Vcm, so it is electrically the earlier bench. Its re-run still moved the tied table, by up to 0.31 dB in HD3 (ff, 1.365 V, −40 C, from −56.85 to −57.16 dBc), 0.12% in dV_f0 and 0.49% in dV_Q, 0.44 kHz in f0, 0.003 in Q, 0.33 mV in the HP peak, 0.19 uVrms in noise and 0.05 uA in any peak current. The quads' drain-to-source voltages at the operating point are of the order of 1e-13 V, with signs that round-off sets, and an electrically null change such as a second zero-volt source in series with Xn1 moves the AC response by about 1e-4. That moves where f0 and Q land within their tolerances, and HD3 follows by a few tenths of a dB. Differences in HD3 below about 0.3 dB between runs are therefore not significant. The same code before this change reproduced the earlier table to 0.05 dB in HD3.

## Comparison with the plan's probe

The plan's probe used W = 2.95 um (G2, G3, G4, G6) and 4.17 um (G1, G5) as single devices, Vov_b = 0.10 V and C = 10 pF. We ran that point with `PROBE="-param vovb=0.10 -param w_loop=2.95 -param nf_loop=1 -param w_q=4.17 -param nf_q=1 -param c=10p"`, once with the fixed G4 (`tclsh sizing/loop.tcl -all $PROBE -out build/sizing/loop/probe.csv`) and once tied (`tclsh sizing/loop.tcl -all -tied $PROBE -out build/sizing/loop/probe_tied.csv`). C is scaled by the MiM corner in both.

| Corner | T (C) | HD3, fixed G4 (dBc) | HD3, tied G4 (dBc) | HD2, fixed G4 (dBc) | HD2, tied G4 (dBc) | Noise, fixed G4 (uVrms) | Noise, tied G4 (uVrms) |
|---|---|---|---|---|---|---|---|
| tt | 27 | −59.5 | −59.6 | −42.8 | −42.8 | 92.1 | 92.1 |
| tt | −40 | −52.9 | −58.6 | −40.1 | −38.8 | 76.1 | 89.8 |
| ss, 1.235 V, high RC | −40 | −55.0 | −58.8 | −41.6 | −40.5 | 72.5 | 80.7 |
| ss, 1.235 V, high RC | 85 | −72.5 | −60.2 | −45.6 | −52.2 | 102.6 | 85.9 |
| ff, 1.365 V, low RC | 85 | −61.4 | −59.5 | −44.3 | −45.5 | 110.7 | 105.2 |

The plan gave HD3 of −58 to −60 dBc and HD2 of −39 to −50 dBc at these five points, and 86 to 93 uVrms at tt 27 C, tt −40 C and ss 85 C. With G4 tied we reproduce them: HD3 −58.6 to −60.2 dBc, HD2 −38.8 to −52.2 dBc (0.2 and 2.2 dB outside the plan's range at the two ends) and noise of 92.1, 89.8 and 85.9 uVrms. This suggests that the probe had G4 moving with the f0 quads. With G4 at a fixed dV, HD3 at −40 C is 3.8 to 5.7 dB worse than the tied runs, and the noise moves by −14 to +17 uVrms. Over all 15 points the probe's sizes with the fixed G4 give −50.9 to −72.5 dBc, and the worst is again ff, −40 C.

The chosen point is 1.1 dB worse in HD3 and 4.7 dB worse in HD2 than the probe's sizes at tt, 27 C, and its noise is 8 uVrms lower, from the larger C and the lower r.

## Planted fault of DR9

M2 of the G2 quad at half its W, recalibrated at tt, 27 C, with G4 at the healthy nominal dV (`tclsh sizing/loop.tcl -param g2_m2_ratio=0.5 -out build/sizing/loop/fault.csv`, and the same with `$PROBE`; the healthy rows from the same commands without the fault ratio):

| Point | dV_f0 (V) | HD3 (dBc) | HD2 (dBc) | Noise (uVrms) | HP DC (mV) | BP DC (mV) |
|---|---|---|---|---|---|---|
| chosen, healthy | 0.1444 | −58.4 | −38.1 | 84.1 | +2.06 | +2.06 |
| chosen, M2 of G2 at half W | 0.1298 | −58.3 | −32.6 | 97.2 | +1.58 | +2.20 |
| probe sizes, healthy | 0.1575 | −59.5 | −42.8 | 92.1 | +2.19 | +2.19 |
| probe sizes, M2 of G2 at half W | 0.1400 | −59.1 | −32.9 | 108.0 | +1.65 | +2.36 |

Calibration converges under the fault (f0 500.0 and 499.7 kHz, Q 0.707 and 0.708), but HD3 does not move. The uncancelled square term of the faulted quad is second order, so it shows in HD2 (5.5 dB and 9.8 dB worse) and not in HD3. The review's prediction of −36 to −47 dBc is not reproduced with ideal CDBAs. The hd3 row at −45 dBc would not catch this fault, and the limits have no HD2 row, so unless the real CDBAs turn the extra HD2 into HD3 the fault stays a listed miss. A project row on HD2 at tt, 27 C (−38 dBc healthy against −33 dBc faulted here) would catch it, with a margin of about 5 dB at the chosen point.

## Limits of the study

- The CDBAs are ideal, with only the 1 nS and 20 fF at Z1. Input and output resistance, Cz at the integrators, current gain errors, CDBA noise and the clipping of the class-A paths are all left out.
- G4 at a fixed dV is harsher over temperature than the servo, and the tied G4 is gentler at the RC corners, so neither table is the product. The resistor corner's effect on G4 through the servo is not modelled.
- C1 and C2 are ideal capacitors scaled by the MiM corner, without the MiM's voltage coefficient.
- The DC levels were run with one sign of offset only, all three CDBAs alike, and without Monte Carlo.
- With the X common mode floating, the ideal CDBA converts none of it into a difference, so the common-mode rejection that the X stage needs is not tested here.
- Quantisation of the DAC codes is not modelled. dV_f0 and dV_Q are continuous.
