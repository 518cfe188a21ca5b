"""Summing-node excursion and end-of-phase error of the first integrator in the loop.

The whole-modulator deck writes `wrdata settle.txt` of v(sum_p), v(sum_n),
v(x1p) and v(x1n) of int1, each column after its time, at the simulator's own
time points. The counted cycles are those of bits.txt. In cycle k, ph2 of
int1 lasts from k T + PH2_START to k T + PH2_END; the top plates of Cs1 and
Cdac1 join the summing nodes then, so that is where they jump. The
end-of-phase errors are the differential summing-node voltage (sum_p - sum_n)
just before ph2 and ph1 fall.
"""

import bisect
import statistics
import sys

from measure import records

PERIOD = 195.3125e-9
PH2_START = 99.66e-9
PH2_END = 192.66e-9
PH2_READ = 192.0e-9
PH1_READ = 93.0e-9


def columns(table):
    """time, sum_p, sum_n, x1p and x1n from wrdata's (time, value) pairs."""
    for row in table:
        if not row[0] == row[2] == row[4] == row[6]:
            raise records.RecordError("settle.txt: the time columns differ")
    time = [row[0] for row in table]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise records.RecordError("settle.txt: time does not rise")
    return time, [[row[k] for row in table] for k in (1, 3, 5, 7)]


def value_at(time, values, instant):
    """Linear interpolation between the simulator's points."""
    if not time[0] <= instant <= time[-1]:
        raise records.RecordError(f"settle.txt does not reach {instant:.4g} s")
    high = min(max(bisect.bisect_right(time, instant), 1), len(time) - 1)
    low = high - 1
    share = (instant - time[low]) / (time[high] - time[low])
    return values[low] + share * (values[high] - values[low])


def figures(time, sum_p, sum_n, x1p, x1n, cycles):
    """Excursion and error figures over the given cycles, in V."""
    if not cycles:
        raise records.RecordError("no counted cycles")
    difference = [p - n for p, n in zip(sum_p, sum_n)]
    window_start = cycles[0] * PERIOD
    window_end = (cycles[-1] + 1) * PERIOD
    value_at(time, difference, window_end)
    value_at(time, difference, window_start)
    peaks = []
    for cycle in cycles:
        start = cycle * PERIOD + PH2_START
        end = cycle * PERIOD + PH2_END
        inside = [abs(value) for value in difference[bisect.bisect_left(time, start):bisect.bisect_right(time, end)]]
        if not inside:
            raise records.RecordError(f"cycle {cycle}: no point inside ph2")
        peaks.append(max(inside))
    window = range(bisect.bisect_left(time, window_start), bisect.bisect_right(time, window_end))
    end_ph2 = [abs(value_at(time, difference, cycle * PERIOD + PH2_READ)) for cycle in cycles]
    end_ph1 = [abs(value_at(time, difference, cycle * PERIOD + PH1_READ)) for cycle in cycles]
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


def main(argv):
    folder = records.run_folder(argv)
    cycles = [int(row[0]) for row in records.read_table(folder / "bits.txt", 2)]
    if cycles != list(range(cycles[0], cycles[0] + len(cycles))):
        raise records.RecordError("bits.txt: cycles are not consecutive")
    time, (sum_p, sum_n, x1p, x1n) = columns(records.read_table(folder / "settle.txt", 8))
    for name, value in figures(time, sum_p, sum_n, x1p, x1n, cycles).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
