"""Least DC gain of the first integrator over its output swing.

The deck holds x1 for some cycles, then steps it by about 0.1 V a cycle
across the swing, and writes, at the end of each ph1 from the last two held
cycles on, `cycle x1 error common` lines to staircase.txt: the differential
output, the differential summing-node voltage and the output common mode. The
gain of a step is the change of x1 over the change of the error; the offset
drops out. Every step that overlaps the swing is counted, so a step across an
end counts with its part beyond the end, and the counted steps must reach
both ends. A common mode that still moves between the two held rows means the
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
    """(gain, midpoint) of the weakest step among those that overlap +-swing.

    The counted steps must reach both ends of the swing.
    """
    if len(x1) != len(error) or len(x1) < 2:
        raise records.RecordError("staircase needs two or more equal-length columns")
    least = None
    low, high = math.inf, -math.inf
    for k in range(1, len(x1)):
        lower, upper = sorted((x1[k - 1], x1[k]))
        if upper <= -swing or lower >= swing:
            continue
        low, high = min(low, lower), max(high, upper)
        step_error = error[k] - error[k - 1]
        if step_error == 0:
            raise records.RecordError(f"step {k}: the error did not move")
        gain = abs((x1[k] - x1[k - 1]) / step_error)
        if least is None or gain < least[0]:
            least = (gain, (x1[k] + x1[k - 1]) / 2)
    if least is None:
        raise records.RecordError("no step lies within the swing")
    if high < swing or low > -swing:
        raise records.RecordError(f"the counted steps span {low:.3f} to {high:.3f} V, short of +-{swing} V")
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
