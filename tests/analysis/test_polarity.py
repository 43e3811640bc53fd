import csv

import pytest

import khn
from conftest import ROOT

TABLE = ROOT / "tests" / "fixtures" / "khn_table1.csv"
MAGNITUDES = dict(g1=44.43e-6, g2=31.42e-6, g3=31.42e-6, g4=31.42e-6, g5=44.43e-6, g6=31.42e-6, c1=10e-12, c2=10e-12)


def rows():
    lines = [line for line in TABLE.read_text().splitlines() if line.strip() and not line.startswith("#")]
    return list(csv.DictReader(lines))


def test_table_has_eight_rows():
    assert [row["row"] for row in rows()] == [str(number) for number in range(1, 9)]


@pytest.mark.parametrize("row", rows(), ids=lambda row: "row" + row["row"])
def test_signs_of_the_nodal_model(row):
    values = dict(MAGNITUDES)
    for name in ("g1", "g2", "g3", "g4", "g5", "g6"):
        values[name] *= 1 if row[name] == "+" else -1
    gains = khn.gains(values)
    found = {output: "+" if (gains[output].real if output == "bp" else gains[output]) > 0 else "-" for output in ("hp", "bp", "lp")}
    assert found == {output: row[output] for output in ("hp", "bp", "lp")}
    assert abs(gains["bp"].imag) < 1e-9 * abs(gains["bp"].real)
