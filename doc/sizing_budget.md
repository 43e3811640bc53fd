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
| tt | -40 | 215.8 | 215.9 | 9.6 | 3.5 | 14.2 | 243.2 |
| tt | 27 | 217.6 | 217.7 | 8.0 | 3.5 | 14.2 | 243.4 |
| tt | 85 | 219.1 | 219.1 | 7.2 | 3.5 | 14.2 | 243.9 |
| ss, 1.235 V, high RC | -40 | 196.8 | 196.9 | 9.9 | 4.0 | 14.2 | 224.9 |
| ss, 1.235 V, high RC | 27 | 210.1 | 210.2 | 8.3 | 4.0 | 14.2 | 236.7 |
| ss, 1.235 V, high RC | 85 | 214.9 | 215.0 | 7.5 | 4.0 | 14.2 | 240.6 |
| ff, 1.365 V, low RC | -40 | 217.3 | 217.3 | 9.4 | 3.1 | 14.2 | 244.0 |
| ff, 1.365 V, low RC | 27 | 218.6 | 218.6 | 7.7 | 3.1 | 14.2 | 243.6 |
| ff, 1.365 V, low RC | 85 | 220.1 | 220.1 | 6.8 | 3.1 | 14.2 | 244.1 |
| sf | -40 | 209.2 | 209.5 | 9.6 | 3.5 | 14.2 | 236.8 |
| sf | 27 | 215.9 | 216.0 | 8.0 | 3.5 | 14.2 | 241.7 |
| sf | 85 | 218.3 | 218.4 | 7.1 | 3.5 | 14.2 | 243.2 |
| fs | -40 | 216.1 | 216.1 | 9.7 | 3.5 | 14.2 | 243.5 |
| fs | 27 | 217.7 | 217.7 | 8.0 | 3.5 | 14.2 | 243.4 |
| fs | 85 | 219.3 | 219.2 | 7.2 | 3.5 | 14.2 | 244.0 |

Currents in uA. The shaper takes 224.9 to 244.1 uA under the tone, within the 250 uA target and the 300 uA limit at every point, with the estimates as they stand. The three CDBAs take 196.8 to 220.1 uA at rest and pass the plan's 210 uA at 13 of the 15 points. The tone adds 0.3 uA at most, because the class-AB pull-ups of the buffers carry the peaks from a rest current that the tone hardly moves. The second review's case DR20 took 70 uA for the servo, string and bias; with that figure the shaper would take 290.1 uA at ff, 1.365 V, 85 C, still within the limit. The servo, string and bias are estimates until their cells exist.

## Noise

The loop's `.noise` at BP from 10 kHz to 10 MHz at every point, with each device's share summed by instance: the quads (xg1 to xg6), each CDBA (xc1 the summer, xc2 and xc3 the integrators, with the res_xhigh_po body noise of their noise views) and the bench's bias replica. The groups add up to the total within 1% in power, or the loop table's generator stops.

| Corner | T (C) | Total | Quads | CDBA1 | CDBA2 | CDBA3 | Bench bias |
|---|---|---|---|---|---|---|---|
| tt | -40 | 160.6 | 88.3 | 96.5 | 71.7 | 59.4 | 3.7 |
| tt | 27 | 179.6 | 93.6 | 108.0 | 85.2 | 67.2 | 5.5 |
| tt | 85 | 198.3 | 98.9 | 120.1 | 97.1 | 74.8 | 7.4 |
| ss, 1.235 V, high RC | -40 | 146.6 | 79.0 | 90.5 | 65.7 | 52.2 | 5.0 |
| ss, 1.235 V, high RC | 27 | 160.3 | 84.2 | 98.3 | 75.1 | 56.9 | 6.9 |
| ss, 1.235 V, high RC | 85 | 176.8 | 89.2 | 108.4 | 86.0 | 63.7 | 8.9 |
| ff, 1.365 V, low RC | -40 | 192.3 | 100.1 | 116.4 | 87.8 | 75.5 | 2.9 |
| ff, 1.365 V, low RC | 27 | 214.1 | 106.1 | 129.8 | 102.7 | 84.5 | 4.4 |
| ff, 1.365 V, low RC | 85 | 237.6 | 112.4 | 145.7 | 117.0 | 94.0 | 6.0 |
| sf | -40 | 160.6 | 87.9 | 96.0 | 71.7 | 61.0 | 3.4 |
| sf | 27 | 176.1 | 93.1 | 104.8 | 83.1 | 66.4 | 5.2 |
| sf | 85 | 192.9 | 98.7 | 115.0 | 94.1 | 73.1 | 7.2 |
| fs | -40 | 165.1 | 88.8 | 101.1 | 74.1 | 60.3 | 4.0 |
| fs | 27 | 186.3 | 94.1 | 114.9 | 88.4 | 69.4 | 5.8 |
| fs | 85 | 219.3 | 100.0 | 143.7 | 104.1 | 80.9 | 7.3 |

Noise in uVrms at BP. The total is 146.6 to 237.6 uVrms. It meets the 150 uVrms target at ss, 1.235 V, -40 C alone and passes the 200 uVrms limit at ff, 1.365 V, 27 C and 85 C and at fs, 85 C. The summer alone gives more than all six quads at every point, and at tt, 27 C each CDBA gives more than the quads that feed it (`checks/hand_cdba.tcl`). The noise rises by 30 to 54 uVrms from -40 C to 85 C at each corner, most of it in the CDBAs. The quads give 79 to 112 uVrms, more than the 72 to 97 uVrms of the ideal loop (`sizing/tables/loop.csv`), because the transistor CDBAs' current gains below one need larger gate drives for the same f0. The noise fallbacks at the three points past the limit are in `doc/cdba.md`.

## Checks

The budget holds one check of its own, on the ideal loop table. CDBA2's Xp is fed only by the Va device of G2, whose conductance is gA = G (r + 1)/2, so its peak is gA times the HP peak. At tt, 27 C, G = 2 pi 500.4 kHz 11.157 pF = 35.08 uS, r = 2.288 and HP peaks at 113.5 mV, which gives 6.55 uA against 7.24 uA simulated, 10.7% above it, within the 25% that we hold. The triode square term K v²/2 makes the half where HP falls below Vcm larger than the linear term. In the loop with the transistor CDBAs the X common mode is left to the quads, and the formula does not hold there.

The loop's noise at BP is compared with the cell benches' noise densities through the hand transfer functions in `checks/hand_cdba.tcl` (`doc/cdba.md`, Hand checks).

## Tests

`tests/budget.test` (43 cases) checks the verdicts just past 250 and 300 uA and 150 and 200 uVrms, the three CDBAs just past 210 uA, the verdict on the current under the tone rather than at rest, the master quad's and reference resistor's draw against r G V_test and G V_test, the sum of the estimates, the worst point of current and noise in both row orders, the best fallback in both orders and with a tie, the loop tables' readers on missing, doubled, garbled, short and foreign tables, the string tables, and the options.

## Limits of the budget

- The servo, the test voltage generator, the buffers of Vb and Vcm and the current reference are estimates. The string's unit resistor is flat over temperature in ngspice (`doc/sizing_dac.md`).
- The noise is that of one loop at its calibrated point with the bench's ideal supply, bias and gate sources. The noise of the DAC's taps at the quads' gates, of Vcm and of the reference is not included.
- The current under the tone is the mean over ten periods of a tone at f0. Tones away from f0, steps and start-up are not covered; after start-up the supply current is above its rest value for tens of milliseconds (`doc/cdba.md`).
