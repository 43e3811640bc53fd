Design review table
===================

This table carries the findings of the design review of the plan, and the cases of the second review, forward into the project. Each row names the test or run that covers it and its state on the current main branch. A row is closed only when that test or run exists and passes in CI.

The quad figures below come from ``benches/quad.sp`` on ``build/extracted/quad.spice`` at tt, 1.3 V, 27 C (``make checks`` and the ``quad`` bench of ``signoff run signoff/shaper.toml``), with the quad at its provisional size of W = 2 um, L = 4 um, Vov_b = 0.10 V above a 0.2 uA replica and Va - Vb = 0.16 V.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 10

   * - ID
     - Finding
     - Test or run that covers it
     - State
   * - DR1
     - A large Vov_b gives r of 7 and more, and the r-weighted class-A current exceeds 300 uA.
     - Sizing study table of r, reach and current at every corner and temperature; ``idd`` and ``idd_mc`` rows. Today only the tt point of the provisional quad exists: r = 2.39 (``quad_r`` stretch row).
     - open
   * - DR2
     - A quad's noise current is 2r times a resistor's, so r near 7 breaks the noise budget.
     - Sizing noise table compared with ``.noise`` at one point; ``noise`` and ``noise_mc`` rows.
     - open
   * - DR3
     - An Xp to Xn offset injects r G e and moves LP by tens of millivolts.
     - DC-level bench at every corner and in all 40 samples; ``hd3`` and ``hd3_mc`` rows.
     - open
   * - DR4
     - CDBA input and output resistances of 200 and 100 ohm move f0 by 8 to 11% from the ideal-CDBA model.
     - CDBA bench rows and the 3% sympy agreement check at every corner.
     - open
   * - DR5
     - Code 31 needs Va above the supply at ss, 1.235 V, 85 C, and the servo clips.
     - ``f0_range_high`` at every corner and a servo-regulation row.
     - open
   * - DR6
     - The resistor TC and the passive corners push 500 kHz outside the fine codes.
     - DAC tap table from the sizing script; ``f0_range_low``, ``f0_range_high`` and ``f0_cal`` at every corner.
     - open
   * - DR7
     - The magnitude peak of a Q = 0.707 bandpass cannot resolve a 2% step of f0.
     - Test of the phase-zero f0 measurement against a hand-computed second-order response.
     - open
   * - DR8
     - Y = Cz removes the summer's dominant pole and the loop oscillates near 100 MHz.
     - Step and start-up benches at ss, 85 C, 1.235 V, low R, MiM high, with a ringing row.
     - open
   * - DR9
     - Halving M3, M4 or M1 of a quad does not test the distortion row.
     - ``[[fault]]`` on the tt ``hd3`` row with M2 of the G2 quad at half W, after calibration.
     - open
   * - DR10
     - About 100 cal runs and the layout faults exceed the 60 minute CI limit on 2 cores.
     - CI time of a clean-clone run with its run count. Today CI builds and signs off the quad only.
     - open
   * - DR11
     - HP and LP swing up to 116 mV while BP is at 100 mV.
     - DC-level and ``hd3`` rows at the RC corners.
     - open
   * - SR1
     - A detector step that gives a 100 mV bandpass pulse needs LP 219 mV from Vcm, which G6 cannot carry.
     - ``make swing`` (``benches/quad_swing.sp`` on the extracted quad, tt, 27 C) gives 3.14 uA from the W = 2 um quad at +219 mV, against 3.70 uA that G1 (1.414 times the size) delivers at +155 mV, and at most 3.26 uA up to +250 mV. The case holds for the positive step. At -219 mV the quad gives 4.20 uA against 4.24 uA, so the negative step is marginal. The step bench with both polarities at the lowest and calibrated f0 codes is pending (``plan:bench:step``, ``plan:headroom:lp_step``).
     - open, not built yet
   * - SR2
     - Fine f0 codes that cover only the RC spread leave dies at an RC extreme with mismatch outside 490 to 510 kHz.
     - DAC tap table with 3% steps from 350 to 690 kHz nominal (``plan:sizing:dac_tables``), then ``f0_cal`` at the RC corners and ``f0_cal_mc``. Checked by arithmetic only: 500 kHz at a 1.41 scale lands at 355 kHz nominal, below a 370 kHz window edge.
     - open, not built yet
   * - SR3
     - An Rz of 100/(w0 C) at both integrators gives a bandpass gain of 0.80 at Q = 10.
     - CDBA Rz target of 500/(w0 C) or more (``plan:cell:cdba``) and the ``q10_gain`` stretch row in the calibrated loop. Checked by arithmetic only: the two integrator losses add 0.02 w0 to a damping of 0.10 w0.
     - open, not built yet
