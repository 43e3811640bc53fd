import sympy as sp

from khn import C1, C2, G1, G2, G3, G4, G5, G6, s, solve

Cz1, Cz2, Cz3, Cy = sp.symbols("Cz1 Cz2 Cz3 Cy", positive=True)
Rz1, Rz2, Rz3, Rd = sp.symbols("Rz1 Rz2 Rz3 Rd", positive=True)


def denominator(transfer):
    """Denominator polynomial in s, scaled so that its s^2 coefficient is one where it has one."""
    numerator, d = sp.fraction(sp.together(transfer))
    polynomial = sp.Poly(sp.expand(d), s)
    return sp.Poly(sp.expand(polynomial.as_expr() / polynomial.coeff_monomial(s**2)), s)


# CZ AT EVERY Z AND THE COMPENSATION Y = s Cy
def with_cz(y=None):
    y = s * Cy if y is None else y
    transfers = solve(yz1=s * Cz1, yz2=s * Cz2, yz3=s * Cz3, y=y)
    return transfers, denominator(transfers["hp"])


def cancelling_cy():
    """The Cy that removes the s^3 term, that is the pole near G4/(Cz1 - Cy)."""
    _, d = with_cz()
    found = sp.solve(sp.Eq(d.coeff_monomial(s**3), 0), Cy)
    if len(found) != 1:
        raise ValueError("no single Cy cancels the s^3 term")
    return sp.simplify(found[0])


def summer_pole():
    """Root of the uncompensated summer, Y = 0, at large s: -G4/Cz1 to first order."""
    _, d = with_cz(y=0)
    return sp.simplify(-d.coeff_monomial(s**2) / d.coeff_monomial(s**3))


def compensated():
    """D(s) with Y = s Cz1: second order, with C1 + Cz2 and C2 + Cz3 as the integrating capacitors."""
    _, d = with_cz(y=s * cancelling_cy())
    return d


# RZ AT THE INTEGRATORS
def integrator_loss_gain(q, loss):
    """BP centre gain when Q is set by G5 with G1 = G5, each integrator losing loss * w0 C.

    With G2 = G3 = G4 = G6 = G and C1 = C2 = C, the damping is G5/G + 2 loss in units of w0 to first
    order, so calibration leaves G5 = G (1/q - 2 loss), and the centre gain is G1 over the damping.
    """
    g, c = sp.symbols("g c", positive=True)
    w0 = g / c
    rz = 1 / (loss * w0 * c)
    g5 = g * (sp.Rational(1) / q - 2 * loss)
    transfers = solve(yz2=1 / rz, yz3=1 / rz)
    values = {G1: g5, G2: g, G3: g, G4: g, G5: g5, G6: g, C1: c, C2: c}
    bp = transfers["bp"].subs(values)
    d = denominator(bp.subs(values))
    natural = sp.sqrt(d.coeff_monomial(1))
    return sp.nsimplify(sp.Abs(bp.subs(s, sp.I * natural)).simplify(), rational=False)


# DAMPED Y
def damped_y_phase(cy, rd, f):
    """Phase lag in degrees of Y = s Cy / (1 + s Cy Rd) against s Cy at frequency f."""
    return float(sp.deg(sp.atan(2 * sp.pi * f * rd * cy)))
