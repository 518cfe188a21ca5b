"""Least DC gain of the first integrator over its output swing.

The deck holds x1 for some cycles, then steps it by about 0.1 V a cycle
across the swing, and writes, at the end of each ph1 from the last two held
cycles on, `cycle x1 error common` lines to staircase.txt: the differential
output, the differential summing-node voltage and the output common mode. The
gain of a step is the change of x1 over the change of the error; the offset
drops out. A common mode that still moves between the two held rows means the
walk starts before the common-mode loop has left its start, which reads a
false gain at the top of the swing, so the record is refused.
"""

import math
import sys

from measure import records

SWING = 0.6
HELD_X1 = 10e-3
HELD_COMMON = 0.5e-3


def least_gain(x1, error, swing=SWING):
    """(gain, midpoint) of the step with the least gain among those centred within +-swing."""
    if len(x1) != len(error) or len(x1) < 2:
        raise records.RecordError("staircase needs two or more equal-length columns")
    least = None
    for k in range(1, len(x1)):
        middle = (x1[k] + x1[k - 1]) / 2
        if abs(middle) > swing:
            continue
        step_error = error[k] - error[k - 1]
        if step_error == 0:
            raise records.RecordError(f"step {k}: the error did not move")
        gain = abs((x1[k] - x1[k - 1]) / step_error)
        if least is None or gain < least[0]:
            least = (gain, middle)
    if least is None:
        raise records.RecordError("no step lies within the swing")
    return least


def start_drift(x1, common):
    """Change of x1 and of the common mode between the two held rows at the start."""
    if len(x1) < 2:
        raise records.RecordError("the staircase needs its two held rows")
    x1_drift, common_drift = abs(x1[1] - x1[0]), abs(common[1] - common[0])
    if x1_drift > HELD_X1:
        raise records.RecordError(f"x1 moves {1000 * x1_drift:.1f} mV between the held rows")
    if common_drift > HELD_COMMON:
        raise records.RecordError(f"the common mode moves {1000 * common_drift:.2f} mV between the held rows")
    return x1_drift, common_drift


def main(argv):
    folder = records.run_folder(argv)
    table = records.read_table(folder / "staircase.txt", 4)
    x1 = [row[1] for row in table]
    error = [row[2] for row in table]
    common = [row[3] for row in table]
    if max(x1) < SWING or min(x1) > -SWING:
        raise records.RecordError(f"the staircase spans {min(x1):.3f} to {max(x1):.3f} V, short of +-{SWING} V")
    _, common_drift = start_drift(x1, common)
    gain, middle = least_gain(x1, error)
    print(f"held_common_drift_mv = {1000 * common_drift:.4f}")
    print(f"dc_gain_db = {20 * math.log10(gain):.4f}")
    print(f"least_gain_at_v = {middle:.4f}")
    print(f"swing_high_v = {max(x1):.4f}")
    print(f"swing_low_v = {min(x1):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
