"""Bitstream mean of the whole-modulator benches.

The loop deck writes its settings (input_fs, trim_code, vdd, first, counted) to loop.txt
and every time point of y and int1's nets to nets.txt, from which measure/cycles.py reads
the bit of each cycle. The mean counts cycles first to first + counted - 1.
"""

import numbers
import sys

from measure import cycles, records

COUNTED = 256
SETTINGS = ("input_fs", "trim_code", "vdd", "first", "counted")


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


def read_settings(folder):
    settings = records.read_settings(folder / "loop.txt", SETTINGS)
    for name in ("first", "counted"):
        if settings[name] != round(settings[name]) or settings[name] < 0:
            raise records.RecordError(f"loop.txt: {name} = {settings[name]} is not a count")
        settings[name] = int(settings[name])
    if settings["counted"] != COUNTED:
        raise records.RecordError(f"loop.txt: the mean needs {COUNTED} counted cycles, not {settings['counted']}")
    return settings


def read_loop(folder):
    """(settings, nets, per-cycle table from cycle 0) of a loop run's loop.txt and nets.txt."""
    settings = read_settings(folder)
    nets = cycles.read_nets(folder / "nets.txt")
    table = cycles.table(*nets, settings["first"] + settings["counted"], settings["vdd"])
    return settings, nets, table


def counted_cycles(settings):
    return list(range(settings["first"], settings["first"] + settings["counted"]))


def figures(settings, table):
    value = record_mean(table[counted_cycles(settings), 1].astype(int))
    return {"mean": value, "mean_error_fs": abs(value - ideal(settings["input_fs"], settings["trim_code"]))}


def main(argv):
    settings, _, table = read_loop(records.run_folder(argv))
    for name, value in figures(settings, table).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
