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
     - Sizing study (``make sizing``): r of 1.87 to 3.14 over the 15 points in ``sizing/tables/quad.csv`` and 1.89 to 3.08 in the loop (``sizing/tables/loop.csv``). The current budget (``tclsh sizing/budget.tcl``, ``doc/sizing_budget.md``) on the loop with the transistor CDBAs at the 15 points gives 222.8 to 245.6 uA for the shaper under the tone, with estimates for the servo, string and bias. The ``idd`` and ``idd_mc`` rows wait for the shaper.
     - open (r met in the study; the budget within 300 uA)
   * - DR2
     - A quad's noise current is 2r times a resistor's, so r near 7 breaks the noise budget.
     - Noise factor of the chosen quads from ``.noise``, 3.3 to 5.4 against 2r of 3.7 to 6.3 (``sizing/tables/quad.csv``). Quads' BP noise in the loop with ideal CDBAs, 72 to 97 uVrms (``sizing/tables/loop.csv``). In the loop with the transistor CDBAs, calibrated on the fitted f0 and Q, the quads give 78 to 109 uVrms and the total is 143.1 to 229.4 uVrms (``make cdba-loop``, ``tclsh sizing/budget.tcl``), so the CDBAs, not the quads, break the budget. The ``noise`` and ``noise_mc`` rows wait for the shaper.
     - open (quads within their share; total over the limit)
   * - DR3
     - An Xp to Xn offset injects r G e and moves LP by tens of millivolts.
     - Loop study with 0.9 mV (3 sigma) offsets in all three CDBAs: LP moves by up to -20.1 mV at ff, 1.365 V, -40 C, HP and BP by 2.8 mV or less (``sizing/tables/loop.csv``). Swing-scaling fallbacks A and B give -12.7 and -17.6 mV (``doc/sizing.md``, Fallbacks); the baseline is kept. DC-level bench rows and ``hd3_mc`` wait for the shaper. The CDBA schematics have an Xp - Xn offset sigma of 3.6 mV (summer) and 4.5 mV (integrator) over 20 seeds (``make cdba``), led by the summer's fold resistors and by the pairs, cascodes and loads (``checks/hand_cdba.tcl``), against the 0.3 mV target. In the loop with the transistor CDBAs at the 15 points the same 0.9 mV offsets move LP by up to -28.1 mV (ss, 1.235 V, -40 C), past 20 mV at the five -40 C points and at ss, 1.235 V, 27 C, while at rest HP, BP and LP sit within 12.8 mV of Vcm (``sizing/tables/cdba_loop.csv``).
     - open (LP at the 20 mV edge; CDBA offset 14 to 15 times its target)
   * - DR4
     - CDBA input and output resistances of 200 and 100 ohm move f0 by 8 to 11% from the ideal-CDBA model.
     - CDBA bench rows and the 3% agreement check (``checks/agree.tcl``) at every corner. The check exists and passes on ideal benches (``doc/analysis.md``); the CDBA's resistances are not in the model yet. In the loop with the transistor CDBAs, calibrated on the fitted f0, the fit lies 0.3% to 4.7% above the sympy model of the quads' conductances at its operating point, where the cells' current gain alone would put it 6% to 7% below, because the summer's G4 loop with its plate at Z1 and the integrators add 8.7 to 11.1 degrees of excess phase (DR30); ``checks/hand_cdba.tcl`` compares the fitted f0 and Q with a hand model of the cells' gains, Cz and the plate within 6%, and Rx at 1 MHz in the loop is 113 to 420 ohm.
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
     - The plan's first fix, f0 at the BP phase zero, was replaced after DR26 by a fit of the whole band (``ac::fit`` and ``ac::response`` in ``checks/ac.tcl``, ``doc/analysis.md``). Against a hand-computed second-order response it recovers f0 and Q within 0.1% at Q = 0.45 to 10 and 20 to 200 points a decade (``tests/ac.test``, ``tests/analysis/test_bandpass.py``), and it resolves a 0.2% step of f0 at Q = 0.707 to 1e-5 (``tests/ac.test``). The cal bench that will use it waits for the shaper.
     - measurement tested; cal bench open
   * - DR8
     - Y = Cz removes the summer's dominant pole and the loop oscillates near 100 MHz.
     - Step and start-up benches at ss, 85 C, 1.235 V, low R, MiM high, with a ringing row. The loop with the transistor CDBAs keeps 1 pF at Z1, because the summer's G4 loop without it has a pair in the right half plane at every point of ``sizing/tables/g4_attempts.csv`` (DR29). With the plate it settles within 0.058 mV from 1.9 to 2 us after a 10 mV input step at all 15 points, once the integrators' buffers had 2 pF at the follower's drain; with 1 pF LP went into a 29 MHz cycle after the step at -40 C (``doc/cdba.md``). Its G4 loop (``g4_*`` columns of ``sizing/tables/cdba_loop.csv``) has a damping of 0.528 to 0.776 over both ends of the f0 control, below 0.6 at Va = VDD at seven points, and HP overshoots the summer's ideal output by 13.9% to 20.7% in the first 200 ns after the step, against 10%. Start-up from zero supply in steps of up to 1 us reaches the DC levels at ss, 1.235 V, -40 C and 85 C and ff, 1.365 V, 85 C (``sizing/tables/cdba_startup.csv``), and in steps of 1 ns or less the loop comes up after power-up at the 15 points and two RC crossings (``sizing/tables/cdba_powerup.csv``, DR34).
     - open
   * - DR9
     - Halving M3, M4 or M1 of a quad does not test the distortion row.
     - Loop study prediction (``doc/sizing_loop.md``): with M2 of G2 at half W and recalibration at tt, 27 C, HD3 stays at -58.3 dBc (-58.4 healthy) and HD2 falls from -38.1 to -32.6 dBc on the fitted reading. The ``hd3`` row will likely not catch the fault with ideal CDBAs. The ``[[fault]]`` waits for the shaper.
     - open, predicted miss
   * - DR10
     - About 100 cal runs and the layout faults exceed the 60 minute CI limit on 2 cores.
     - CI time of a clean-clone run with its run count. Today CI builds and signs off the quad and the primitives, runs the CDBA benches at the 15 points with their hand checks, and reruns one calibrated point of the loop with the transistor CDBAs beside the tests: 1593 s on a clean clone pinned to two cores (``.ci/run``) with the rerun on the fitted reading, against 1212 s before it and 1153 to 1362 s before the loop rerun. With the G4 loop's two runs at the ends of the f0 control added to the rerun, a clean clone on eight cores took 1001 s against 835 s before them; the two-core figure was not measured again.
     - open
   * - DR11
     - HP and LP swing up to 116 mV while BP is at 100 mV.
     - Loop study: HP peaks at 134 mV from Vcm at ff, 1.365 V, -40 C with G4 following the servo (115 mV amplitude, 7 mV DC shift and HD2 asymmetry), 131 mV at ss, 85 C with G4 at a fixed dV. Fallbacks A and B bring it to 72 and 91 mV at a cost in noise or in cells not yet drawn (``doc/sizing.md``, Fallbacks). In the loop with the transistor CDBAs at the 15 points, calibrated on the fitted f0 and Q, HP peaks at 125.5 to 166.8 mV, past 120 mV at every point and most at -40 C, and LP within 101.4 mV (``sizing/tables/cdba_loop.csv``). DC-level and ``hd3`` rows wait for the shaper.
     - open (120 mV headroom missed at every point with the transistor CDBAs)
   * - DR12
     - The input transconductance that the Xp to Xn noise path needs costs most of the current budget in flipped voltage followers, and CDBA1 gives 4 times its quads' noise power.
     - CDBA schematics (``cells/cdba_sum.spice``, ``cells/cdba_int.spice``, ``doc/cdba.md``) with one PMOS pair that senses Xp - Xn and drives the X devices, and a slow loop that balances their bias. Cell noise (``make cdba``): e_x 8.0 to 14.9 nV/rtHz at the summer and 20 to 35 at the integrators at 500 kHz. Loop with the transistor CDBAs at the 15 points (``make cdba-loop``, ``sizing/tables/cdba_loop.csv``): 140.3 to 222.4 uVrms for 194.5 to 220.6 uA at rest, past 200 uVrms at ff, 1.365 V, 27 C and 85 C and fs, 85 C, where the best fallback (C at 15 pF and G1, G5 of 4 fingers) gives 158.6 to 176.3 uVrms. The summer alone gives more than all six quads at every point (``doc/sizing_budget.md``). ``checks/hand_cdba.tcl``: the summer's sensing path gives 94.2 uVrms at BP against 85.8 by hand, and the loop's noise at tt, 27 C is 171.0 against 151.3 uVrms from the cells' densities through the hand transfer functions.
     - open (200 uVrms missed at three points; the CDBAs exceed their quads)
   * - DR13
     - An NMOS pull device at X with its drain at 0.25 V has a peak-to-rest ratio of 6.7 at ss, 1.235 V, -40 C, so CDBA2's Xp either clips below the loop peak or costs noise.
     - The X devices are common-gate NMOS devices whose drains sit at Z (about 0.69 V), not at X, and the X common mode floats with the quads. In the loop at the 15 points the integrators' X peaks are 0.87 to 6.0 uA, largest at ss, 1.235 V, -40 C, where the cell's X range within 1% is 2.6 uA (0.44 times the peak), and HD3 there is -48.7 dBc. HD3 is -55.9 to -38.1 dBc over the 15 points on the fitted reading, past -45 dBc at three points, since the summer's follower is 10 x (4 x 1) um (-49.9 to -39.2 dBc and nine points with the integrators' 40 x (4 x 4) um). Probes on the earlier phase-zero controls traced most of the distortion at ff, 1.365 V, 85 C to the buffers' followers rather than to the X devices (``doc/cdba.md``, Distortion).
     - open (X range short at ss, -40 C; HD3 past its limit at three points)
   * - DR14
     - Rx of about 420 ohm against 50 ohm takes each integrator's gain by 3.4% and breaks the 3% agreement.
     - CDBA Rx row (``make cdba``, ``sizing/tables/cdba_limits.csv``): 190 to 418 ohm at the integrators and 97 to 234 at the summer up to 1 MHz, 265.8 ohm at ss, 1.235 V, -40 C. ``checks/hand_cdba.tcl``: 136.9 ohm at 1 MHz at tt, 27 C against 133.2 ohm from the open-loop Rx and the X loop's gain. The agreement proof on the extracted biquad waits for the layout.
     - open (Rx missed)
   * - DR16
     - If the noise is still above 150 uVrms at C = 15 pF, fallback B and the balanced drive do not address a noise miss.
     - Noise fallbacks in the plan's order at the three points past 200 uVrms (``make cdba-loop``, ``doc/cdba.md``, Noise fallbacks): the quieter sensor and BP buffer 195.1 to 213.0 uVrms for 26 uA more, G1 and G5 of 4 fingers 193.7 to 212.6, C at 15 pF 165.8 to 183.6, both 158.6 to 176.3 uVrms. The 150 uVrms target is met by none. C at 15 pF is not adopted yet, because it changes the sizing point.
     - open (limit met only with C at 15 pF, not adopted; target missed)
   * - DR17
     - The X node's own pole is near 120 MHz, and the X loop has a damping of 0.34, 0.27 at code 0, before the sensing pair's load.
     - X loop damping row from a 0.5 uA current step at X (``benches/cdba_tran.sp``, ``make cdba``): 0.924 at ss, 1.235 V, -40 C and 0.893 to 1.0 over the 15 points at the calibrated gate voltages, with the 25 kohm and 120 fF snubber in the integrators. The run at f0 code 0 waits for the string DAC (``plan:cdba:damping_code0``).
     - open (met at the calibrated gate voltages; code 0 not run)
   * - DR18
     - A slow loop that holds the X common mode at Vcm saturates under the tone and at start-up and can turn the shunts off.
     - The CDBA leaves the X common mode to the quads, and its bias balance fixes the X devices' current within the range set by 1 Mohm at E (``doc/cdba.md``). CMRR and common-mode Z current at Vcm - 70 mV, Vcm and Vcm + 55 mV (``benches/cdba_ac.sp``). Loop with the transistor CDBAs at the 15 points (``sizing/tables/cdba_loop.csv``): HP, BP and LP at rest within 12.8 mV of Vcm, the X common mode from -63 to +63 mV under the tone (past +55 mV at ss, 1.235 V, 27 C and 85 C), the working point reached and checked at every run. Start-up from zero supply at ss, 1.235 V, -40 C and 85 C and ff, 1.365 V, 85 C, in steps of up to 1 us, reaches the DC levels within 100 us without latching on the second operating point, with the supply current within 0.03 uA of its operating point from 100 us on (``sizing/tables/cdba_startup.csv``). The summer's X stage sized from the CSA step waits.
     - open
   * - DR19
     - Common mode converted into Xp - Xn moves each conductance by r/(2 CMRR), 8.5 to 12% of the centre gain at Q = 10.
     - CMRR row at 500 kHz and 1.5 MHz over Vcm -70 mV to +55 mV (``benches/cdba_ac.sp``, ``make cdba``): 39.3 dB at the integrator at ss, 1.235 V, -40 C and Vcm + 55 mV, 50.7 dB at the summer, against 58 and 63 dB.
     - open (CMRR missed)
   * - DR20
     - With the CDBAs at 220 uA at rest, the buffers' class-AB peaks add 17.6 uA under the tone, which with 70 uA of servo, string and bias gives 307.6 uA against the 300 uA limit.
     - Supply current of the loop with the transistor CDBAs at the 15 points (``make cdba-loop``): the three CDBAs take 194.5 to 220.6 uA at rest and within 0.5 uA of that under the tone, past 210 uA at 12 points. With the budget's estimates for the servo, string and bias the shaper takes 222.8 to 245.6 uA under the tone (``tclsh sizing/budget.tcl``), and 290.8 uA at most with the review's 70 uA. The ``idd`` rows wait for the shaper.
     - open (within 300 uA under the tone; the CDBAs past 210 uA at rest)
   * - DR26
     - On the phase zero the loop calibrated to 500 kHz and Q = 0.707 peaks at 564 kHz with a Q of 0.83, so the f0 and Q rows would pass while the response is 13% and 17% off.
     - f0 and Q from a second-order fit of the whole band, with the peak reading and the phase at f0 beside them (``ac::reading`` and ``ac::gates`` in ``checks/ac.tcl``, ``doc/analysis.md``; ``tests/ac.test`` covers a third-order response with a real pole at 4 MHz). ``make cdba-loop`` on the fitted reading (``sizing/tables/cdba_loop.csv``, columns ``fit_db``, ``f0_peak_hz``, ``q_peak``, ``excess_phase_deg``, ``phase_zero_hz``): at every one of the 15 points the fit is within 0.0014 dB and the peak within 0.09% of the fitted f0, but the peak's Q lies 0.9% to 1.1% above the fitted Q and past the 1% gate at five points (``plan:loop:reading``); the phase at f0 is -8.7 to -11.1 degrees and the phase zero lies 9.4% to 11.6% below the fitted f0. Y is not in the loop (DR29).
     - measurement built; loop restated; Y open
   * - DR27
     - The tone set from the AC gain gave 98.1 to 98.6 mV at BP, and HD2 at sf, 85 C moves by 5 dB between 98.1 and 100.4 mV.
     - The tone is rescaled and the transient run again until BP's fundamental is within 0.5% of 100 mV, up to four transients (``loop::rescale``, ``tests/loop.test`` just past 0.5% on either side). Every row of ``sizing/tables/loop.csv`` at the 15 points holds 99.90 to 100.34 mV after one or two transients, and every design row of ``sizing/tables/cdba_loop.csv`` 99.64 to 100.46 mV after one to three.
     - fixed in the loop study
   * - DR28
     - A search for the code whose phase crosses zero nearest 500 kHz repeats DR26 in the cal bench.
     - The loop studies' searches steer on the fitted f0 and Q (``loop::calibrate``). The cal bench's bisection on the fitted f0 waits for the shaper (``plan:cal:search``).
     - open for the cal bench
   * - DR29
     - Y must cancel the 1 pF plate at Z1 as well, and no damping resistor serves both the 500 kHz phase and the G4 loop's damping.
     - ``make g4-attempts`` (``sizing/g4_attempts.tcl``, ``sizing/tables/g4_attempts.csv``) at tt, 27 C, ss, 1.235 V, 85 C, ff, 1.365 V, 85 C and fs, 85 C: without the plate HP oscillates after the step at every point (overshoot above 1000%), with the committed summer, with Y of the summer's 65 fF and 42 kohm, with the X devices at three times their bias and with the sensor loads at 50 fF; the summer's current gain lags by about 15 ns at 500 kHz (``sizing/tables/cdba.csv``), too slow for a crossover near 80 MHz on its own Cz. With the plate, Y of 1.07 pF in series with 60 to 160 kohm takes BP's phase at f0 from -10.0 to -11.1 to -4.9 to -8.1 degrees uncalibrated and moves the G4 loop's pair to 4.0 to 5.7 MHz at a damping of 0.37 to 0.68 with 27% to 50% overshoot. The loop keeps the plate without Y, with the summer's follower at 10 x (4 x 1) um, which lifts the G4 loop's damping at those points from 0.43 to 0.53 to 0.57 to 0.69 (``doc/cdba.md``, Summer's G4 loop). The loop table's ``g4_*`` columns give the damping at both ends of the f0 control (0.525 to 0.776, below 0.6 at Va = VDD at seven points) and the overshoot after the step (13.9% to 20.8% against 10%); ``make cdba-loop-check`` compares the pair at tt, 27 C with a hand model of the Z node (-2.6% in frequency, -6.3% in damping on the committed run).
     - open (Y not in the loop; damping at Va = VDD and overshoot missed)
   * - DR30
     - A 3 degree excess phase allows about 3.6% of f0 against the ideal-CDBA model, past the 3% proof.
     - Columns ``excess_phase_deg``, ``f0_model_hz``, ``q_model`` (sympy with ideal CDBAs on the quads' conductances at the loop's operating point) and ``int_gain`` (the integrator cell's current gain, shown apart) at the 15 points: the fitted f0 lies 0.3% to 4.7% above the model and Q 3.3% to 4.1% above it, with 8.7 to 11.1 degrees of excess phase against 1 degree, while the current gain of 0.930 to 0.940 alone would put f0 6% to 7% below the model. The summer's G4 loop lags by 5.9 to 6.2 degrees at 500 kHz (``g4_phase_500k_deg`` of ``sizing/tables/g4_attempts.csv``). ``checks/hand_cdba.tcl`` compares the fitted f0 and Q with a hand model of the same point that adds the cells' gains, Cz and the summer's 1 pF plate.
     - open (excess phase and model agreement missed)
   * - DR31
     - Code 31 reaches 1.9 to 2.2 MHz at the fast RC corner, and a fit band to 2 f0 leaves a 3 MHz sweep.
     - The loop benches sweep to 10 MHz, the fit covers f0/sqrt(2) to sqrt(2) f0 and the peak is searched inside it. A probe whose band leaves the sweep is run again from 1 kHz to 100 MHz (``tests/loop.test``). f0 at the top of the f0 control, G4 on its calibrated tap, is 1.285 to 4.36 MHz in the transistor loop, its fit error up to 0.136 dB. ``f0_min_hz`` and ``f0_max_hz`` wait for the cal bench.
     - measurement built; rows open
   * - DR32
     - A probe of the search can fail the fit's gates, and a calibration stopped when a half-power point left the sweep.
     - Each probe steers on ``ac::fit`` alone, and the gates judge only the final controls, whose ``reading`` column is ``ok`` at every point of the loop tables. ``tests/loop.test`` has a search whose every probe fails the peak gate and still converges, and a probe whose band leaves the sweep.
     - fixed in the loop study
   * - DR33
     - The loop oscillates at f0 code 31, at code 30 at ff, 1.365 V, -40 C, and at the Q = 10 tap.
     - Stated in ``doc/cdba.md`` (Reach) and the pending rows ``f0_range_high``, ``excess_phase`` and ``q10``.
     - open
   * - DR34
     - After power-up the loop holds a follower cycle near 30 MHz at several points.
     - The pull-ups' gate bias through two reverse-biased PMOS devices kept the ramp's charge. It is now 3 Mohm of res_xhigh_po, and ``make cdba-powerup`` (``sizing/tables/cdba_powerup.csv``) comes up at all 18 runs.
     - fixed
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
