import sys
from pathlib import Path

import numpy as np


# COMPLEX FIT
# BP = b s / (a3 s^3 + a2 s^2 + a1 s + 1): a pole pair and one real pole, fitted to the complex
# response by Levy's linearisation, then reweighted by the last denominator (Sanathanan and Koerner)
# until the poles hold still.
def fit(frequency, response, rounds=30):
    s = 2j * np.pi * frequency
    weight = np.ones_like(frequency)
    previous = None
    for _ in range(rounds):
        # H (a3 s^3 + a2 s^2 + a1 s + 1) - b s = 0, split into real and imaginary rows
        columns = np.stack([response * s**3, response * s**2, response * s, -s], axis=1) / weight[:, None]
        target = -response / weight
        matrix = np.concatenate([columns.real, columns.imag])
        vector = np.concatenate([target.real, target.imag])
        scale = np.abs(matrix).max(axis=0)
        solution, *_ = np.linalg.lstsq(matrix / scale, vector, rcond=None)
        a3, a2, a1, b = solution / scale
        weight = np.abs(a3 * s**3 + a2 * s**2 + a1 * s + 1)
        poles = np.roots([a3, a2, a1, 1.0])
        if previous is not None and np.allclose(np.sort_complex(poles), np.sort_complex(previous), rtol=1e-9):
            break
        previous = poles
    return poles, (a3, a2, a1, b)


def figures(poles):
    """f0 and Q of the complex pair, and the real pole in Hz."""
    pair = [p for p in poles if abs(p.imag) > 1e-9 * abs(p)]
    real = [p for p in poles if abs(p.imag) <= 1e-9 * abs(p)]
    if len(pair) != 2 or len(real) != 1:
        raise ValueError(f"the fit has no pole pair with one real pole: {poles}")
    pole = pair[0]
    if pole.real >= 0 or real[0].real >= 0:
        raise ValueError(f"the fitted poles are not all in the left half-plane: {poles}")
    w0 = abs(pole)
    return {"f0_hz": w0 / (2 * np.pi), "q": w0 / (-2 * pole.real), "pole_hz": -real[0].real / (2 * np.pi)}


# AC DATA
def read(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"data file {path} not readable")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    for name in ("frequency", "bp_real", "bp_imag"):
        if name not in header:
            raise ValueError(f"data file {path} has no column {name}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(header):
            raise ValueError(f"{path} line {number}: {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path} line {number}: a field is not a number") from None
    data = np.array(rows)
    if len(data) < 10 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds fewer than ten finite rows")
    index = {name: header.index(name) for name in ("frequency", "bp_real", "bp_imag")}
    return data[:, index["frequency"]], data[:, index["bp_real"]] + 1j * data[:, index["bp_imag"]]


def band(frequency, response, span):
    """The samples from f/span to span f about the magnitude peak, which must lie inside the sweep."""
    peak = frequency[np.argmax(np.abs(response))]
    low, high = peak / span, peak * span
    if low < frequency[0] or high > frequency[-1]:
        raise ValueError(f"the band {low:.4g} to {high:.4g} Hz lies outside the sweep")
    inside = (frequency >= low) & (frequency <= high)
    return frequency[inside], response[inside]


def main(arguments):
    if len(arguments) != 1:
        print("usage: poles.py AC_DATA", file=sys.stderr)
        return 2
    try:
        frequency, response = band(*read(arguments[0]), span=2.0)
        result = figures(fit(frequency, response)[0])
    except (ValueError, np.linalg.LinAlgError) as error:
        print(f"FAIL poles: {error}")
        return 1
    for name in ("f0_hz", "q", "pole_hz"):
        print(f"{name} = {result[name]:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
