"""Harmonics of a sine record of the whole modulator, and its per-cycle table.

benches/sine.sp writes its settings to sine.txt and every time point of y, x1p, x1n,
sum_p and sum_n of int1 to nets.txt. Each cycle k is read as the loop benches read it: y
in the middle of ph2 (k T + 150 ns), where the output latch holds the decision taken
after k integrations, and int1's differential output and summing node just before ph1
and ph2 fall. The table goes to cycles.txt.

A record of 4,096 counted cycles has only 16 bins in 20 kHz, too few for the wide main
lobe of the sign-off window (measure.spectrum), so this reading uses a periodic Hann
window, under which a coherent tone fills exactly its own bin and one each side. Bins 0
and 1 hold DC and are left out of the SNDR. The noise under the three tone bins is the
mean of the in-band bins clear of DC, the tone and harmonics 2 to 5, each of which is
three bins wide.
"""

import math
import sys

import numpy as np

from measure import cycles, records

PERIOD = cycles.PERIOD
RATE = 1 / PERIOD
BAND = 20e3
DC_BINS = 2
HARMONICS = 5
SETTINGS = ("amplitude_dbfs", "tone_bin", "first", "counted", "vdd")


def hann(length):
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(length) / length)


def spectrum(bits):
    """One-sided Hann-windowed spectrum to the band's edge, scaled so that each bin's squared
    magnitude is its power in FS^2 (a full-scale sine is 1/2)."""
    samples = np.asarray(bits, dtype=float)
    if samples.ndim != 1 or samples.size < 64 or not np.all(np.isfinite(samples)):
        raise records.RecordError("a record needs 64 or more finite samples")
    window = hann(samples.size)
    top = math.floor(BAND / (RATE / samples.size) * (1 + 1e-12))
    return np.fft.rfft(samples * window)[:top + 1] * math.sqrt(2 / (samples.size * np.sum(window ** 2)))


def bin_power(bits):
    """One-sided power of each bin to the band's edge, in FS^2 (a full-scale sine is 1/2)."""
    return np.abs(spectrum(bits)) ** 2


def harmonic_place(order, tone_bin, length):
    place = order * tone_bin % length
    return min(place, length - place)


def harmonics(bits, tone_bin):
    """SNDR (DC left out), HD2 to HD5 and the three-bin floor in dBc, and the DC in FS."""
    samples = np.asarray(bits, dtype=float)
    power = bin_power(samples)
    top = power.size - 1
    if not DC_BINS + 1 <= tone_bin - 1 or tone_bin + 1 > top:
        raise ValueError(f"tone bin {tone_bin} leaves no room beside DC and the band's edge")
    tone = slice(tone_bin - 1, tone_bin + 2)
    signal = power[tone].sum()
    counted = np.ones(top + 1, bool)
    counted[:DC_BINS] = False
    counted[tone] = False
    clean = counted.copy()
    figures = {}
    for order in range(2, HARMONICS + 1):
        place = harmonic_place(order, tone_bin, samples.size)
        if place - 1 > top:
            continue
        near = slice(max(place - 1, 0), min(place + 2, top + 1))
        clean[near] = False
        figures[f"hd{order}_dbc"] = 10 * math.log10(max(power[near].sum(), 1e-30) / signal)
    if not clean.any():
        raise records.RecordError("no in-band bin is clear of the tone and its harmonics")
    floor = power[clean].mean()
    distortion = power[counted].sum() + 3 * floor
    window = hann(samples.size)
    figures.update(sndr_db=10 * math.log10(signal / distortion),
                   floor_dbc=10 * math.log10(3 * floor / signal),
                   signal_dbfs=10 * math.log10(signal / 0.5),
                   dc_fs=float(np.sum(window * samples) / np.sum(window)))
    return figures


def read_settings(folder):
    settings = records.read_settings(folder / "sine.txt", SETTINGS)
    for name in ("tone_bin", "first", "counted"):
        if settings[name] != round(settings[name]) or settings[name] < 1:
            raise records.RecordError(f"sine.txt: {name} = {settings[name]} is not a count")
        settings[name] = int(settings[name])
    return settings


def cycle_table(folder, settings):
    """(cycle, bit, x1 and summing node at the ends of ph1 and ph2) of every whole cycle."""
    nets = cycles.read_nets(folder / "nets.txt")
    return cycles.table(*nets, settings["first"] + settings["counted"], settings["vdd"])


def write_cycles(path, table):
    cycles.write(path, table)


def read_cycles(folder):
    """The table that write_cycles left in a record's folder, with its settings."""
    settings = read_settings(folder)
    return settings, cycles.read(folder / "cycles.txt", settings["first"] + settings["counted"])


def counted_bits(settings, table):
    return table[settings["first"]:settings["first"] + settings["counted"], 1]


def main(argv):
    folder = records.run_folder(argv)
    settings = read_settings(folder)
    table = cycle_table(folder, settings)
    write_cycles(folder / "cycles.txt", table)
    for name, value in harmonics(counted_bits(settings, table), settings["tone_bin"]).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
