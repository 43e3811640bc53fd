import sympy as sp

import khn
import khn_lcapy
import parasitics


def test_ideal_transfers_agree():
    lcapy = khn_lcapy.ideal_transfers()
    nodal = khn.solve()
    for node in ("hp", "bp", "lp"):
        assert sp.simplify(lcapy[node] - nodal[node]) == 0


def test_finite_rz1_agrees():
    lcapy = khn_lcapy.transfers()
    nodal = khn.solve(yz1=1 / khn_lcapy.RZ1)
    for node in ("hp", "bp", "lp"):
        assert sp.simplify(lcapy[node] - nodal[node]) == 0


def test_parasitics_agree():
    lcapy = khn_lcapy.parasitic_transfers()
    nodal, _ = parasitics.with_cz()
    for node in ("hp", "bp", "lp"):
        assert sp.simplify(lcapy[node] - nodal[node]) == 0


def test_a_swapped_conductance_is_seen():
    swapped = khn_lcapy.NETLIST.replace("Gc xn1 0 bp 0 G5", "Gc xp1 0 bp 0 G5")
    lcapy = khn_lcapy.ideal_transfers(swapped)
    assert sp.simplify(lcapy["bp"] - khn.solve()["bp"]) != 0
