import subprocess
import sys

import pytest

import khn
from conftest import ROOT

HAND = ROOT / "analysis" / "hand.py"
CASE = ROOT / "tests" / "cases" / "agree_values.sp"


def write(tmp_path, text):
    path = tmp_path / "values.sp"
    path.write_text(text)
    return path


def test_values_with_suffixes(tmp_path):
    values = khn.read_values(write(tmp_path, ".param g1=1u g2=2e-6 g3=3U g4=4u\n.param g5=5u g6=6u c1=10p c2=0.01n\n"))
    assert values["g3"] == pytest.approx(3e-6)
    assert values["c2"] == pytest.approx(10e-12)


def test_values_missing_file(tmp_path):
    with pytest.raises(ValueError, match="not readable"):
        khn.read_values(tmp_path / "none.sp")


def test_values_empty_file(tmp_path):
    with pytest.raises(ValueError, match="no value for g1 g2 g3 g4 g5 g6 c1 c2"):
        khn.read_values(write(tmp_path, ""))


def test_values_garbled_number(tmp_path):
    with pytest.raises(ValueError, match="1x is not a number"):
        khn.read_values(write(tmp_path, ".param g1=1x g2=1u g3=1u g4=1u g5=1u g6=1u c1=1p c2=1p\n"))


def test_values_garbled_word(tmp_path):
    with pytest.raises(ValueError, match="garbled parameter g1"):
        khn.read_values(write(tmp_path, ".param g1 g2=1u g3=1u g4=1u g5=1u g6=1u c1=1p c2=1p\n"))


def test_values_twice(tmp_path):
    with pytest.raises(ValueError, match="g2 given twice"):
        khn.read_values(write(tmp_path, ".param g1=1u g2=1u g3=1u g4=1u g5=1u g6=1u c1=1p c2=1p g2=2u\n"))


def test_values_missing_capacitor(tmp_path):
    with pytest.raises(ValueError, match="no value for c2"):
        khn.read_values(write(tmp_path, ".param g1=1u g2=1u g3=1u g4=1u g5=1u g6=1u c1=1p\n"))


def test_values_negative_capacitor(tmp_path):
    with pytest.raises(ValueError, match="c1 must be positive"):
        khn.read_values(write(tmp_path, ".param g1=1u g2=1u g3=1u g4=1u g5=1u g6=1u c1=-1p c2=1p\n"))


# COMMAND
def test_hand_command():
    result = subprocess.run([sys.executable, str(HAND), str(CASE)], capture_output=True, text=True)
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["f0_hz"]) == pytest.approx(500e3, rel=1e-8)
    assert float(figures["q"]) == pytest.approx(2**-0.5, rel=1e-8)
    assert figures["bp_sign"] == "1"


def test_hand_command_signed():
    signed = ROOT / "tests" / "cases" / "agree_signed.sp"
    result = subprocess.run([sys.executable, str(HAND), str(signed)], capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert figures["bp_sign"] == "-1"


def test_hand_command_garbled(tmp_path):
    result = subprocess.run([sys.executable, str(HAND), str(write(tmp_path, ".param g1=1x\n"))], capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout.startswith("FAIL hand:")


def test_hand_command_usage():
    result = subprocess.run([sys.executable, str(HAND)], capture_output=True, text=True)
    assert result.returncode == 2
