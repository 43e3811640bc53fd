# Hand analysis of the biquad

The biquad's equations are derived a second time, independently of the circuit code, from the port relations of the CDBA in "Voltage Mode Kerwin-Huelsman-Newcomb Circuit Using CDBAs" (Section 2, eq. 1). Xp and Xn sit at the AC ground, Iz = Ixp − Ixn leaves Z into whatever admittance is there, and O follows Z. Each conductance pushes G V from its source node into the X terminal that it feeds, with the wiring of row 1 in `doc/polarity.md`: G1 into Xp1, G4, G5 and G6 into Xn1, G2 into Xp2 and G3 into Xp3. Signed values of G give the other rows.

`analysis/khn.py` solves the three nodal equations with sympy, and `analysis/khn_lcapy.py` solves a SPICE-style netlist of the same circuit with lcapy. The summer's Z1 needs a resistance Rz1 in lcapy, and the ideal summer is the limit at infinite Rz1. The two agree symbolically in all three outputs, with Rz1 finite and in the limit, and again with Cz at every Z and the compensation Y in place (`tests/analysis/test_lcapy.py`).

## Ideal CDBAs

The derivation gives

    HP/Vi = (G1/G4) s^2 / D(s)
    BP/Vi = (G1 G2 / (G4 C1)) s / D(s)
    LP/Vi = G1 G2 G3 / (G4 C1 C2) / D(s)
    D(s)  = s^2 + (G2 G5 / (G4 C1)) s + G2 G3 G6 / (G4 C1 C2)

D(s), w0 and Q are exactly eqs. 4 and 5 of the paper, and the HP gain at infinity (G1/G4), the BP centre gain (G1/G5) and the LP gain at DC (G1/G6) are eqs. 6 to 8. Our copy of eq. 3 prints the three numerators as G4, G4 C1 and G4 C1 C2, with no G1 and no power of s. The derived numerators are the ones that eqs. 6 to 8 need, so we take eq. 3 of the copy as garbled and use the forms above. Q moves with G5 alone and the gain with G1 alone, as Section 2 states (`tests/analysis/test_khn.py`).

A set whose damping term G2 G5/G4 or constant term G2 G3 G6/G4 is not positive is refused as unstable. Every row of Table 1 passes, and the signs of HP, BP and LP from the nodal model match the table in all eight rows (`tests/analysis/test_polarity.py`), as the ngspice study does (`doc/polarity.md`).

## Parasitics at Z and the compensation Y

With Yz = s Cz at each Z terminal and Y = s Cy from O1 back to Xp1, the denominator becomes

    D(s) = ((Cz1 − Cy)/G4) s^3 + s^2 + G2 G5 / (G4 (C1 + Cz2)) s + G2 G3 G6 / (G4 (C1 + Cz2)(C2 + Cz3))

- Without Y the extra root lies near −G4/Cz1, the summer pole of Section 3.
- The s^3 term vanishes for Cy = Cz1 exactly, a capacitor equal to Cz1 between Xp1 and O1, as the paper states. A Cy of half Cz1 leaves half of the term.
- The integrators' Cz adds to C1 and C2, so drawing C1 and C2 smaller by Cz2 and Cz3 restores w0 and Q.

Eq. 11 of our copy has the same s^3 term, (s Cz − Y)/G4 s^2, but prints C1 + C2 in both lower terms and C2 + Cz in the last. We read these as C1 + Cz and C2 + Cz, since the copy's form does not reduce to eq. 4 when Cz is zero and ours does.

Two figures of the plan follow from the same model (`analysis/parasitics.py`, checked in `tests/analysis/test_parasitics.py`):

| Case | Figure |
|---|---|
| BP centre gain at Q = 10 with G1 = G5 and an Rz of 100/(w0 C) at both integrators | 0.800 |
| The same with Rz of 500/(w0 C) | 0.960 |
| Phase of Y = s Cy/(1 + s Cy Rd) against s Cy at 500 kHz, Cy = 50 fF, Rd = 160 kohm | 1.44 degrees |

The first row confirms the second review's case 3, and the second shows that its suggested Rz target of 500/(w0 C) meets the q10_gain band of 0.95 to 1.05. The third is within the plan's 2 degrees for the damped Y.

## The paper's worked sets

Section 3 gives two sets, simulated with the CDBA of its reference [3]. We recompute them with `make analysis` (values in `tests/fixtures/worked_butterworth.sp` and `worked_q10.sp`) and simulate them with ideal elements in `benches/khn_ideal.sp` through the agreement check (`make checks`).

| Set | Stated in the paper | f0 (kHz) | Q | HP gain | BP centre gain | LP gain | ngspice f0, Q against hand |
|---|---|---|---|---|---|---|---|
| Butterworth | a Butterworth response (Q = 0.707) | 342.2 | 0.6412 | 1.000 | 0.641 | 1.000 | +0.00%, +0.01% |
| Q = 10 | a positive bandpass with Q = 10 | 849.9 | 10.0000 | 0.100 | 1.000 | 0.100 | −0.01%, −0.13% |

The set called Butterworth has Q = 32.25/50.3 = 0.641, not 0.707, because G5 is 50.3 uA/V where a Butterworth response needs 45.6 uA/V. Its f0 of 342 kHz and the Q = 10 set's 850 kHz are not stated in the text and follow from G/C. These are comparisons and never pass marks.

## Agreement check

`tclsh checks/agree.tcl VALUES AC_DATA` takes a netlist whose `.param` lines give g1 to g6 and c1, c2, and an ngspice AC result (wrdata columns `frequency bp_real bp_imag`). It runs `analysis/hand.py` on the netlist for the hand f0, Q and BP sign, measures f0 and Q on the AC result, and passes when both are within 3% of the hand values. With `-simulate VALUES FOLDER` it first runs the ideal bench with those values. Negative conductances are passed to the bench as a sign and a magnitude, and an inverted BP is turned upright by the hand sign before it is measured, so a BP of the wrong sign fails.

| Set (`make checks`) | f0, ngspice against hand | Q, ngspice against hand |
|---|---|---|
| `tests/fixtures/worked_butterworth.sp` | −0.00% | +0.00% |
| `tests/fixtures/worked_q10.sp` | −0.00% | +0.00% |
| `tests/cases/agree_values.sp` (500 kHz, Q = 0.707) | −0.00% | +0.00% |
| `tests/cases/agree_signed.sp` (row 3 of Table 1) | −0.00% | +0.00% |

`tests/agree.test` covers f0 and Q each at 2.9% (pass) and 3.1% (fail), high and low, both figures at once, missing, empty and garbled values and AC files, a missing Python, a BP of the wrong sign, and the command's exit codes.

## f0 and Q measurement

`checks/ac.tcl` reads f0 and Q from the BP response in three steps, which the sizing study, the loop tables, the polarity study and the agreement check share, and which the cal bench will use.

- `ac::fit` fits a second-order bandpass magnitude, K (x/Q)/sqrt((1 − x²)² + (x/Q)²) with x = f/f0, to the response in dB over f0/sqrt(2) to sqrt(2) f0, and moves the band with the fitted f0 until it holds still. It starts from the largest sample and a linear fit of 1/|H|², which is linear in 1, w² and 1/w², and refines with damped Gauss-Newton steps in ln f0, ln Q and ln K. It prints the rms error over the band. A band that leaves the sweep, or holds fewer than five samples, is an error. A search steers on this alone.
- `ac::reading` adds the magnitude peak, searched inside the fit band on a parabola in log frequency through the largest sample and its neighbours, with f0 over the bandwidth between its half-power points, the phase at the fitted f0 (the excess phase) and the phase zero.
- `ac::gates` judges a reading: a phase within 90 degrees at f0 (an inverted bandpass fails), a fit error of 0.05 dB or less, and the peak and its Q within 1% of the fit. `ac::response` is the reading with its gates, and fails with every gate that it missed.

A fit of the whole band resolves a 0.2% step of f0 at Q = 0.707, because a simulated response carries no noise, where the peak alone would move by 0.003 dB. The phase zero was the earlier f0, and it is the centre of a bandpass only without excess phase: with 1 pF at the summer's Z1, the transistor loop at tt, 27 C has its phase zero at 443 kHz where the fit reads 500 kHz, with 10.7 degrees of excess phase (`sizing/tables/cdba_loop.csv`).

Against a hand-computed second-order bandpass (`tests/ac.test` and, from a numpy response, `tests/analysis/test_bandpass.py`), f0 and Q are recovered within 0.1% at Q = 0.45, 0.707, 3 and 10, at 20, 100 and 200 points a decade. A third-order response with a real pole at 4 MHz below a 500 kHz, Q = 0.707 pair reads 495.7 kHz and 0.713, with the phase zero at 461 kHz and the phase at the fitted f0 within 0.01 degree of its hand value, and its peak Q lies 1.2% from the fit, so it fails the gates. A level that alternates by 0.0495 and 0.0505 dB about the bandpass gives a fit error just inside and just past 0.05 dB.

### Second reading of the fit

`analysis/poles.py` fits the complex response over f/2 to 2 f about its magnitude peak with a pole pair and one real pole, b s/(a3 s³ + a2 s² + a1 s + 1), by Levy's linearisation with Sanathanan-Koerner reweighting, and prints the pair's f0 and Q and the real pole. It recovers a 500 kHz, Q = 0.707 pair and a 4 MHz pole to 1e-6 (`tests/analysis/test_poles.py`). Below Q = 0.5 the pair splits into two real poles, which it does not name, and that is an error. `make cdba-loop-check` runs it on the AC response of its rerun at tt, 27 C and fails where the fitted f0 or Q differ from the pair's by more than 10%, so a factor of 2 or an inverted Q is caught. On the committed circuit the rerun's fitted 499.7 kHz and 0.707 lie 2.6% below and 3.7% above the complex fit's pair of 512.9 kHz and 0.681, with its real pole at 2.39 MHz. The two readings differ by that much because the magnitude fit over f0/sqrt(2) to sqrt(2) f0 folds the real pole's slope into its pair, as it does by 0.9% in the third-order case above with the pole at 4 MHz.

## Not covered

- The agreement check has run only on ideal benches. The operating-point conductances of the extracted shaper wait for the shaper (`plan:analysis:agreement`).
- An unstable sign pattern is refused by the hand analysis, but the ngspice polarity study shows it only through a reversed or undecided sign at f0 or DC, and no test plants one.
- The nodal model has no CDBA input or output resistance (DR4). Those wait for the CDBA's extracted figures.
