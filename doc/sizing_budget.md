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
| tt | -40 | 215.8 | 215.9 | 9.7 | 3.5 | 14.2 | 243.2 |
| tt | 27 | 217.7 | 217.7 | 8.0 | 3.5 | 14.2 | 243.4 |
| tt | 85 | 219.1 | 219.1 | 7.2 | 3.5 | 14.2 | 243.9 |
| ss, 1.235 V, high RC | -40 | 196.9 | 197.0 | 9.9 | 4.0 | 14.2 | 225.0 |
| ss, 1.235 V, high RC | 27 | 210.1 | 210.2 | 8.3 | 4.0 | 14.2 | 236.7 |
| ss, 1.235 V, high RC | 85 | 214.9 | 215.0 | 7.5 | 4.0 | 14.2 | 240.6 |
| ff, 1.365 V, low RC | -40 | 217.3 | 217.4 | 9.4 | 3.1 | 14.2 | 244.0 |
| ff, 1.365 V, low RC | 27 | 218.7 | 218.7 | 7.8 | 3.1 | 14.2 | 243.6 |
| ff, 1.365 V, low RC | 85 | 220.2 | 220.1 | 6.9 | 3.1 | 14.2 | 244.1 |
| sf | -40 | 209.2 | 209.5 | 9.6 | 3.5 | 14.2 | 236.8 |
| sf | 27 | 216.0 | 216.0 | 8.0 | 3.5 | 14.2 | 241.7 |
| sf | 85 | 218.4 | 218.4 | 7.2 | 3.5 | 14.2 | 243.3 |
| fs | -40 | 216.1 | 216.2 | 9.7 | 3.5 | 14.2 | 243.5 |
| fs | 27 | 217.7 | 217.7 | 8.0 | 3.5 | 14.2 | 243.4 |
| fs | 85 | 219.4 | 219.2 | 7.2 | 3.5 | 14.2 | 244.1 |

Currents in uA. The shaper takes 225.0 to 244.1 uA under the tone, within the 250 uA target and the 300 uA limit at every point, with the estimates as they stand. The three CDBAs take 196.9 to 220.2 uA at rest and pass the plan's 210 uA at 13 of the 15 points. The tone adds 0.3 uA at most, because the class-AB pull-ups of the buffers carry the peaks from a rest current that the tone hardly moves. The second review's case DR20 took 70 uA for the servo, string and bias; with that figure the shaper would take 290.1 uA at ff, 1.365 V, 85 C, still within the limit. The servo, string and bias are estimates until their cells exist.

## Noise

The loop's `.noise` at BP from 10 kHz to 10 MHz at every point, with each device's share summed by instance: the quads (xg1 to xg6), each CDBA (xc1 the summer, xc2 and xc3 the integrators, with the res_xhigh_po body noise of their noise views) and the bench's bias replica. The groups add up to the total within 1% in power, or the loop table's generator stops.

| Corner | T (C) | Total | Quads | CDBA1 | CDBA2 | CDBA3 | Bench bias |
|---|---|---|---|---|---|---|---|
| tt | -40 | 154.6 | 85.3 | 91.8 | 69.9 | 57.5 | 3.7 |
| tt | 27 | 171.2 | 89.6 | 101.3 | 82.7 | 64.4 | 5.7 |
| tt | 85 | 186.6 | 93.3 | 110.9 | 93.7 | 70.6 | 7.7 |
| ss, 1.235 V, high RC | -40 | 140.4 | 76.2 | 85.5 | 63.7 | 50.2 | 5.0 |
| ss, 1.235 V, high RC | 27 | 152.4 | 80.7 | 92.0 | 72.7 | 54.0 | 7.2 |
| ss, 1.235 V, high RC | 85 | 166.7 | 84.6 | 100.3 | 83.1 | 59.8 | 9.5 |
| ff, 1.365 V, low RC | -40 | 185.1 | 96.4 | 110.6 | 85.5 | 73.4 | 2.9 |
| ff, 1.365 V, low RC | 27 | 203.8 | 101.2 | 121.7 | 99.5 | 81.1 | 4.5 |
| ff, 1.365 V, low RC | 85 | 222.7 | 105.4 | 134.0 | 112.1 | 88.9 | 6.3 |
| sf | -40 | 154.5 | 84.7 | 91.2 | 69.7 | 59.2 | 3.4 |
| sf | 27 | 167.5 | 88.8 | 98.1 | 80.5 | 63.6 | 5.4 |
| sf | 85 | 180.8 | 92.3 | 105.7 | 90.4 | 68.9 | 7.6 |
| fs | -40 | 158.7 | 85.8 | 96.0 | 72.1 | 58.2 | 4.1 |
| fs | 27 | 177.4 | 90.0 | 107.7 | 85.7 | 66.1 | 5.9 |
| fs | 85 | 206.3 | 94.7 | 132.9 | 100.3 | 76.2 | 7.7 |

Noise in uVrms at BP, at the controls calibrated on the fitted f0 and Q. The total is 140.4 to 222.7 uVrms. It meets the 150 uVrms target at ss, 1.235 V, -40 C alone and passes the 200 uVrms limit at ff, 1.365 V, 27 C and 85 C and at fs, 85 C. The summer alone gives more than all six quads at every point, and at tt, 27 C each CDBA gives more than the quads that feed it (`checks/hand_cdba.tcl`). The noise rises by 26 to 48 uVrms from -40 C to 85 C at each corner, most of it in the CDBAs. The quads give 76 to 105 uVrms, more than the 72 to 97 uVrms of the ideal loop (`sizing/tables/loop.csv`). With the summer's follower at 40 x (4 x 4) um the same loop gave 143.1 to 229.4 uVrms, and on the phase zero 146.6 to 237.6 uVrms, at controls 10% to 13% higher in dV_f0, where f0 itself was 13% high. The noise fallbacks at the three points past the limit are in `doc/cdba.md`.

## Checks

The budget holds one check of its own, on the ideal loop table. CDBA2's Xp is fed only by the Va device of G2, whose conductance is gA = G (r + 1)/2, so its peak is gA times the HP peak. At tt, 27 C, G = 2 pi 500.0 kHz 11.157 pF = 35.05 uS, r = 2.291 and HP peaks at 113.7 mV, which gives 6.56 uA against 7.25 uA simulated, 10.6% above it, within the 25% that we hold. The triode square term K v²/2 makes the half where HP falls below Vcm larger than the linear term. In the loop with the transistor CDBAs the X common mode is left to the quads, and the formula does not hold there.

The loop's noise at BP is compared with the cell benches' noise densities through the hand transfer functions in `checks/hand_cdba.tcl` (`doc/cdba.md`, Hand checks).

## Tests

`tests/budget.test` (43 cases) checks the verdicts just past 250 and 300 uA and 150 and 200 uVrms, the three CDBAs just past 210 uA, the verdict on the current under the tone rather than at rest, the master quad's and reference resistor's draw against r G V_test and G V_test, the sum of the estimates, the worst point of current and noise in both row orders, the best fallback in both orders and with a tie, the loop tables' readers on missing, doubled, garbled, short and foreign tables, the string tables, and the options.

## Limits of the budget

- The servo, the test voltage generator, the buffers of Vb and Vcm and the current reference are estimates. The string's unit resistor is flat over temperature in ngspice (`doc/sizing_dac.md`).
- The noise is that of one loop at its calibrated point with the bench's ideal supply, bias and gate sources. The noise of the DAC's taps at the quads' gates, of Vcm and of the reference is not included.
- The current under the tone is the mean over ten periods of a tone at f0. Tones away from f0, steps and start-up are not covered; after start-up the supply current is above its rest value for tens of milliseconds (`doc/cdba.md`).
