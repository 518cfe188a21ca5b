"""Least DC gain of the first integrator over its output swing, from a slow sweep.

The deck holds int1's switches as in ph2, drives the summing nodes so that x1
follows a slowly swept target, and writes `time x1 error common` lines to
sweep.txt, 10 mV of x1 apart. The gain of a step is the change of x1 over the
change of the error, counted as in the staircase over every step that overlaps
the swing. The error at x1 = 0 (offset_uv) carries the ramp's lag of about
12 uV.
"""

import math
import sys

from measure import records, staircase


def offset(x1, error):
    """The error where x1 crosses zero, by linear interpolation."""
    for k in range(1, len(x1)):
        if x1[k - 1] <= 0 <= x1[k]:
            share = 0.0 if x1[k] == x1[k - 1] else -x1[k - 1] / (x1[k] - x1[k - 1])
            return error[k - 1] + share * (error[k] - error[k - 1]), k
    raise records.RecordError("x1 does not cross zero")


def check_sweep(x1):
    """x1 must rise with the target at every point."""
    for k in range(1, len(x1)):
        if x1[k] <= x1[k - 1]:
            raise records.RecordError(f"row {k + 1}: x1 falls from {x1[k - 1]:.4f} to {x1[k]:.4f} V")


def main(argv):
    folder = records.run_folder(argv)
    table = records.read_table(folder / "sweep.txt", 4)
    x1 = [row[1] for row in table]
    error = [row[2] for row in table]
    common = [row[3] for row in table]
    check_sweep(x1)
    gain, middle = staircase.least_gain(x1, error)
    zero_error, k = offset(x1, error)
    mid_gain = abs((x1[k] - x1[k - 1]) / (error[k] - error[k - 1]))
    print(f"dc_gain_db = {20 * math.log10(gain):.4f}")
    print(f"least_gain_at_v = {middle:.4f}")
    print(f"mid_gain_db = {20 * math.log10(mid_gain):.4f}")
    print(f"offset_uv = {1e6 * zero_error:.3f}")
    print(f"common_mode_v = {common[k]:.5f}")
    print(f"swing_high_v = {max(x1):.4f}")
    print(f"swing_low_v = {min(x1):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
