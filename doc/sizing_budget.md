# Current and noise budget of the CDBAs

We size the class-A bias of each CDBA from the loop study's peak currents, add the servo, the bias and the string, and carry the noise of the CDBAs' shunt and mirror devices and of the buffers to BP through the loop at every corner and temperature. The CDBAs are not drawn yet, so every device below is an assumption that we state, and the figures are a budget, not a simulation of the CDBA.

All figures come from `tclsh sizing/budget.tcl`, which reads `sizing/tables/loop.csv` (written by `tclsh sizing/loop.tcl -all -tied`, G4 following the f0 quads) and refuses a table of the other mode unless given `-mode fixed`. It writes `sizing/tables/budget_current.csv`, `budget_noise.csv` and `budget_checks.csv`, takes 121 ngspice runs and about 30 s, and exits with `FAIL budget: noise over the limit at ff_high_supply_low_rc 85 C`. It fails when the class-AB supply current passes its limit, when the noise total with the class-A devices passes its limit at any point, or when a check is out of its tolerance.

## Current

Each CDBA has a flipped voltage follower at Xp and one at Xn, whose shunts carry the quads' current. Their drain currents are copied to Z: the Xp copy sinks from Z, and the Xn copy returns through a PMOS mirror that sources into Z. The quiescent currents of the two paths cancel at Z only if both followers run at the same bias, so each CDBA has one bias Ib for Xp and Xn, 1.5 times the larger of the two peaks over the 15 points. The follower sources no more than Ib, so the margin covers the sourcing half. Away from f0, a tone of the same input amplitude raises HP by up to 1.25 and LP by up to 1.44 over their peaks at f0 (G1/G4 = G1/G6 = sqrt(2), against 113.5 mV and 97.9 mV at tt, 27 C), so 1.5 covers one node off f0 with little to spare. The terminal currents at other frequencies were not simulated. The buffer's class-A output stage takes 1.5 times its output peak.

| Stage | Class-A branches | Class-AB branches |
|---|---|---|
| Input | 2 at Ib (one follower at Xp, one at Xn) | 4 at Ib/4 (a push and a pull half, and one branch that sets Iq, for each) |
| Z copy | 2 at Ib (Xp copy with the mirror output, Xn copy with the mirror diode) | 4 at Ib/4 |
| Buffer output | 1 at 1.5 times the peak | 2 at a quarter of that |

For class AB we take a quiescent current of a quarter of the class-A bias. A square-law push-pull pair whose two gate-source voltages sum to a constant gives 4 sqrt(Iq) x, linear until one half cuts off at 4 Iq, so Iq = Ib/4 carries the same peak with the same margin. Real devices near weak inversion leave this law before the cut-off, so the fraction is optimistic for a pair at small Vov.

| Block | Part | Basis | Peak (uA) | Worst point | Class A (uA) | Class AB (uA) |
|---|---|---|---|---|---|---|
| CDBA1 | input stage | 1.5 x the Xn peak | 20.7 | fs, −40 C | 62.2 | 31.1 |
| CDBA1 | Z copy | 1.5 x the Xn peak | 20.7 | fs, −40 C | 62.2 | 31.1 |
| CDBA1 | buffer output stage | 1.5 x the output peak | 27.4 | ss, 1.235 V, high RC, −40 C | 41.1 | 20.6 |
| CDBA1 | buffer first stage | assumed tail | | | 6.0 | 6.0 |
| CDBA2 | input stage | 1.5 x the Xp peak | 8.8 | ss, 1.235 V, high RC, −40 C | 26.5 | 13.3 |
| CDBA2 | Z copy | 1.5 x the Xp peak | 8.8 | ss, 1.235 V, high RC, −40 C | 26.5 | 13.3 |
| CDBA2 | buffer output stage | 1.5 x the output peak | 34.2 | ss, 1.235 V, high RC, −40 C | 51.4 | 25.7 |
| CDBA2 | buffer first stage | assumed tail | | | 6.0 | 6.0 |
| CDBA3 | input stage | 1.5 x the Xp peak | 8.9 | ss, 1.235 V, high RC, −40 C | 26.7 | 13.4 |
| CDBA3 | Z copy | 1.5 x the Xp peak | 8.9 | ss, 1.235 V, high RC, −40 C | 26.7 | 13.4 |
| CDBA3 | buffer output stage | 1.5 x the output peak | 13.8 | ff, 1.365 V, low RC, −40 C | 20.8 | 10.4 |
| CDBA3 | buffer first stage | assumed tail | | | 6.0 | 6.0 |
| servo | amplifier | assumed | | | 4.0 | 4.0 |
| servo | master quad | r G V_test, V_test = 0.1 V | | ss, 1.235 V, high RC, −40 C | 9.9 | 9.9 |
| servo | reference resistor | G V_test | | ss, 1.235 V, high RC, −40 C | 4.0 | 4.0 |
| servo | test voltage generator | assumed | | | 2.0 | 2.0 |
| string | VDD to the master tap | headroom over the 100 upper units | | ff, 1.365 V, low RC, −40 C | 2.0 | 2.0 |
| bias | Vb replica | ibias of the loop bench | | | 0.2 | 0.2 |
| bias | Vb buffer | assumed | | | 2.0 | 2.0 |
| bias | Vcm buffer | assumed | | | 2.0 | 2.0 |
| bias | current reference | assumed | | | 2.0 | 2.0 |
| total | | | | | 390.1 | 218.1 |

Class A needs 390 uA, past the 300 uA limit, and class AB needs 218 uA, within the 250 uA target. The CDBAs take 362 uA of the class-A total, and CDBA1's input stage and Z copy alone take 124 uA. G is 2 pi f0 C at each point, the master quad draws r G V_test from its source, and the string current is the servo headroom of `sizing/tables/dac_corners.csv` over the 100 units above the master (from `dac_f0.csv`) at the unit resistor of `kit_res.csv`. With the fixed-G4 table (`tclsh sizing/budget.tcl -loop sizing/tables/loop_fixed_g4.csv -mode fixed -out build/sizing/budget/fixed`), CDBA1's peak is 22.7 uA at ff, −40 C and the totals are 409.7 uA and 227.7 uA.

We compared one peak with the hand value. CDBA2's Xp is fed only by the Va device of G2, whose conductance is gA = G (r + 1)/2, so the peak is gA times the HP peak. At tt, 27 C, G = 2 pi 500.4 kHz 11.157 pF = 35.08 uS, r = 2.288 and HP peaks at 113.5 mV, which gives 6.55 uA against 7.25 uA simulated, 10.7% above it, within the 25% that we hold (a factor of two is −50% or +100%). The triode square term K v²/2 makes the half where HP falls below Vcm larger than the linear term, and the HP peak includes HP's own distortion. At Xn2 the same formula with gB = G (r − 1)/2 gives 2.56 uA against 3.76 uA, a third low, because the square term is then a large part of the current. The budget therefore uses the simulated peaks and not the formula.

## Noise

AC runs of `benches/khn_loop.sp` at each point of the loop table, with its calibrated dV_f0, dV_Q, dV_G4 and C, inject 1 A into z1, z2 or z3, or 1 V in series with a buffer output, one at a time. The bench's input keeps its AC of 1 V, so |T(f)| is the difference from a run without injection. The run without injection must give the table's f0 within 0.2%. The grid is the bench's, 200 points a decade from 10 kHz to 10 MHz (601 points), and the integrand is taken as a power of f between neighbouring points and integrated exactly on each interval, which is the rule of ngspice's `.noise`. Against a hand case, a white source through one pole at 500 kHz integrates to 6e-6 of the closed form on this grid, and a pole at 300 kHz to 0.23% on a grid of 10 points a decade.

`benches/kit_noise.sp` holds an nfet_01v8_lvt (W = 3 um, L = 1 um, source at ground, drain at 0.25 V) and a pfet_01v8_lvt (W = 13 um, L = 1 um, source at VDD, drain 0.4 V below it) at 10 uA each, a gate loop fixing the drain current exactly at DC and leaving the gate an AC ground. At tt, 27 C the overdrives are 0.152 V and 0.154 V, and gm is 111 uS and 103 uS. Over the 15 points the overdrive moves from 0.118 V to 0.187 V (nfet) and 0.115 V to 0.197 V (pfet) at the same W and current.

| Device at 10 uA, tt, 27 C | 10 kHz | 100 kHz | 1 MHz | 10 MHz |
|---|---|---|---|---|
| nfet, pA/sqrt(Hz) | 6.68 | 2.44 | 1.87 | 1.83 |
| pfet, pA/sqrt(Hz) | 3.29 | 1.65 | 1.29 | 1.23 |

The CDBA's devices are parallel units of these at the CDBA's Ib, so a density scales by Ib/10 uA. Each CDBA injects at its Z node the noise of eight devices, each at Ib and each reaching Z with a gain of one: four NMOS (the Xp and Xn shunts and their Z copies) and four PMOS (the two followers' bias sources, whose current the shunts carry, and the diode and output of the Xn return mirror). Ib is 31.1 uA, 13.3 uA and 13.4 uA for CDBA1 to CDBA3. The bench runs at every point and the density is interpolated in log-log onto the AC grid. The flicker column is the part above each device's 10 MHz density.

The buffer is assumed to have 20 nV/sqrt(Hz) white output noise with a 100 kHz flicker corner, about what an NMOS pair of 2.7 uA a side near weak inversion with a PMOS load at a large overdrive gives, which is the 6 uA tail of the current table. The quads' noise is the loop table's `.noise` at BP.

| Corner | T (C) | Vov n, p (V) | Quads | CDBA1 | CDBA2 | CDBA3 | CDBA flicker | HP buffer | BP buffer | LP buffer | Total | Total, class AB at rest | Room for the CDBAs |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | −40 | 0.119, 0.132 | 80.7 | 162.0 | 105.8 | 132.7 | 106.0 | 0.1 | 62.6 | 15.6 | 256.3 | 195.4 | 108.7 |
| tt | 27 | 0.152, 0.154 | 84.1 | 169.9 | 111.0 | 135.7 | 102.3 | 0.1 | 62.6 | 15.7 | 266.1 | 202.6 | 106.1 |
| tt | 85 | 0.184, 0.173 | 87.1 | 177.1 | 115.6 | 138.7 | 99.5 | 0.1 | 62.6 | 15.6 | 275.2 | 209.2 | 103.7 |
| ss, 1.235 V, high RC | −40 | 0.121, 0.123 | 72.1 | 143.0 | 93.4 | 117.8 | 95.4 | 0.1 | 62.6 | 15.6 | 228.9 | 175.8 | 114.6 |
| ss, 1.235 V, high RC | 27 | 0.155, 0.144 | 75.5 | 149.7 | 97.8 | 120.2 | 91.7 | 0.1 | 62.6 | 15.6 | 237.2 | 181.9 | 112.4 |
| ss, 1.235 V, high RC | 85 | 0.187, 0.163 | 78.6 | 155.9 | 101.8 | 122.6 | 89.0 | 0.1 | 62.6 | 15.6 | 245.1 | 187.6 | 110.3 |
| ff, 1.365 V, low RC | −40 | 0.118, 0.143 | 91.2 | 184.8 | 120.7 | 150.7 | 118.8 | 0.1 | 62.6 | 15.7 | 289.6 | 219.5 | 100.1 |
| ff, 1.365 V, low RC | 27 | 0.150, 0.165 | 94.4 | 194.1 | 126.8 | 154.4 | 115.0 | 0.1 | 62.6 | 15.7 | 301.2 | 227.8 | 97.1 |
| ff, 1.365 V, low RC | 85 | 0.182, 0.185 | 97.4 | 202.6 | 132.3 | 158.1 | 112.0 | 0.1 | 62.6 | 15.7 | 311.8 | 235.4 | 94.1 |
| sf | −40 | 0.119, 0.115 | 80.5 | 163.9 | 107.0 | 135.1 | 110.1 | 0.1 | 62.6 | 15.6 | 259.3 | 197.3 | 108.9 |
| sf | 27 | 0.153, 0.136 | 84.1 | 171.8 | 112.2 | 137.8 | 105.6 | 0.1 | 62.6 | 15.7 | 268.9 | 204.4 | 106.1 |
| sf | 85 | 0.184, 0.154 | 86.8 | 178.2 | 116.4 | 140.2 | 102.1 | 0.1 | 62.6 | 15.6 | 276.9 | 210.2 | 103.9 |
| fs | −40 | 0.120, 0.155 | 80.9 | 159.8 | 104.4 | 130.3 | 102.3 | 0.1 | 62.6 | 15.6 | 253.2 | 193.4 | 108.6 |
| fs | 27 | 0.152, 0.177 | 84.0 | 167.5 | 109.4 | 133.3 | 98.9 | 0.1 | 62.6 | 15.6 | 262.7 | 200.3 | 106.2 |
| fs | 85 | 0.184, 0.197 | 87.2 | 175.2 | 114.4 | 136.8 | 96.8 | 0.1 | 62.6 | 15.6 | 272.5 | 207.4 | 103.6 |

Noise in uVrms from 10 kHz to 10 MHz at BP. The total adds every column in power except the flicker column, which is part of the CDBA columns. The class-AB column takes twice the devices at a quarter of the current, which halves the CDBAs' noise power at rest. The room is what the 150 uVrms target leaves for the three CDBAs together after the quads and the buffers.

The total is 229 to 312 uVrms, past the 200 uVrms limit at every point, and worst at ff, 1.365 V, 85 C. At that point the three CDBAs give 289 uVrms together against 94 uVrms of room, so their noise power would have to fall by a factor of 9.4. Class AB at rest brings the total to 176 to 235 uVrms, which still misses the limit at 9 points and the target at all 15. A sixth to a fifth of the CDBAs' noise power is flicker. The HP buffer hardly reaches BP, because the summer's loop through G4 holds HP against a voltage in series with its output, while the BP buffer's noise reaches BP unfiltered over the whole band and takes 62.6 uVrms on its own. The CDBAs' noise is therefore the item that breaks the budget. At tt, 27 C one NMOS at Ib2 has 1.7 times the white noise power of the G2 quad that it serves (2r 4kT G) and one PMOS 0.8 times, and eight of them inject at Z2.

One point was compared with `.noise`. The script writes a copy of the tt, 27 C deck with a 10 kohm resistor from z1 to Vcm and a VCCS of −1/R across it, runs `.noise` at BP on the same grid, and reads the resistor's own integrated output noise. It gives 26.825 uVrms, and 4kT/R through the script's |T|² gives 26.825 uVrms (−2e-7). Because both use the same grid and the same rule, this checks the transfer, the units and the integration, but not the grid's resolution, which the hand case above covers.

## Tests

`tests/budget.test` (40 cases, under a second) checks the integration rule against the one-pole and 1/f closed forms, totals just past 250 and 300 uA and 150 and 200 uVrms, the worst point and the whole current budget in both row orders and with a tie, the hand peak failing at twice and half its value, missing, garbled, short and wrong-mode loop tables and missing string tables, and the noise assembly, the injection difference the `.noise` copy with mocked runs, the scales of a fallback table, and the options. `tclsh tests/all.tcl` gives 215 passed, 0 failed (after `make test` has built the layouts).

## Limits of the budget

- The CDBA topology, its device counts, the overdrive and the class-AB branch counts are assumptions. The class-AB noise is at rest, and it rises with the signal as the active half's current grows.
- The followers of the input stage are left out of the noise. A follower's noise sets a voltage at X that drives current through the quads' conductance r ΣG into the shunt. At CDBA1 r ΣG is about 390 uS against the follower's 345 uS at Ib1, so each follower adds 1.26 times an NMOS at Ib1, 43% more white noise power at CDBA1 (about 20% in its noise), and 0.30 times an NMOS at CDBA2 and CDBA3 (about 5%). The bias sources are taken as independent, while a shared reference would correlate them.
- The peaks are those of a tone at f0 for 100 mV at BP with Q = 0.707. Q codes above 0.707, tones away from f0 beyond the margin, and the fixed-G4 bound (+10% at CDBA1) are not covered. Xp and Xn of CDBA2 and CDBA3 share a bias although their peaks differ by a factor of two.
- The input resistance target of about 50 ohm is not part of the budget. A plain follower gives about 1/(gm2 gm1 ro1), which at these biases is likely well above 50 ohm, so the shunt loop will need gain rather than current.
- The servo, the test voltage generator, the buffers and the bias blocks are assumed figures. The string's unit resistor is flat over temperature in ngspice (`doc/sizing_dac.md`), so its current at 85 C would be about 15% higher, less than 0.3 uA.
- The noise of a real Rz at Z1, the Vcm and Vb buffers and the mismatch of the mirrors are not included. The HP buffer's small share rests on the summer's loop gain with the bench's 1 nS at Z1.
