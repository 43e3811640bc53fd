import sympy as sp
from lcapy import Circuit

import khn
import parasitics

# lcapy's VCCS drives its current out of its first node, the opposite of SPICE, so each conductance
# names the CDBA terminal that it feeds first. The Xp and Xn terminals are 0 V sources whose currents
# the F sources copy into Z. Rz1 gives the summer's Z node the DC path that lcapy needs; the ideal
# summer is its limit at infinity.
NETLIST = """
Vi in 0 s 1
Vxp1 xp1 0 0
Vxn1 xn1 0 0
Vxp2 xp2 0 0
Vxn2 xn2 0 0
Vxp3 xp3 0 0
Vxn3 xn3 0 0
Ga xp1 0 in 0 G1
Gb xn1 0 hp 0 G4
Gc xn1 0 bp 0 G5
Gd xn1 0 lp 0 G6
Ge xp2 0 hp 0 G2
Gf xp3 0 bp 0 G3
Fp1 0 z1 Vxp1 1
Fn1 z1 0 Vxn1 1
Rz1 z1 0 Rz1
Fp2 0 z2 Vxp2 1
Fn2 z2 0 Vxn2 1
Ca z2 0 C1
Fp3 0 z3 Vxp3 1
Fn3 z3 0 Vxn3 1
Cb z3 0 C2
Eh hp 0 z1 0 1
Eb bp 0 z2 0 1
El lp 0 z3 0 1
"""

RZ1 = sp.Symbol("Rz1", positive=True)


def to_khn(expression, extra=()):
    """Replaces lcapy's symbols by those of the nodal model, by name."""
    names = {str(symbol): symbol for symbol in (*khn.SYMBOLS.values(), khn.s, RZ1, *extra)}
    mapping = {}
    for symbol in expression.free_symbols:
        if str(symbol) not in names:
            raise ValueError(f"lcapy result holds an unknown symbol {symbol}")
        mapping[symbol] = names[str(symbol)]
    return expression.xreplace(mapping)


def transfers(netlist=NETLIST, extra=()):
    circuit = Circuit(netlist)
    found = {}
    for node in ("hp", "bp", "lp"):
        found[node] = to_khn(sp.sympify(circuit[node].V.laplace().sympy), extra)
    return found


def ideal_transfers(netlist=NETLIST):
    return {node: sp.factor(sp.limit(transfer, RZ1, sp.oo)) for node, transfer in transfers(netlist).items()}


# CZ AT EVERY Z AND Y FROM O1 TO XP1
PARASITICS = """
Cz1 z1 0 Cz1
Cz2 z2 0 Cz2
Cz3 z3 0 Cz3
Cy hp xp1 Cy
"""


def parasitic_transfers():
    extra = (parasitics.Cz1, parasitics.Cz2, parasitics.Cz3, parasitics.Cy)
    return {node: sp.factor(sp.limit(transfer, RZ1, sp.oo)) for node, transfer in transfers(NETLIST + PARASITICS, extra).items()}
