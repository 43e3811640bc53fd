import sympy as sp
import pytest

import parasitics
from khn import C1, C2, G2, G3, G4, G5, G6, s
from parasitics import Cy, Cz1, Cz2, Cz3


def test_y_cancels_when_it_equals_cz1():
    assert parasitics.cancelling_cy() == Cz1


def test_uncompensated_summer_pole():
    assert sp.simplify(parasitics.summer_pole() + G4 / Cz1) == 0


def test_s3_term_is_cz1_minus_cy_over_g4():
    _, d = parasitics.with_cz()
    assert sp.simplify(d.coeff_monomial(s**3) - (Cz1 - Cy) / G4) == 0


def test_compensated_d_absorbs_cz_into_the_integrators():
    expected = s**2 + G2 * G5 / (G4 * (C1 + Cz2)) * s + G2 * G3 * G6 / (G4 * (C1 + Cz2) * (C2 + Cz3))
    assert sp.simplify(parasitics.compensated().as_expr() - expected) == 0


def test_a_wrong_y_leaves_a_third_order_term():
    _, d = parasitics.with_cz(y=s * Cz1 / 2)
    assert sp.simplify(d.coeff_monomial(s**3) - Cz1 / (2 * G4)) == 0


# RZ AT THE INTEGRATORS
def test_q10_gain_with_rz_of_100_over_w0c():
    assert float(parasitics.integrator_loss_gain(10, sp.Rational(1, 100))) == pytest.approx(0.80, abs=1e-3)


def test_q10_gain_with_rz_of_500_over_w0c():
    assert float(parasitics.integrator_loss_gain(10, sp.Rational(1, 500))) == pytest.approx(0.96, abs=1e-3)


def test_lossless_integrators_keep_the_gain():
    assert float(parasitics.integrator_loss_gain(10, sp.Rational(0))) == pytest.approx(1.0, abs=1e-12)


# DAMPED Y
def test_damped_y_phase_at_500_khz():
    assert parasitics.damped_y_phase(50e-15, 160e3, 500e3) == pytest.approx(1.44, abs=0.01)
