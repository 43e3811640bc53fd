import numpy as np
import pytest

import poles


def third_order(f0, q, pole, perdecade=200):
    frequency = np.logspace(4, 7, 3 * perdecade + 1)
    s = 2j * np.pi * frequency
    w0 = 2 * np.pi * f0
    response = (w0 / q) * s / (s**2 + (w0 / q) * s + w0**2) / (1 + s / (2 * np.pi * pole))
    return frequency, response


def write(path, frequency, response):
    rows = ["frequency bp_real bp_imag"] + [f"{float(f)!r} {float(r.real)!r} {float(r.imag)!r}" for f, r in zip(frequency, response)]
    path.write_text("\n".join(rows) + "\n")
    return path


def test_pole_pair_and_real_pole_recovered():
    frequency, response = band_of(*third_order(500e3, 0.707, 4e6))
    result = poles.figures(poles.fit(frequency, response)[0])
    assert result["f0_hz"] == pytest.approx(500e3, rel=1e-6)
    assert result["q"] == pytest.approx(0.707, rel=1e-6)
    assert result["pole_hz"] == pytest.approx(4e6, rel=1e-6)


def band_of(frequency, response):
    return poles.band(frequency, response, 2.0)


def test_low_q_and_near_pole():
    frequency, response = band_of(*third_order(130e3, 0.55, 600e3))
    result = poles.figures(poles.fit(frequency, response)[0])
    assert result["f0_hz"] == pytest.approx(130e3, rel=1e-6)
    assert result["q"] == pytest.approx(0.55, rel=1e-6)


def test_pair_below_half_is_refused():
    # Below Q = 0.5 the pair splits into two real poles, which the reading does not name
    frequency, response = band_of(*third_order(130e3, 0.45, 600e3))
    with pytest.raises(ValueError, match="no pole pair"):
        poles.figures(poles.fit(frequency, response)[0])


def test_main_prints_figures(tmp_path, capsys):
    path = write(tmp_path / "ac.txt", *third_order(500e3, 0.707, 4e6))
    assert poles.main([str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
    assert float(printed["f0_hz"]) == pytest.approx(500e3, rel=1e-6)


def test_band_outside_sweep_fails(tmp_path, capsys):
    frequency, response = third_order(500e3, 0.707, 4e6)
    keep = frequency < 800e3
    path = write(tmp_path / "ac.txt", frequency[keep], response[keep])
    assert poles.main([str(path)]) == 1
    assert "outside the sweep" in capsys.readouterr().out


def test_garbled_and_missing_input_fails(tmp_path, capsys):
    frequency, response = third_order(500e3, 0.707, 4e6)
    path = write(tmp_path / "ac.txt", frequency, response)
    path.write_text(path.read_text().replace("\n1", "\nx1", 1))
    assert poles.main([str(path)]) == 1
    assert poles.main([str(tmp_path / "none.txt")]) == 1
    (tmp_path / "column.txt").write_text("frequency bp_real\n1 2\n")
    assert poles.main([str(tmp_path / "column.txt")]) == 1
    assert "FAIL poles" in capsys.readouterr().out


def test_unstable_pair_fails():
    with pytest.raises(ValueError, match="left half-plane"):
        poles.figures(np.array([1e6 + 3e6j, 1e6 - 3e6j, -2e7]))
