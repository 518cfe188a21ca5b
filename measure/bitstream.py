"""Bitstream mean of the whole-modulator benches.

The deck samples y once a cycle, in the middle of ph2 where the output latch
holds the decision, and writes `cycle volts` lines to bits.txt, and its
settings (input_fs, trim_code, vdd) to loop.txt.
"""

import sys

from measure import records

COUNTED = 256


def mean(levels, vdd):
    """Mean of the bits in full scale: a one counts +1, a zero -1."""
    if not levels:
        raise records.RecordError("no bits")
    ones = sum(1 for level in levels if level > vdd / 2)
    return (2 * ones - len(levels)) / len(levels)


def ideal(input_fs, trim_code):
    """The loop's mean is the input less the trim, code/120 of full scale."""
    return input_fs - trim_code / 120


def main(argv):
    folder = records.run_folder(argv)
    settings = records.read_settings(folder / "loop.txt", ("input_fs", "trim_code", "vdd"))
    samples = records.read_table(folder / "bits.txt", 2, rows=COUNTED)
    cycles = [int(row[0]) for row in samples]
    if cycles != list(range(cycles[0], cycles[0] + COUNTED)):
        raise records.RecordError("bits.txt: cycles are not consecutive")
    value = mean([row[1] for row in samples], settings["vdd"])
    target = ideal(settings["input_fs"], settings["trim_code"])
    print(f"mean = {value:.6g}")
    print(f"mean_error_fs = {abs(value - target):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
