"""FFT figures of a modulator record: SNDR, in-band noise and the coherent test tone."""

import math

import numpy as np

from measure import records

# 7-term Blackman-Harris, sidelobes below -180 dB
WINDOW = (0.27105140069342, 0.43329793923448, 0.21812299954311, 0.06592544638803,
          0.01081174209837, 0.00077658482522, 0.00001388721735)
SIGNAL_SIDE = 7
DC_BINS = 8
LEAST_BINS = 32
NEIGHBOURS = 8
HARMONICS = 9
TONE_MARGIN_DB = 10.0


def _samples(record):
    values = np.asarray(record)
    if values.dtype.kind not in "biuf" or values.ndim != 1:
        raise records.RecordError("the record is not a sequence of numbers")
    if values.size == 0:
        raise records.RecordError("the record is empty")
    values = values.astype(float)
    if not np.all(np.isfinite(values)):
        raise records.RecordError("the record holds a value that is not finite")
    return values


def _spectrum(record, rate, band):
    """One-sided power of each bin from DC to `band` in FS^2, the bin width and the length."""
    samples = _samples(record)
    if not (math.isfinite(rate) and rate > 0):
        raise ValueError(f"the rate must be positive, not {rate!r}")
    if not (math.isfinite(band) and 0 < band <= rate / 2):
        raise ValueError(f"the band {band!r} Hz is not between 0 and half the rate")
    width = rate / samples.size
    top = math.floor(band / width * (1 + 1e-12))
    if top < LEAST_BINS:
        raise records.RecordError(
            f"{samples.size} samples at {rate:g} Hz give {top} bins in {band:g} Hz; {LEAST_BINS} are needed")

    phase = 2 * np.pi * np.arange(samples.size) / samples.size
    window = sum((-1) ** term * weight * np.cos(term * phase) for term, weight in enumerate(WINDOW))
    power = np.abs(np.fft.rfft(samples * window)) ** 2 * 2 / (samples.size * np.sum(window ** 2))
    power[0] /= 2
    if samples.size % 2 == 0:
        power[-1] /= 2
    return power[:top + 1], width, samples.size


def _tone_bin(power, width, band, tone):
    """The bin of the tone's peak: the largest in-band bin, or the largest beside `tone`."""
    top = power.size - 1
    if tone is None:
        peak = DC_BINS + int(np.argmax(power[DC_BINS:]))
    else:
        if not (math.isfinite(tone) and 0 < tone <= band):
            raise ValueError(f"the tone {tone!r} Hz is outside the band of {band:g} Hz")
        centre = round(tone / width)
        low, high = max(centre - 1, 0), min(centre + 1, top)
        peak = low + int(np.argmax(power[low:high + 1]))
    if peak - SIGNAL_SIDE < DC_BINS:
        raise ValueError(
            f"the tone at {peak * width:g} Hz is within {DC_BINS + SIGNAL_SIDE} bins of DC; use a longer record")

    others = np.ones(power.size, bool)
    others[:DC_BINS] = False
    others[peak - SIGNAL_SIDE:peak + SIGNAL_SIDE + 1] = False
    if others.any() and power[peak] < 10 ** (TONE_MARGIN_DB / 10) * power[others].max():
        place = "in the band" if tone is None else f"at {tone:g} Hz"
        raise ValueError(f"no tone {place} stands {TONE_MARGIN_DB:g} dB above the other in-band bins")
    return peak


def _harmonic_bins(peak, length, top):
    """Bins near the tone's harmonics 2 to HARMONICS, folded about half the rate."""
    near = np.zeros(top + 1, bool)
    for order in range(2, HARMONICS + 1):
        place = order * peak % length
        place = min(place, length - place)
        reach = SIGNAL_SIDE + order
        near[max(place - reach, 0):max(min(place + reach + 1, top + 1), 0)] = True
    return near


def _analyse(record, rate, band, tone):
    """(signal power, noise and distortion power) in the band, both in FS^2."""
    power, width, length = _spectrum(record, rate, band)
    top = power.size - 1
    peak = _tone_bin(power, width, band, tone)
    first, last = peak - SIGNAL_SIDE, min(peak + SIGNAL_SIDE, top)
    signal = power[first:last + 1].sum()

    counted = np.ones(top + 1, bool)
    counted[:DC_BINS] = False
    counted[first:last + 1] = False
    measured = power[counted].sum()

    # the noise under the tone and under DC is taken from the nearest clean noise bins,
    # because leaving it out reads white noise 0.4 dB low in a 256-bin band
    clean = np.flatnonzero(counted & ~_harmonic_bins(peak, length, top))
    below, above = clean[clean < first][-NEIGHBOURS:], clean[clean > last][:NEIGHBOURS]
    beside = np.concatenate((below, above))
    if beside.size == 0:
        raise records.RecordError("no noise bins beside the tone; use a longer record")
    filled = power[beside].mean() * (last - first + 1) + power[clean[:NEIGHBOURS]].mean() * (DC_BINS - 1)
    return signal, measured + filled


def sndr_db(record, rate, band=20e3, tone=None):
    """SNDR in dB of a record (the bitstream at 5.12 MHz, or sinc3 samples at 40 kHz).

    The record is windowed by a periodic 7-term Blackman-Harris window (sidelobes below
    -180 dB, main lobe 7 bins each side). The signal is the tone's peak bin and 7 bins each
    side. Bins 0 to 7 hold DC and are excluded. Noise and distortion are every other bin
    from bin 8 up to `band`, plus an estimate of the noise under the 15 signal bins and under
    bins 1 to 7, each bin taken as the mean of the 8 nearest noise bins each side (above DC,
    for bins 1 to 7) that lie clear of harmonics 2 to 9. With `tone` None the tone is the
    largest in-band bin, otherwise the largest within a bin of `tone` (Hz); it must stand
    10 dB above every in-band bin outside DC and its own 15, and lie at bin 15 or above.
    At least 32 bins must lie in the band.

    Note that the droop of sinc3 (11.7 dB at 20 kHz) hides the shaped noise near the band
    edge, so a sinc3 record reads above its bitstream, by 4 to 5 dB for the ideal loop.
    """
    signal, noise = _analyse(record, rate, band, tone)
    return 10 * math.log10(signal / noise)


def in_band_noise(record, rate, band=20e3, tone=None):
    """Noise and distortion in the band in FS rms, as sndr_db counts them beside the tone."""
    _, noise = _analyse(record, rate, band, tone)
    return math.sqrt(noise)


def tone_frequency(rate, length, near):
    """A coherent test tone near `near` Hz for `length` samples at `rate`.

    The tone makes an odd number of cycles in the record, prime to `length`, so every
    sample sees a different phase; the number nearest to near * length / rate is taken,
    the lower one on a tie.
    """
    if isinstance(length, bool) or not isinstance(length, (int, np.integer)) or length < 4:
        raise ValueError(f"the length must be an integer of at least 4, not {length!r}")
    if not (math.isfinite(rate) and rate > 0):
        raise ValueError(f"the rate must be positive, not {rate!r}")
    if not (math.isfinite(near) and 0 < near < rate / 2):
        raise ValueError(f"the tone {near!r} Hz is not between 0 and half the rate")
    wanted = near * length / rate
    limit = (length - 1) // 2
    span = 8
    while True:
        low, high = max(math.floor(wanted) - span, 1), min(math.ceil(wanted) + span, limit)
        cycles = [count for count in range(low, high + 1) if count % 2 and math.gcd(count, length) == 1]
        if cycles:
            best = min(cycles, key=lambda count: (abs(count - wanted), count))
            if abs(best - wanted) <= span or (low == 1 and high == limit):
                return best * rate / length
        elif low == 1 and high == limit:
            raise ValueError(f"no odd number of cycles below half of {length} is prime to it")
        span *= 2


def peak_sndr(amplitudes_dbfs, sndrs):
    """(peak SNDR, its amplitude) of an amplitude sweep, the first on a tie."""
    amplitudes = _samples(amplitudes_dbfs)
    values = _samples(sndrs)
    if values.size == 0 or values.size != amplitudes.size:
        raise ValueError(f"{amplitudes.size} amplitudes and {values.size} SNDR values do not pair")
    best = int(np.argmax(values))
    return float(values[best]), float(amplitudes[best])
