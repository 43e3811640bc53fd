import subprocess

import numpy as np
import pytest

from conftest import ROOT

MEASURE = """
source {script}
set data [ac::columns {data} {{frequency bp_real bp_imag}}]
set result [ac::response [dict get $data frequency] [dict get $data bp_real] [dict get $data bp_imag]]
puts "[dict get $result f0_hz] [dict get $result q]"
"""


def second_order(f0, q, points_per_decade):
    frequency = np.logspace(4, 7, 3 * points_per_decade + 1)
    s = 2j * np.pi * frequency
    w0 = 2 * np.pi * f0
    response = (w0 / q) * s / (s**2 + (w0 / q) * s + w0**2)
    return frequency, response


def measure(tmp_path, frequency, response):
    data = tmp_path / "bandpass.txt"
    rows = ["frequency bp_real bp_imag"] + [f"{float(f)!r} {float(r.real)!r} {float(r.imag)!r}" for f, r in zip(frequency, response)]
    data.write_text("\n".join(rows) + "\n")
    script = tmp_path / "measure.tcl"
    script.write_text(MEASURE.format(script=ROOT / "checks" / "ac.tcl", data=data))
    result = subprocess.run(["tclsh", str(script)], capture_output=True, text=True, check=True)
    return [float(word) for word in result.stdout.split()]


@pytest.mark.parametrize("points_per_decade", [20, 100])
def test_fitted_f0_at_q_0707(tmp_path, points_per_decade):
    frequency, response = second_order(487.3e3, 2**-0.5, points_per_decade)
    f0, q = measure(tmp_path, frequency, response)
    assert f0 == pytest.approx(487.3e3, rel=1e-3)
    assert q == pytest.approx(2**-0.5, rel=1e-3)


def test_inverted_bandpass_is_refused(tmp_path):
    frequency, response = second_order(487.3e3, 2**-0.5, 100)
    with pytest.raises(subprocess.CalledProcessError):
        measure(tmp_path, frequency, -response)


def test_q10_at_100_points_a_decade(tmp_path):
    frequency, response = second_order(500e3, 10.0, 100)
    f0, q = measure(tmp_path, frequency, response)
    assert f0 == pytest.approx(500e3, rel=1e-3)
    assert q == pytest.approx(10.0, rel=1e-3)
