import re
from pathlib import Path

import sympy as sp

s = sp.Symbol("s")
G1, G2, G3, G4, G5, G6 = sp.symbols("G1:7", real=True)
C1, C2 = sp.symbols("C1 C2", positive=True)
CONDUCTANCES = (G1, G2, G3, G4, G5, G6)
NAMES = ("g1", "g2", "g3", "g4", "g5", "g6", "c1", "c2")
SYMBOLS = dict(zip(NAMES, CONDUCTANCES + (C1, C2)))


# NODAL MODEL
# Xp and Xn sit at the AC ground, so a conductance G from node V pushes G V into its terminal.
# Iz = Ixp - Ixn leaves Z into the admittance there, and O follows Z. The summer has nothing at Z1
# but its parasitic Yz1; Y is the compensation from O1 back to Xp1.
def solve(yz1=0, yz2=0, yz3=0, y=0):
    vi = sp.Symbol("Vi")
    v1, v2, v3 = sp.symbols("V1 V2 V3")
    equations = [
        sp.Eq(G1 * vi + y * v1 - (G4 * v1 + G5 * v2 + G6 * v3), yz1 * v1),
        sp.Eq(G2 * v1, (s * C1 + yz2) * v2),
        sp.Eq(G3 * v2, (s * C2 + yz3) * v3),
    ]
    found = sp.solve(equations, [v1, v2, v3], dict=True)
    if len(found) != 1:
        raise ValueError("nodal equations have no unique solution")
    return {name: sp.factor(sp.simplify(found[0][v] / vi)) for name, v in (("hp", v1), ("bp", v2), ("lp", v3))}


def monic_denominator(transfer):
    """Denominator in s with a leading coefficient of one, and the numerator over it."""
    numerator, denominator = sp.fraction(sp.together(transfer))
    polynomial = sp.Poly(sp.expand(denominator), s)
    lead = polynomial.LC()
    return sp.expand(numerator / lead), sp.Poly(sp.expand(denominator / lead), s)


def ideal():
    """HP, BP and LP over Vi with ideal CDBAs, and D(s) as a monic polynomial."""
    transfers = solve()
    denominators = {name: monic_denominator(t)[1] for name, t in transfers.items()}
    d = denominators["hp"]
    for name, other in denominators.items():
        if sp.simplify(other.as_expr() - d.as_expr()) != 0:
            raise ValueError(f"{name} has another denominator")
    return transfers, d


# PAPER'S FORMS (eqs. 4 to 8)
def paper_d():
    return s**2 + G2 * G5 / (G4 * C1) * s + G2 * G3 * G6 / (G4 * C1 * C2)


def paper_w0():
    return sp.sqrt(G2 * G3 * G6 / (G4 * C1 * C2))


def paper_q():
    return sp.sqrt(C1 * G3 * G4 * G6 / (C2 * G2)) / G5


# FIGURES OF A SET
def w0_q(d):
    """w0 and Q from a monic second-order denominator s^2 + (w0/Q) s + w0^2."""
    coefficients = d.all_coeffs()
    if len(coefficients) != 3 or sp.simplify(coefficients[0] - 1) != 0:
        raise ValueError("denominator is not a monic quadratic")
    w0 = sp.sqrt(coefficients[2])
    return w0, w0 / coefficients[1]


def figures(values):
    """f0 in Hz and Q of a set of G1 to G6 (S) and C1, C2 (F), signed conductances allowed."""
    _, d = ideal()
    substituted = sp.Poly(d.as_expr().subs({SYMBOLS[name]: value for name, value in values.items()}), s)
    coefficients = [float(c) for c in substituted.all_coeffs()]
    if len(coefficients) != 3 or coefficients[1] <= 0 or coefficients[2] <= 0:
        raise ValueError(f"D(s) of this set is not a stable quadratic: {coefficients}")
    w0 = coefficients[2] ** 0.5
    return {"f0_hz": w0 / (2 * float(sp.pi)), "q": w0 / coefficients[1]}


def gains(values):
    """HP gain at infinity, BP gain at w0 and LP gain at DC, with their signs."""
    transfers, _ = ideal()
    subs = {SYMBOLS[name]: value for name, value in values.items()}
    w0 = 2 * float(sp.pi) * figures(values)["f0_hz"]
    return {
        "hp": float(sp.limit(transfers["hp"].subs(subs), s, sp.oo)),
        "bp": complex(transfers["bp"].subs(subs).subs(s, sp.I * w0)),
        "lp": float(transfers["lp"].subs(subs).subs(s, 0)),
    }


# VALUES FILE
# A netlist whose .param lines give g1 to g6 in S and c1, c2 in F, with SPICE scale suffixes.
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?$", re.IGNORECASE)


def number(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"{text} is not a number")
    value = float(match.group(1))
    if match.group(2):
        value *= SCALES[match.group(2).lower()]
    return value


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"values file {path} not readable")
    values = {}
    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].lower() != ".param":
            continue
        for word in words[1:]:
            if "=" not in word:
                raise ValueError(f"{path}:{line_number}: garbled parameter {word}")
            name, text = word.split("=", 1)
            name = name.lower()
            if name not in NAMES:
                continue
            if name in values:
                raise ValueError(f"{path}:{line_number}: {name} given twice")
            values[name] = number(text)
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ValueError(f"{path}: no value for {' '.join(missing)}")
    for name in ("c1", "c2"):
        if values[name] <= 0:
            raise ValueError(f"{path}: {name} must be positive")
    return values
