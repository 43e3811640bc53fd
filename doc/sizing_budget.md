# Current and noise budget of the shaper

The budget takes the three CDBAs as the loop with the transistor CDBAs measured them at the 15 points (`sizing/tables/cdba_loop.csv`, see `doc/cdba.md`), adds estimates for the servo, the string and the bias, which are not drawn yet, and splits the noise at BP between the quads, the three CDBAs and the loop bench's own bias. Every figure below comes from `tclsh sizing/budget.tcl` (`make budget`) on the committed tables of this commit. It runs no simulation, writes `sizing/tables/budget_fixed.csv`, `budget_current.csv`, `budget_noise.csv` and `budget_checks.csv`, and exits with `FAIL budget: three CDBAs over 210 uA at rest at ff_high_supply_low_rc 85 C; noise over the limit at ff_high_supply_low_rc 85 C`. It fails when the shaper's current under the tone passes 300 uA at any point, when the three CDBAs pass the plan's 210 uA at rest, when the noise passes 200 uVrms at any point, or when its check is out of tolerance.

## Current

The loop bench supplies only the three CDBAs and their 1 uA reference currents from VDD, so its supply current at rest and its mean under the 100 mV tone at BP are the CDBAs' share. The rest of the shaper is estimated.

| Block | Part | Basis | Current (uA) |
|---|---|---|---|
| servo | amplifier | estimate | 4.0 |
| servo | test voltage generator | estimate | 2.0 |
| servo | master quad | r G V_test at V_test = 0.1 V, G = 2 pi f0 C and r of the ideal loop at the point | 6.8 to 9.9 |
| servo | reference resistor | G V_test | 3.1 to 4.0 |
| string | VDD to the master tap | servo headroom of `dac_corners.csv` over the 100 units above the master at the unit resistor of `kit_res.csv`, worst at ff, 1.365 V, -40 C | 2.0 |
| bias | Vb replica | ibias of the loop bench | 0.2 |
| bias | Vb buffer | estimate | 2.0 |
| bias | Vcm buffer | estimate | 2.0 |
| bias | current reference | estimate | 2.0 |

| Corner | T (C) | Three CDBAs at rest | Under the tone | Master quad | Reference resistor | Others | Shaper under the tone |
|---|---|---|---|---|---|---|---|
| tt | -40 | 215.8 | 215.8 | 9.6 | 3.5 | 14.2 | 243.1 |
| tt | 27 | 217.6 | 217.6 | 8.0 | 3.5 | 14.2 | 243.3 |
| tt | 85 | 219.1 | 219.1 | 7.2 | 3.5 | 14.2 | 243.9 |
| ss, 1.235 V, high RC | -40 | 196.8 | 196.9 | 9.9 | 4.0 | 14.2 | 224.9 |
| ss, 1.235 V, high RC | 27 | 210.1 | 210.1 | 8.3 | 4.0 | 14.2 | 236.6 |
| ss, 1.235 V, high RC | 85 | 214.9 | 214.9 | 7.5 | 4.0 | 14.2 | 240.6 |
| ff, 1.365 V, low RC | -40 | 217.3 | 217.3 | 9.4 | 3.1 | 14.2 | 244.0 |
| ff, 1.365 V, low RC | 27 | 218.6 | 218.6 | 7.7 | 3.1 | 14.2 | 243.6 |
| ff, 1.365 V, low RC | 85 | 220.1 | 220.0 | 6.9 | 3.1 | 14.2 | 244.1 |
| sf | -40 | 209.2 | 209.5 | 9.6 | 3.5 | 14.2 | 236.7 |
| sf | 27 | 215.9 | 216.0 | 8.0 | 3.5 | 14.2 | 241.7 |
| sf | 85 | 218.3 | 218.4 | 7.2 | 3.5 | 14.2 | 243.2 |
| fs | -40 | 216.1 | 216.1 | 9.7 | 3.5 | 14.2 | 243.4 |
| fs | 27 | 217.7 | 217.6 | 8.1 | 3.5 | 14.2 | 243.3 |
| fs | 85 | 219.3 | 219.2 | 7.2 | 3.5 | 14.2 | 244.0 |

Currents in uA. The shaper takes 224.9 to 244.1 uA under the tone, within the 250 uA target and the 300 uA limit at every point, with the estimates as they stand. The three CDBAs take 196.8 to 220.1 uA at rest and pass the plan's 210 uA at 13 of the 15 points. The tone adds 0.3 uA at most, because the class-AB pull-ups of the buffers carry the peaks from a rest current that the tone hardly moves. The second review's case DR20 took 70 uA for the servo, string and bias; with that figure the shaper would take 290.1 uA at ff, 1.365 V, 85 C, still within the limit. The servo, string and bias are estimates until their cells exist.

## Noise

The loop's `.noise` at BP from 10 kHz to 10 MHz at every point, with each device's share summed by instance: the quads (xg1 to xg6), each CDBA (xc1 the summer, xc2 and xc3 the integrators, with the res_xhigh_po body noise of their noise views) and the bench's bias replica. The groups add up to the total within 1% in power, or the loop table's generator stops.

| Corner | T (C) | Total | Quads | CDBA1 | CDBA2 | CDBA3 | Bench bias |
|---|---|---|---|---|---|---|---|
| tt | -40 | 157.4 | 86.9 | 94.2 | 70.4 | 57.9 | 3.7 |
| tt | 27 | 174.6 | 91.5 | 104.5 | 83.3 | 64.8 | 5.5 |
| tt | 85 | 191.5 | 96.2 | 115.3 | 94.7 | 71.4 | 7.5 |
| ss, 1.235 V, high RC | -40 | 143.1 | 77.6 | 88.1 | 64.1 | 50.5 | 5.0 |
| ss, 1.235 V, high RC | 27 | 155.6 | 82.5 | 95.1 | 73.2 | 54.5 | 7.0 |
| ss, 1.235 V, high RC | 85 | 170.8 | 87.0 | 104.1 | 83.7 | 60.5 | 9.1 |
| ff, 1.365 V, low RC | -40 | 188.7 | 98.5 | 113.8 | 86.4 | 74.0 | 2.9 |
| ff, 1.365 V, low RC | 27 | 208.5 | 103.9 | 125.8 | 100.7 | 81.9 | 4.4 |
| ff, 1.365 V, low RC | 85 | 229.4 | 109.2 | 139.8 | 114.0 | 90.0 | 6.1 |
| sf | -40 | 157.5 | 86.5 | 93.9 | 70.4 | 59.7 | 3.4 |
| sf | 27 | 171.1 | 90.9 | 101.4 | 81.3 | 64.1 | 5.2 |
| sf | 85 | 186.1 | 95.7 | 110.2 | 91.7 | 69.7 | 7.3 |
| fs | -40 | 161.5 | 87.4 | 98.6 | 72.6 | 58.6 | 4.1 |
| fs | 27 | 181.1 | 92.1 | 111.2 | 86.4 | 66.7 | 5.8 |
| fs | 85 | 211.3 | 97.3 | 137.7 | 101.2 | 77.0 | 7.5 |

Noise in uVrms at BP, at the controls calibrated on the fitted f0 and Q. The total is 143.1 to 229.4 uVrms. It meets the 150 uVrms target at ss, 1.235 V, -40 C alone and passes the 200 uVrms limit at ff, 1.365 V, 27 C and 85 C and at fs, 85 C. The summer alone gives more than all six quads at every point, and at tt, 27 C each CDBA gives more than the quads that feed it (`checks/hand_cdba.tcl`). The noise rises by 28 to 50 uVrms from -40 C to 85 C at each corner, most of it in the CDBAs. The quads give 78 to 109 uVrms, more than the 72 to 97 uVrms of the ideal loop (`sizing/tables/loop.csv`). On the phase zero the same loop gave 146.6 to 237.6 uVrms, at controls 10% to 13% higher in dV_f0, where f0 itself was 13% high. The noise fallbacks at the three points past the limit are in `doc/cdba.md`.

## Checks

The budget holds one check of its own, on the ideal loop table. CDBA2's Xp is fed only by the Va device of G2, whose conductance is gA = G (r + 1)/2, so its peak is gA times the HP peak. At tt, 27 C, G = 2 pi 500.0 kHz 11.157 pF = 35.05 uS, r = 2.291 and HP peaks at 113.7 mV, which gives 6.56 uA against 7.25 uA simulated, 10.6% above it, within the 25% that we hold. The triode square term K v²/2 makes the half where HP falls below Vcm larger than the linear term. In the loop with the transistor CDBAs the X common mode is left to the quads, and the formula does not hold there.

The loop's noise at BP is compared with the cell benches' noise densities through the hand transfer functions in `checks/hand_cdba.tcl` (`doc/cdba.md`, Hand checks).

## Tests

`tests/budget.test` (43 cases) checks the verdicts just past 250 and 300 uA and 150 and 200 uVrms, the three CDBAs just past 210 uA, the verdict on the current under the tone rather than at rest, the master quad's and reference resistor's draw against r G V_test and G V_test, the sum of the estimates, the worst point of current and noise in both row orders, the best fallback in both orders and with a tie, the loop tables' readers on missing, doubled, garbled, short and foreign tables, the string tables, and the options.

## Limits of the budget

- The servo, the test voltage generator, the buffers of Vb and Vcm and the current reference are estimates. The string's unit resistor is flat over temperature in ngspice (`doc/sizing_dac.md`).
- The noise is that of one loop at its calibrated point with the bench's ideal supply, bias and gate sources. The noise of the DAC's taps at the quads' gates, of Vcm and of the reference is not included.
- The current under the tone is the mean over ten periods of a tone at f0. Tones away from f0, steps and start-up are not covered; after start-up the supply current is above its rest value for tens of milliseconds (`doc/cdba.md`).
