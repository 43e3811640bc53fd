# Current and noise budget of the shaper

The budget takes the three CDBAs as the loop with the transistor CDBAs measured them at the 15 points (`sizing/tables/cdba_loop.csv`, see `doc/cdba.md`), adds estimates for the servo, the string and the bias, which are not drawn yet, and splits the noise at BP between the quads, the three CDBAs and the loop bench's own bias. Every figure below comes from `tclsh sizing/budget.tcl` (`make budget`) on the committed tables of this commit. It runs no simulation, writes `sizing/tables/budget_fixed.csv`, `budget_current.csv`, `budget_noise.csv` and `budget_checks.csv`, and exits with `FAIL budget: three CDBAs over 210 uA at rest at fs 85 C; noise over the limit at ff_high_supply_low_rc 85 C`. It fails when the shaper's current under the tone passes 300 uA at any point, when the three CDBAs pass the plan's 210 uA at rest, when the noise passes 200 uVrms at any point, or when its check is out of tolerance.

## Current

The loop bench supplies only the three CDBAs and their 1 uA reference currents from VDD, so its supply current at rest and its mean under the 100 mV tone at BP are the CDBAs' share. The rest of the shaper is estimated.

| Block | Part | Basis | Current (uA) |
|---|---|---|---|
| servo | amplifier | estimate | 4.0 |
| servo | test voltage generator | estimate | 2.0 |
| servo | master quad | r G V_test at V_test = 0.1 V, G = 2 pi f0 C and r of the ideal loop at the point | 6.9 to 9.9 |
| servo | reference resistor | G V_test | 3.1 to 4.0 |
| string | VDD to the master tap | servo headroom of `dac_corners.csv` over the 100 units above the master at the unit resistor of `kit_res.csv`, worst at ff, 1.365 V, -40 C | 2.0 |
| bias | Vb replica | ibias of the loop bench | 0.2 |
| bias | Vb buffer | estimate | 2.0 |
| bias | Vcm buffer | estimate | 2.0 |
| bias | current reference | estimate | 2.0 |

| Corner | T (C) | Three CDBAs at rest | Under the tone | Master quad | Reference resistor | Others | Shaper under the tone |
|---|---|---|---|---|---|---|---|
| tt | -40 | 214.2 | 214.5 | 9.7 | 3.5 | 14.2 | 241.8 |
| tt | 27 | 216.4 | 216.6 | 8.0 | 3.5 | 14.2 | 242.3 |
| tt | 85 | 218.2 | 218.4 | 7.2 | 3.5 | 14.2 | 243.3 |
| ss, 1.235 V, high RC | -40 | 194.5 | 194.7 | 9.9 | 4.0 | 14.2 | 222.8 |
| ss, 1.235 V, high RC | 27 | 208.2 | 208.4 | 8.3 | 4.0 | 14.2 | 234.9 |
| ss, 1.235 V, high RC | 85 | 213.3 | 213.5 | 7.5 | 4.0 | 14.2 | 239.1 |
| ff, 1.365 V, low RC | -40 | 216.5 | 216.7 | 9.4 | 3.1 | 14.2 | 243.4 |
| ff, 1.365 V, low RC | 27 | 218.2 | 218.4 | 7.8 | 3.1 | 14.2 | 243.4 |
| ff, 1.365 V, low RC | 85 | 220.4 | 220.6 | 6.9 | 3.1 | 14.2 | 244.7 |
| sf | -40 | 206.8 | 207.3 | 9.6 | 3.5 | 14.2 | 234.6 |
| sf | 27 | 213.9 | 214.2 | 8.0 | 3.5 | 14.2 | 239.8 |
| sf | 85 | 216.6 | 216.9 | 7.2 | 3.5 | 14.2 | 241.7 |
| fs | -40 | 215.4 | 215.6 | 9.7 | 3.5 | 14.2 | 243.0 |
| fs | 27 | 217.5 | 217.7 | 8.0 | 3.5 | 14.2 | 243.4 |
| fs | 85 | 220.6 | 220.8 | 7.2 | 3.5 | 14.2 | 245.6 |

Currents in uA. The shaper takes 222.8 to 245.6 uA under the tone, within the 250 uA target and the 300 uA limit at every point, with the estimates as they stand. The three CDBAs take 194.5 to 220.6 uA at rest and pass the plan's 210 uA at 12 of the 15 points. The tone adds 0.5 uA at most, because the class-AB pull-ups of the buffers carry the peaks from a rest current that the tone hardly moves. The second review's case DR20 took 70 uA for the servo, string and bias; with that figure the shaper would take 290.8 uA at fs, 85 C, still within the limit. The servo, string and bias are estimates until their cells exist.

## Noise

The loop's `.noise` at BP from 10 kHz to 10 MHz at every point, with each device's share summed by instance: the quads (xg1 to xg6), each CDBA (xc1 the summer, xc2 and xc3 the integrators, with the res_xhigh_po body noise of their noise views) and the bench's bias replica. The groups add up to the total within 1% in power, or the loop table's generator stops.

| Corner | T (C) | Total | Quads | CDBA1 | CDBA2 | CDBA3 | Bench bias |
|---|---|---|---|---|---|---|---|
| tt | -40 | 154.5 | 85.3 | 91.7 | 69.8 | 57.5 | 3.7 |
| tt | 27 | 171.0 | 89.5 | 101.3 | 82.6 | 64.2 | 5.5 |
| tt | 85 | 186.6 | 93.4 | 111.0 | 93.6 | 70.5 | 7.4 |
| ss, 1.235 V, high RC | -40 | 140.3 | 76.1 | 85.5 | 63.6 | 50.2 | 5.0 |
| ss, 1.235 V, high RC | 27 | 152.3 | 80.6 | 91.9 | 72.7 | 53.9 | 7.0 |
| ss, 1.235 V, high RC | 85 | 166.5 | 84.6 | 100.2 | 82.9 | 59.6 | 9.2 |
| ff, 1.365 V, low RC | -40 | 184.9 | 96.4 | 110.6 | 85.4 | 73.3 | 2.8 |
| ff, 1.365 V, low RC | 27 | 203.6 | 101.1 | 121.6 | 99.4 | 81.0 | 4.3 |
| ff, 1.365 V, low RC | 85 | 222.4 | 105.3 | 133.9 | 112.0 | 88.6 | 5.9 |
| sf | -40 | 154.4 | 84.6 | 91.1 | 69.7 | 59.2 | 3.4 |
| sf | 27 | 167.3 | 88.7 | 98.1 | 80.4 | 63.5 | 5.3 |
| sf | 85 | 180.5 | 92.2 | 105.7 | 90.2 | 68.7 | 7.4 |
| fs | -40 | 158.6 | 85.8 | 96.0 | 72.0 | 58.0 | 3.9 |
| fs | 27 | 177.2 | 90.0 | 107.7 | 85.6 | 65.8 | 5.7 |
| fs | 85 | 206.0 | 94.6 | 132.9 | 100.1 | 75.8 | 7.1 |

Noise in uVrms at BP, at the controls calibrated on the fitted f0 and Q. The total is 140.3 to 222.4 uVrms. It meets the 150 uVrms target at ss, 1.235 V, -40 C alone and passes the 200 uVrms limit at ff, 1.365 V, 27 C and 85 C and at fs, 85 C. The summer alone gives more than all six quads at every point, and at tt, 27 C each CDBA gives more than the quads that feed it (`checks/hand_cdba.tcl`). The noise rises by 26 to 47 uVrms from -40 C to 85 C at each corner, most of it in the CDBAs. The quads give 76 to 105 uVrms, more than the 72 to 97 uVrms of the ideal loop (`sizing/tables/loop.csv`). With the summer's follower at 40 x (4 x 4) um the same loop gave 143.1 to 229.4 uVrms, and on the phase zero 146.6 to 237.6 uVrms, at controls 10% to 13% higher in dV_f0, where f0 itself was 13% high. The noise fallbacks at the three points past the limit are in `doc/cdba.md`.

## Checks

The budget holds one check of its own, on the ideal loop table. CDBA2's Xp is fed only by the Va device of G2, whose conductance is gA = G (r + 1)/2, so its peak is gA times the HP peak. At tt, 27 C, G = 2 pi 500.0 kHz 11.157 pF = 35.05 uS, r = 2.291 and HP peaks at 113.7 mV, which gives 6.56 uA against 7.25 uA simulated, 10.6% above it, within the 25% that we hold. The triode square term K v²/2 makes the half where HP falls below Vcm larger than the linear term. In the loop with the transistor CDBAs the X common mode is left to the quads, and the formula does not hold there.

The loop's noise at BP is compared with the cell benches' noise densities through the hand transfer functions in `checks/hand_cdba.tcl` (`doc/cdba.md`, Hand checks).

## Tests

`tests/budget.test` (43 cases) checks the verdicts just past 250 and 300 uA and 150 and 200 uVrms, the three CDBAs just past 210 uA, the verdict on the current under the tone rather than at rest, the master quad's and reference resistor's draw against r G V_test and G V_test, the sum of the estimates, the worst point of current and noise in both row orders, the best fallback in both orders and with a tie, the loop tables' readers on missing, doubled, garbled, short and foreign tables, the string tables, and the options.

## Limits of the budget

- The servo, the test voltage generator, the buffers of Vb and Vcm and the current reference are estimates. The string's unit resistor is flat over temperature in ngspice (`doc/sizing_dac.md`).
- The noise is that of one loop at its calibrated point with the bench's ideal supply, bias and gate sources. The noise of the DAC's taps at the quads' gates, of Vcm and of the reference is not included.
- The current under the tone is the mean over ten periods of a tone at f0. Tones away from f0, steps and start-up are not covered; after start-up the supply current is above its rest value for tens of milliseconds (`doc/cdba.md`).
