import sys

from khn import figures, gains, read_values


def main(arguments):
    if len(arguments) != 1:
        print("usage: hand.py VALUES", file=sys.stderr)
        return 2
    try:
        values = read_values(arguments[0])
        result = figures(values)
        sign = 1 if gains(values)["bp"].real > 0 else -1
    except ValueError as error:
        print(f"FAIL hand: {error}")
        return 1
    print(f"f0_hz = {result['f0_hz']:.9g}")
    print(f"q = {result['q']:.9g}")
    print(f"bp_sign = {sign}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
