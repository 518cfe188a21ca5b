"""Charge of each trim bit alone, from the first integrator's output.

The deck alternates y every cycle with a zero input and holds each code for
four cycles, after four settling cycles, in the order of CODES. It writes x1 at
the end of every ph1 as `cycle x1` lines to trim.txt. Over a pair of cycles
the sum of the two steps over their difference is t - u, so each code's trim
t in units of 1/120 full scale follows against code 0, whatever a1 and the
input offset are.
"""

import sys

from measure import records

CODES = (0, 1, 2, 4, 8, 16, -1, -2, -4, -8, -16)
SETTLE = 4
HOLD = 4


def weights(x1):
    """Measured trim of each code in CODES, in units, against code 0."""
    needed = SETTLE + HOLD * len(CODES) + 1
    if len(x1) < needed:
        raise records.RecordError(f"need {needed} cycles of x1, got {len(x1)}")
    ratios = []
    for index in range(len(CODES)):
        first = SETTLE + HOLD * index
        steps = [x1[first + k + 1] - x1[first + k] for k in range(HOLD)]
        difference = steps[0] - steps[1] + steps[2] - steps[3]
        if difference == 0:
            raise records.RecordError(f"code {CODES[index]}: the output did not move with y")
        ratios.append(sum(steps) / difference)
    return {code: 120 * (ratio - ratios[0]) for code, ratio in zip(CODES, ratios)}


def name(code):
    return f"weight_{'pos' if code > 0 else 'neg'}{abs(code)}"


def main(argv):
    folder = records.run_folder(argv)
    table = records.read_table(folder / "trim.txt", 2)
    measured = weights([row[1] for row in table])
    for code in CODES[1:]:
        print(f"{name(code)} = {measured[code]:.4f}")
    error = max(abs(measured[code] - code) for code in CODES[1:])
    print(f"trim_weight_error = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
