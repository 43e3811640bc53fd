Design review table
===================

This table carries the findings of the design review of the plan, and the cases of the second review, forward into the project. Each row names the test or run that covers it and its state on the current main branch. A row is closed only when that test or run exists and passes in CI.

The figures below name the run that made each. The signed-off cells are the sized quads of `doc/sizing.md`.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 10

   * - ID
     - Finding
     - Test or run that covers it
     - State
   * - DR1
     - A large Vov_b gives r of 7 and more, and the r-weighted class-A current exceeds 300 uA.
     - Sizing study (``make sizing``): r of 1.87 to 3.14 over the 15 points in ``sizing/tables/quad.csv`` and 1.88 to 3.08 in the loop (``sizing/tables/loop.csv``). The current budget (``tclsh sizing/budget.tcl``, ``doc/sizing_budget.md``) on the loop with the transistor CDBAs at the 15 points gives 224.9 to 244.1 uA for the shaper under the tone, with estimates for the servo, string and bias. The ``idd`` and ``idd_mc`` rows wait for the shaper.
     - open (r met in the study; the budget within 300 uA)
   * - DR2
     - A quad's noise current is 2r times a resistor's, so r near 7 breaks the noise budget.
     - Noise factor of the chosen quads from ``.noise``, 3.3 to 5.4 against 2r of 3.7 to 6.3 (``sizing/tables/quad.csv``). Quads' BP noise in the loop with ideal CDBAs, 72 to 97 uVrms (``sizing/tables/loop.csv``). In the loop with the transistor CDBAs the quads give 79 to 112 uVrms and the total is 146.6 to 237.6 uVrms (``make cdba-loop``, ``tclsh sizing/budget.tcl``), so the CDBAs, not the quads, break the budget. The ``noise`` and ``noise_mc`` rows wait for the shaper.
     - open (quads within their share; total over the limit)
   * - DR3
     - An Xp to Xn offset injects r G e and moves LP by tens of millivolts.
     - Loop study with 0.9 mV (3 sigma) offsets in all three CDBAs: LP moves by up to -20.0 mV at ff, 1.365 V, -40 C, HP and BP by 2.8 mV or less (``sizing/tables/loop.csv``). Swing-scaling fallbacks A and B give -12.7 and -17.6 mV (``doc/sizing.md``, Fallbacks); the baseline is kept. DC-level bench rows and ``hd3_mc`` wait for the shaper. The CDBA schematics have an Xp - Xn offset sigma of 4.2 mV (summer) and 4.5 mV (integrator) over 20 seeds (``make cdba``), led by the summer's fold resistors and by the pairs, cascodes and loads (``checks/hand_cdba.tcl``), against the 0.3 mV target. In the loop with the transistor CDBAs at the 15 points the same 0.9 mV offsets move LP by up to -24.9 mV (ss, 1.235 V, -40 C), past 20 mV at the three -40 C points of tt, ss and sf, while at rest HP, BP and LP sit within 10.9 mV of Vcm (``sizing/tables/cdba_loop.csv``).
     - open (LP at the 20 mV edge; CDBA offset 14 to 15 times its target)
   * - DR4
     - CDBA input and output resistances of 200 and 100 ohm move f0 by 8 to 11% from the ideal-CDBA model.
     - CDBA bench rows and the 3% agreement check (``checks/agree.tcl``) at every corner. The check exists and passes on ideal benches (``doc/analysis.md``); the CDBA's resistances are not in the model yet. In the loop with the transistor CDBAs the f0 quads need 9.5% more dV than with ideal CDBAs at tt, 27 C and 12.2% more at ff, 1.365 V, 85 C, as the cells' current gains, buffer gains and Cz predict (``checks/hand_cdba.tcl``), and Rx at 1 MHz in the loop is 111 to 420 ohm.
     - open
   * - DR5
     - Code 31 needs Va above the supply at ss, 1.235 V, 85 C, and the servo clips.
     - Reach of 1.75 at ss, 1.235 V, 85 C by construction (``sizing/tables/quad.csv``); code 31 at VDD gives 1.35 MHz there on the ideal law (``sizing/tables/dac_corners.csv``). ``f0_range_high`` and the servo row wait for the shaper.
     - open (met in the study)
   * - DR6
     - The resistor TC and the passive corners push 500 kHz outside the fine codes.
     - DAC tables (``sizing/dac.tcl``): 24 fine f0 steps of 2.77% to 2.98% from 349 to 690 kHz, code 0 at 132.5 kHz, RC spread of 0.767 to 1.344. ngspice drops the temperature coefficients of the res_xhigh_po body, so the servo's compensation cannot be simulated yet (``make resistor-tc`` fails).
     - open
   * - DR7
     - The magnitude peak of a Q = 0.707 bandpass cannot resolve a 2% step of f0.
     - ``ac::response`` (``checks/ac.tcl``) takes f0 at the BP phase zero. Against a hand-computed second-order response at Q = 0.707 it is within 0.1% at 20 and 100 points a decade (``tests/analysis/test_bandpass.py``), and it resolves a 0.2% step (``tests/ac.test``). The cal bench that will use it waits for the shaper.
     - measurement tested; cal bench open
   * - DR8
     - Y = Cz removes the summer's dominant pole and the loop oscillates near 100 MHz.
     - Step and start-up benches at ss, 85 C, 1.235 V, low R, MiM high, with a ringing row. Before the Y compensation, the loop with the transistor CDBAs and 1 pF at Z1 settles within 0.040 mV from 1.9 to 2 us after a 10 mV input step at all 15 points, once the integrators' buffers had 2 pF at the follower's drain; with 1 pF LP went into a 29 MHz cycle after the step at -40 C (``doc/cdba.md``). Start-up from zero supply reaches the DC levels at ss, 1.235 V, -40 C and ff, 1.365 V, 85 C (``sizing/tables/cdba_startup.csv``).
     - open
   * - DR9
     - Halving M3, M4 or M1 of a quad does not test the distortion row.
     - Loop study prediction (``doc/sizing_loop.md``): with M2 of G2 at half W and recalibration at tt, 27 C, HD3 stays at -58.6 dBc (-58.0 healthy) and HD2 falls from -38.1 to -32.6 dBc. The ``hd3`` row will likely not catch the fault with ideal CDBAs. The ``[[fault]]`` waits for the shaper.
     - open, predicted miss
   * - DR10
     - About 100 cal runs and the layout faults exceed the 60 minute CI limit on 2 cores.
     - CI time of a clean-clone run with its run count. Today CI builds and signs off the quad and the primitives, runs the CDBA benches at the 15 points with their hand checks, and reruns one calibrated point of the loop with the transistor CDBAs beside the tests: 1212 s on a clean clone pinned to two cores (``.ci/run``), against 1153 to 1362 s before the loop rerun.
     - open
   * - DR11
     - HP and LP swing up to 116 mV while BP is at 100 mV.
     - Loop study: HP peaks at 134 mV from Vcm at ff, 1.365 V, -40 C with G4 following the servo (115 mV amplitude, 7 mV DC shift and HD2 asymmetry), 131 mV at ss, 85 C with G4 at a fixed dV. Fallbacks A and B bring it to 72 and 91 mV at a cost in noise or in cells not yet drawn (``doc/sizing.md``, Fallbacks). In the loop with the transistor CDBAs at the 15 points HP peaks at 125 to 130 mV at every -40 C point and at 109 to 117 mV elsewhere, and LP within 108.4 mV (``sizing/tables/cdba_loop.csv``). DC-level and ``hd3`` rows wait for the shaper.
     - open (120 mV headroom missed at -40 C with the transistor CDBAs)
   * - DR12
     - The input transconductance that the Xp to Xn noise path needs costs most of the current budget in flipped voltage followers, and CDBA1 gives 4 times its quads' noise power.
     - CDBA schematics (``cells/cdba_sum.spice``, ``cells/cdba_int.spice``, ``doc/cdba.md``) with one PMOS pair that senses Xp - Xn and drives the X devices, and a slow loop that balances their bias. Cell noise (``make cdba``): e_x 8.0 to 14.9 nV/rtHz at the summer and 20 to 35 at the integrators at 500 kHz. Loop with the transistor CDBAs at the 15 points (``make cdba-loop``, ``sizing/tables/cdba_loop.csv``): 146.6 to 237.6 uVrms for 196.8 to 220.1 uA at rest, past 200 uVrms at ff, 1.365 V, 27 C and 85 C and fs, 85 C, where the best fallback (C at 15 pF and G1, G5 of 4 fingers) gives 167.0 to 188.5 uVrms. The summer alone gives more than all six quads at every point (``doc/sizing_budget.md``). ``checks/hand_cdba.tcl``: the summer's sensing path gives 99.6 uVrms at BP against 87.0 by hand, and the loop's noise at tt, 27 C is 179.6 against 152.1 uVrms from the cells' densities through the hand transfer functions.
     - open (200 uVrms missed at three points; the CDBAs exceed their quads)
   * - DR13
     - An NMOS pull device at X with its drain at 0.25 V has a peak-to-rest ratio of 6.7 at ss, 1.235 V, -40 C, so CDBA2's Xp either clips below the loop peak or costs noise.
     - The X devices are common-gate NMOS devices whose drains sit at Z (about 0.69 V), not at X, and the X common mode floats with the quads. In the loop at the 15 points the integrators' X peaks are 2.6 to 5.7 uA, largest at ss, 1.235 V, -40 C, where the cell's X range within 1% is 2.6 uA (0.46 times the peak), and HD3 there is -58.1 dBc. HD3 is -71.9 to -41.2 dBc over the 15 points, past -45 dBc at sf, 85 C and ff, 1.365 V, 85 C, where probes trace most of it to the buffers' followers rather than to the X devices (``doc/cdba.md``, Distortion).
     - open (X range short at ss, -40 C; HD3 past its limit at two points)
   * - DR14
     - Rx of about 420 ohm against 50 ohm takes each integrator's gain by 3.4% and breaks the 3% agreement.
     - CDBA Rx row (``make cdba``, ``sizing/tables/cdba_limits.csv``): 190 to 418 ohm at the integrators and 97 to 234 at the summer up to 1 MHz, 265.8 ohm at ss, 1.235 V, -40 C. ``checks/hand_cdba.tcl``: 136.9 ohm at 1 MHz at tt, 27 C against 133.2 ohm from the open-loop Rx and the X loop's gain. The agreement proof on the extracted biquad waits for the layout.
     - open (Rx missed)
   * - DR16
     - If the noise is still above 150 uVrms at C = 15 pF, fallback B and the balanced drive do not address a noise miss.
     - Noise fallbacks in the plan's order at the three points past 200 uVrms (``make cdba-loop``, ``doc/cdba.md``, Noise fallbacks): the quieter sensor and BP buffer 204.9 to 227.2 uVrms for 26 uA more, G1 and G5 of 4 fingers 203.7 to 226.9, C at 15 pF 174.7 and 196.5 (its calibration at fs, 85 C ended without a row), both 167.0 to 188.5 uVrms. The 150 uVrms target is met by none. C at 15 pF is not adopted yet, because it changes the sizing point.
     - open (limit met only with C at 15 pF, not adopted; target missed)
   * - DR17
     - The X node's own pole is near 120 MHz, and the X loop has a damping of 0.34, 0.27 at code 0, before the sensing pair's load.
     - X loop damping row from a 0.5 uA current step at X (``benches/cdba_tran.sp``, ``make cdba``): 0.924 at ss, 1.235 V, -40 C and 0.893 to 1.0 over the 15 points at the calibrated gate voltages, with the 25 kohm and 120 fF snubber in the integrators. The run at f0 code 0 waits for the string DAC (``plan:cdba:damping_code0``).
     - open (met at the calibrated gate voltages; code 0 not run)
   * - DR18
     - A slow loop that holds the X common mode at Vcm saturates under the tone and at start-up and can turn the shunts off.
     - The CDBA leaves the X common mode to the quads, and its bias balance fixes the X devices' current within the range set by 1 Mohm at E (``doc/cdba.md``). CMRR and common-mode Z current at Vcm - 70 mV, Vcm and Vcm + 55 mV (``benches/cdba_ac.sp``). Loop with the transistor CDBAs at the 15 points (``sizing/tables/cdba_loop.csv``): HP, BP and LP at rest within 10.9 mV of Vcm, the X common mode from -53 to +60 mV under the tone (past +55 mV at ss, 1.235 V, 85 C), the working point reached and checked at every run. Start-up from zero supply at ss, 1.235 V, -40 C and ff, 1.365 V, 85 C reaches the DC levels within 100 us without latching on the second operating point, but at ss, -40 C the supply current stays 10.2 uA below its operating point for 20 ms (``sizing/tables/cdba_startup.csv``). The summer's X stage sized from the CSA step waits.
     - open
   * - DR19
     - Common mode converted into Xp - Xn moves each conductance by r/(2 CMRR), 8.5 to 12% of the centre gain at Q = 10.
     - CMRR row at 500 kHz and 1.5 MHz over Vcm -70 mV to +55 mV (``benches/cdba_ac.sp``, ``make cdba``): 39.3 dB at the integrator at ss, 1.235 V, -40 C and Vcm + 55 mV, 51.0 dB at the summer, against 58 and 63 dB.
     - open (CMRR missed)
   * - DR20
     - With the CDBAs at 220 uA at rest, the buffers' class-AB peaks add 17.6 uA under the tone, which with 70 uA of servo, string and bias gives 307.6 uA against the 300 uA limit.
     - Supply current of the loop with the transistor CDBAs at the 15 points (``make cdba-loop``): the three CDBAs take 196.8 to 220.1 uA at rest and within 0.3 uA of that under the tone, past 210 uA at 13 points. With the budget's estimates for the servo, string and bias the shaper takes 224.9 to 244.1 uA under the tone (``tclsh sizing/budget.tcl``), and 290.1 uA at most with the review's 70 uA. The ``idd`` rows wait for the shaper.
     - open (within 300 uA under the tone; the CDBAs past 210 uA at rest)
   * - SR1
     - A detector step that gives a 100 mV bandpass pulse needs LP 219 mV from Vcm, which G6 cannot carry.
     - ``make swing`` (``benches/quad_swing.sp`` on the extracted ``quad`` at the sizing point, tt, 27 C) gives 5.07 uA at +219 mV and at most 5.19 uA up to +250 mV, against 6.21 uA that G1 (1.414 times G6 in small signal) delivers at +155 mV. The case holds for the positive step. At -219 mV the quad gives 7.63 uA against 7.69 uA, so the negative step is marginal. The step bench with both polarities at the lowest and calibrated f0 codes is pending (``plan:bench:step``, ``plan:headroom:lp_step``).
     - open, not built yet
   * - SR2
     - Fine f0 codes that cover only the RC spread leave dies at an RC extreme with mismatch outside 490 to 510 kHz.
     - DAC tap table with fine f0 steps of 3% or less from 349 to 690 kHz nominal (``sizing/tables/dac_f0.csv``). The ``f0_cal`` rows at the RC corners and ``f0_cal_mc`` wait for the shaper.
     - fixed in the tap table; rows open
   * - SR3
     - An Rz of 100/(w0 C) at both integrators gives a bandpass gain of 0.80 at Q = 10.
     - CDBA Rz target of 500/(w0 C) or more (``plan:cell:cdba``) and the ``q10_gain`` stretch row in the calibrated loop. The sympy model gives a centre gain of 0.800 at 100/(w0 C) and 0.960 at 500/(w0 C) (``analysis/parasitics.py``, ``tests/analysis/test_parasitics.py``).
     - open, not built yet
