"""Per-cycle reading of int1 in the whole-modulator decks.

The loop and sine decks write every time point of y, x1p, x1n, sum_p and sum_n of int1 with
wrdata, each column after its time. Cycle k starts at k T. Its bit is y in the middle of ph2
(k T + 150 ns), where the output latch holds the decision taken after k integrations, and
int1's differential output and summing node are read just before ph1 and ph2 fall.
"""

import numpy as np

from measure import records

PERIOD = 195.3125e-9
Y_READ = 150e-9
PH1_READ = 93.0e-9
PH2_READ = 192.0e-9
HEADER = "cycle bit x1_end_ph1_v x1_end_ph2_v sum_end_ph1_v sum_end_ph2_v, transistor loop"


def read_nets(path):
    """time, y, x1p, x1n, sum_p and sum_n from a deck's wrdata file."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise records.RecordError(f"cannot read {path}: {error}") from error
    if table.shape[1] != 10 or table.shape[0] < 2 or not np.all(np.isfinite(table)):
        raise records.RecordError(f"{path.name}: expected ten finite columns of wrdata pairs")
    time = table[:, 0]
    if np.any(table[:, 2::2] != time[:, None]):
        raise records.RecordError(f"{path.name}: the time columns differ")
    if np.any(np.diff(time) <= 0):
        raise records.RecordError(f"{path.name}: time does not rise")
    return (time,) + tuple(table[:, k] for k in (1, 3, 5, 7, 9))


def table(time, y, x1p, x1n, sum_p, sum_n, count, vdd, name="nets.txt"):
    """(cycle, bit, x1 and summing node at the ends of ph1 and ph2) of cycles 0 to count - 1."""
    cycles = np.arange(count)
    if time[-1] < cycles[-1] * PERIOD + PH2_READ:
        raise records.RecordError(f"{name} ends at {time[-1]:.4g} s, before its last cycle")
    x1 = x1p - x1n
    summing = sum_p - sum_n
    start = cycles * PERIOD
    bits = np.where(np.interp(start + Y_READ, time, y) > vdd / 2, 1, -1)
    return np.column_stack((cycles, bits, np.interp(start + PH1_READ, time, x1), np.interp(start + PH2_READ, time, x1),
                            np.interp(start + PH1_READ, time, summing), np.interp(start + PH2_READ, time, summing)))


def write(path, rows):
    np.savetxt(path, rows, fmt=["%d", "%+d", "%.9e", "%.9e", "%.9e", "%.9e"], header=HEADER)


def read(path, count):
    """The table that write left, which must hold cycles 0 to count - 1."""
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise records.RecordError(f"cannot read {path}: {error}") from error
    if rows.shape != (count, 6):
        raise records.RecordError(f"{path}: expected {count} rows of 6")
    return rows
