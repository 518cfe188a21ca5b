"""Summing-node excursion and end-of-phase error of the first integrator in the loop.

The whole-modulator deck writes every time point of int1's nets to nets.txt, and the
counted cycles come from its loop.txt (measure/bitstream.py reads both). In cycle k, ph2 of
int1 lasts from k T + PH2_START to k T + PH2_END; the top plates of Cs1 and Cdac1 join the
summing nodes then, so that is where they jump. The end-of-phase errors are the
differential summing-node voltage (sum_p - sum_n) just before ph2 and ph1 fall.
"""

import bisect
import statistics
import sys

from measure import bitstream, cycles, records

PERIOD = cycles.PERIOD
PH2_START = 99.66e-9
PH2_END = 192.66e-9
PH2_READ = cycles.PH2_READ
PH1_READ = cycles.PH1_READ


def value_at(time, values, instant):
    """Linear interpolation between the simulator's points."""
    if not time[0] <= instant <= time[-1]:
        raise records.RecordError(f"nets.txt does not reach {instant:.4g} s")
    high = min(max(bisect.bisect_right(time, instant), 1), len(time) - 1)
    low = high - 1
    share = (instant - time[low]) / (time[high] - time[low])
    return values[low] + share * (values[high] - values[low])


def figures(time, sum_p, sum_n, x1p, x1n, counted):
    """Excursion and error figures over the counted cycles, in V."""
    if not counted:
        raise records.RecordError("no counted cycles")
    difference = [p - n for p, n in zip(sum_p, sum_n)]
    window_start = counted[0] * PERIOD
    window_end = (counted[-1] + 1) * PERIOD
    value_at(time, difference, window_end)
    value_at(time, difference, window_start)
    peaks = []
    for cycle in counted:
        start = cycle * PERIOD + PH2_START
        end = cycle * PERIOD + PH2_END
        inside = [abs(value) for value in difference[bisect.bisect_left(time, start):bisect.bisect_right(time, end)]]
        if not inside:
            raise records.RecordError(f"cycle {cycle}: no point inside ph2")
        peaks.append(max(inside))
    window = range(bisect.bisect_left(time, window_start), bisect.bisect_right(time, window_end))
    end_ph2 = [abs(value_at(time, difference, cycle * PERIOD + PH2_READ)) for cycle in counted]
    end_ph1 = [abs(value_at(time, difference, cycle * PERIOD + PH1_READ)) for cycle in counted]
    return {
        "sum_excursion_max_v": max(peaks),
        "sum_excursion_median_v": statistics.median(peaks),
        "sum_low_v": min(min(sum_p[k], sum_n[k]) for k in window),
        "sum_high_v": max(max(sum_p[k], sum_n[k]) for k in window),
        "x1_node_low_v": min(min(x1p[k], x1n[k]) for k in window),
        "x1_node_high_v": max(max(x1p[k], x1n[k]) for k in window),
        "sum_end_ph2_mv": 1000 * max(end_ph2),
        "sum_end_ph1_mv": 1000 * max(end_ph1),
    }


def loop_figures(settings, nets):
    """Figures over the counted cycles of a loop run, from bitstream.read_loop's nets."""
    time, _, x1p, x1n, sum_p, sum_n = nets
    return figures(time, sum_p, sum_n, x1p, x1n, bitstream.counted_cycles(settings))


def main(argv):
    settings, nets, _ = bitstream.read_loop(records.run_folder(argv))
    for name, value in loop_figures(settings, nets).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
