import sympy as sp
import pytest

import khn
from khn import C1, C2, G1, G2, G3, G4, G5, G6, s

POSITIVE = {symbol: sp.Symbol(str(symbol), positive=True) for symbol in khn.CONDUCTANCES}
BUTTERWORTH = dict(g1=32.25e-6, g2=32.25e-6, g3=32.25e-6, g4=32.25e-6, g5=50.3e-6, g6=32.25e-6, c1=15e-12, c2=15e-12)
Q10 = dict(g1=8.01e-6, g2=80.1e-6, g3=80.1e-6, g4=80.1e-6, g5=8.01e-6, g6=80.1e-6, c1=15e-12, c2=15e-12)


# DERIVATION AGAINST EQS. 3 TO 8
def test_d_is_eq4():
    _, d = khn.ideal()
    assert sp.simplify(d.as_expr() - khn.paper_d()) == 0


def test_transfers_share_d_and_have_the_khn_numerators():
    transfers, d = khn.ideal()
    expected = {
        "hp": G1 / G4 * s**2,
        "bp": G1 * G2 / (G4 * C1) * s,
        "lp": G1 * G2 * G3 / (G4 * C1 * C2),
    }
    for name, numerator in expected.items():
        assert sp.simplify(transfers[name] - numerator / d.as_expr()) == 0


def test_w0_and_q_are_eq5():
    _, d = khn.ideal()
    w0, q = khn.w0_q(d)
    assert sp.simplify((w0 - khn.paper_w0()).xreplace(POSITIVE)) == 0
    assert sp.simplify((q - khn.paper_q()).xreplace(POSITIVE)) == 0


def test_gains_are_eqs_6_to_8():
    transfers, d = khn.ideal()
    w0, _ = khn.w0_q(d)
    assert sp.simplify(transfers["lp"].subs(s, 0) - G1 / G6) == 0
    assert sp.simplify(sp.limit(transfers["hp"], s, sp.oo) - G1 / G4) == 0
    centre = transfers["bp"].subs(s, sp.I * w0).xreplace(POSITIVE)
    assert sp.simplify(centre - (G1 / G5).xreplace(POSITIVE)) == 0


def test_w0_q_refuses_a_cubic():
    with pytest.raises(ValueError, match="not a monic quadratic"):
        khn.w0_q(sp.Poly(s**3 + s + 1, s))


# FIGURES OF A SET
def test_butterworth_set():
    result = khn.figures(BUTTERWORTH)
    assert result["f0_hz"] == pytest.approx(32.25e-6 / 15e-12 / (2 * 3.141592653589793), rel=1e-9)
    assert result["q"] == pytest.approx(32.25 / 50.3, rel=1e-9)


def test_q10_set():
    result = khn.figures(Q10)
    assert result["f0_hz"] == pytest.approx(849.9e3, rel=1e-3)
    assert result["q"] == pytest.approx(10.0, rel=1e-9)


def test_q_follows_g5_alone():
    changed = dict(BUTTERWORTH, g5=BUTTERWORTH["g5"] * 2)
    assert khn.figures(changed)["f0_hz"] == pytest.approx(khn.figures(BUTTERWORTH)["f0_hz"], rel=1e-12)
    assert khn.figures(changed)["q"] == pytest.approx(khn.figures(BUTTERWORTH)["q"] / 2, rel=1e-12)


def test_g1_sets_the_gain_alone():
    changed = dict(Q10, g1=Q10["g1"] * 3)
    assert khn.figures(changed) == pytest.approx(khn.figures(Q10))
    assert khn.gains(changed)["bp"].real == pytest.approx(3.0, rel=1e-9)


def test_negative_damping_is_refused():
    with pytest.raises(ValueError, match="not a stable quadratic"):
        khn.figures(dict(BUTTERWORTH, g5=-50.3e-6))


def test_negative_loop_is_refused():
    with pytest.raises(ValueError, match="not a stable quadratic"):
        khn.figures(dict(BUTTERWORTH, g6=-32.25e-6))
