# Polarity study

The KHN biquad of "Voltage Mode Kerwin-Huelsman-Newcomb Circuit Using CDBAs" (Section 2) can give HP, BP and LP either polarity, and Table 1 of that section lists the eight sign patterns of G1 to G6 that do so. We rebuild all eight rows with ideal elements and compare the signs of the three outputs with the table. The product uses row 1.

## The bench

`benches/khn_ideal.sp` is the biquad of `benches/khn_loop.sp` with every quad replaced by a VCCS of signed value. The CDBAs are ideal as in that bench, with Xp and Xn held at ground by zero-volt sources, two CCCS that copy Ip − In into Z and a unity VCVS from Z to the output. The base wiring is G1 from Vin, G4 from HP, G5 from BP and G6 from LP into CDBA1, G2 from HP into CDBA2 and G3 from BP into CDBA3. G1 feeds Xp1 and G4, G5 and G6 feed Xn1. C1 and C2 are at Z2 and Z3, and Z1 has no capacitor and only 1 Tohm to ground for a DC path.

| Element | Value |
|---|---|
| G2, G3, G4, G6 | ±35.06 uS |
| G1, G5 | ±49.58 uS (sqrt(2) times the above) |
| C1, C2 | 11.157 pF |
| f0 | 500.13 kHz |
| Q | 0.707 |

The figures of the paper are not part of our copy of the text, so the base wiring is rebuilt from eqs. 3 to 5. With ideal CDBAs, HP at high frequency has the sign of G1/G4, BP at f0 that of G1/G5 and LP at DC that of G1/G6. Every row of Table 1 has G4 positive and G2 G5/G4 and G2 G3 G6/G4 positive, so D(s) of eq. 4 has positive coefficients and each row is a stable loop.

## Method

`tclsh checks/polarity.tcl` reads Table 1 from `tests/fixtures/khn_table1.csv`, writes one deck per row at tt, 27 C with the signs as the parameters `s1` to `s6`, and runs them one after another in `build/polarity/`. Each run is an AC sweep from 1 kHz to 100 MHz at 100 points a decade. The signs are read at three points:

- HP at the top of the sweep (200 f0)
- BP at f0, interpolated in log frequency between the two nearest points
- LP at the bottom of the sweep (f0/500)

A sign is + when the phase lies within 10 degrees of 0 and − when it lies within 10 degrees of 180. Any other phase is an error, as is a fixture that is missing or garbled and a run that fails. The eight runs take about 2 s.

## Result

All eight rows match Table 1 (`PASS polarity: 8 of 8 rows match Table 1`).

| Row | G1 G2 G3 G4 G5 G6 | HP BP LP in Table 1 | HP BP LP measured | HP phase (deg) | BP phase (deg) | LP phase (deg) |
|---|---|---|---|---|---|---|
| 1 | + + + + + + | + + + | + + + | 0.4 | 0.0 | −0.2 |
| 2 | + + − + + − | + + − | + + − | 0.4 | 0.0 | 179.8 |
| 3 | + − − + − + | + − + | + − + | 0.4 | 180.0 | −0.2 |
| 4 | + − + + − − | + − − | + − − | 0.4 | 180.0 | 179.8 |
| 5 | − − + + − − | − + + | − + + | −179.6 | 0.0 | −0.2 |
| 6 | − − − + − + | − + − | − + − | −179.6 | 0.0 | 179.8 |
| 7 | − + − + + − | − − + | − − + | −179.6 | 180.0 | −0.2 |
| 8 | − + + + + + | − − − | − − − | −179.6 | 180.0 | 179.8 |

The phases stay within 0.4 degrees of 0 or 180, which is the residue of the second-order response at 200 f0 and f0/500. The 10 degree bound therefore decides every sign with a wide margin.

Note that an AC sweep cannot show an unstable loop directly. A wrong sign of the damping coefficient of D(s) reverses BP at f0. A wrong sign of its constant term reverses LP at DC and leaves BP undecided at f0. A row that is unstable therefore fails the check.

In the chip, the sign of a conductance is set by which of Xp and Xn its quad's Va device feeds. A negative entry of the table swaps the quad's two outputs, so every row can be built from the same quads without crossing a gate pair.
