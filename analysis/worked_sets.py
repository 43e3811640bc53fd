import sys
from pathlib import Path

import khn

FIXTURES = Path(__file__).resolve().parents[1] / "tests" / "fixtures"
SETS = {
    "butterworth": ("a Butterworth response (Q = 0.707)", FIXTURES / "worked_butterworth.sp"),
    "q10": ("a positive bandpass with Q = 10", FIXTURES / "worked_q10.sp"),
}


def rows():
    found = []
    for name, (claim, path) in SETS.items():
        values = khn.read_values(path)
        result = khn.figures(values)
        gains = khn.gains(values)
        found.append({
            "set": name,
            "claim": claim,
            "f0_khz": result["f0_hz"] / 1e3,
            "q": result["q"],
            "hp_gain": gains["hp"],
            "bp_gain": gains["bp"].real,
            "lp_gain": gains["lp"],
        })
    return found


def main(arguments):
    if arguments:
        print("usage: worked_sets.py", file=sys.stderr)
        return 2
    print("| Set | Stated in the paper | f0 (kHz) | Q | HP gain | BP centre gain | LP gain |")
    print("|---|---|---|---|---|---|---|")
    for row in rows():
        print(f"| {row['set']} | {row['claim']} | {row['f0_khz']:.1f} | {row['q']:.4f} | {row['hp_gain']:.3f} | {row['bp_gain']:.3f} | {row['lp_gain']:.3f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
