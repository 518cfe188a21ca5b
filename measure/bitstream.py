"""Bitstream mean of the whole-modulator benches.

The deck samples y once a cycle, in the middle of ph2 where the output latch
holds the decision, and writes `cycle volts` lines to bits.txt, and its
settings (input_fs, trim_code, vdd) to loop.txt.
"""

import numbers
import sys

from measure import records

COUNTED = 256


def mean(levels, vdd):
    """Mean of the bits in full scale: a one counts +1, a zero -1."""
    if not levels:
        raise records.RecordError("no bits")
    ones = sum(1 for level in levels if level > vdd / 2)
    return (2 * ones - len(levels)) / len(levels)


def record_mean(bits):
    """Mean in full scale of a record of +1 and -1, or of 1 and 0 (a zero then counts -1).

    A record is read as 1/0 when it holds a 0 and as +1/-1 otherwise, so a record of ones
    is +1 in both. A record that holds both 0 and -1, or any other value, is refused, and
    so is an empty one.
    """
    if isinstance(bits, (str, bytes)):
        raise records.RecordError("the record is text, not bits")
    values = bits.tolist() if hasattr(bits, "tolist") else list(bits)
    if not values:
        raise records.RecordError("no bits")
    counts = {1: 0, 0: 0, -1: 0}
    for value in values:
        if not isinstance(value, numbers.Real) or value not in counts:
            raise records.RecordError(f"{value!r} is not a bit of +1, -1, 1 or 0")
        counts[value] += 1
    if counts[0] and counts[-1]:
        raise records.RecordError("the record mixes the 1/0 and +1/-1 encodings")
    return (counts[1] - counts[0] - counts[-1]) / len(values)


def ideal(input_fs, trim_code):
    """The loop's mean is the input less the trim, code/120 of full scale."""
    return input_fs - trim_code / 120


def read_loop(folder):
    """(mean, settings, first counted cycle) of a loop run's bits.txt and loop.txt."""
    settings = records.read_settings(folder / "loop.txt", ("input_fs", "trim_code", "vdd"))
    samples = records.read_table(folder / "bits.txt", 2, rows=COUNTED)
    cycles = [int(row[0]) for row in samples]
    if cycles != list(range(cycles[0], cycles[0] + COUNTED)):
        raise records.RecordError("bits.txt: cycles are not consecutive")
    return mean([row[1] for row in samples], settings["vdd"]), settings, cycles[0]


def main(argv):
    value, settings, _ = read_loop(records.run_folder(argv))
    target = ideal(settings["input_fs"], settings["trim_code"])
    print(f"mean = {value:.6g}")
    print(f"mean_error_fs = {abs(value - target):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
