"""FFT SNDR, in-band noise, coherent tones and the sweep peak, against known answers."""
import math
import pathlib
import runpy

import numpy as np
import pytest

from measure import records, spectrum

modulate = runpy.run_path(str(pathlib.Path(__file__).parent / "cases" / "ideal_loop.py"))["modulate"]

MODULATOR = 5.12e6
DECIMATED = 40e3


def sine(rate, length, tone, amplitude, phase=0.3):
    return amplitude * np.sin(2 * np.pi * tone * np.arange(length) / rate + phase)


def white_share(sigma, rate, band):
    """Power of white noise of rms `sigma` that falls between DC and `band`."""
    return sigma ** 2 * band / (rate / 2)


# sine in white noise

@pytest.mark.parametrize("rate, length, band", [(DECIMATED, 2 ** 15, 20e3), (MODULATOR, 2 ** 19, 160e3)])
def test_sndr_of_a_sine_in_white_noise(rate, length, band):
    amplitude, sigma = 0.5, 2e-3
    tone = spectrum.tone_frequency(rate, length, 3e3)
    record = sine(rate, length, tone, amplitude) + np.random.default_rng(11).normal(0, sigma, length)
    expected = 10 * math.log10(amplitude ** 2 / 2 / white_share(sigma, rate, band))
    assert spectrum.sndr_db(record, rate, band, tone) == pytest.approx(expected, abs=0.3)
    assert spectrum.sndr_db(record, rate, band) == spectrum.sndr_db(record, rate, band, tone)


def test_in_band_noise_of_white_noise_over_many_draws():
    # one 256-bin record scatters by 0.5 dB, so the mean of 64 draws is compared
    length, sigma = 2 ** 16, 1e-4
    tone = spectrum.tone_frequency(MODULATOR, length, 2e3)
    rng = np.random.default_rng(5)
    clean = sine(MODULATOR, length, tone, 0.5)
    powers = [spectrum.in_band_noise(clean + rng.normal(0, sigma, length), MODULATOR, tone=tone) ** 2
              for _ in range(64)]
    ratio_db = 10 * math.log10(np.mean(powers) / white_share(sigma, MODULATOR, 20e3))
    assert ratio_db == pytest.approx(0.0, abs=0.25)


# harmonic distortion, no noise

@pytest.mark.parametrize("rate, length, near, order", [
    (MODULATOR, 2 ** 16, 2e3, 3), (MODULATOR, 2 ** 16, 5e3, 2),
    (DECIMATED, 2 ** 12, 3e3, 3), (DECIMATED, 2 ** 12, 9e3, 3)])
def test_sndr_of_a_harmonic_at_minus_70_dbc(rate, length, near, order):
    tone = spectrum.tone_frequency(rate, length, near)
    record = sine(rate, length, tone, 0.6) + sine(rate, length, order * tone, 0.6 * 10 ** (-70 / 20), 1.1)
    assert spectrum.sndr_db(record, rate, tone=tone) == pytest.approx(70.0, abs=0.3)


@pytest.mark.parametrize("shift", [0.25, 0.5])
def test_sndr_of_a_tone_between_bins(shift):
    length = 2 ** 16
    tone = (25 + shift) * MODULATOR / length
    record = sine(MODULATOR, length, tone, 0.6) + sine(MODULATOR, length, 3 * tone, 0.6 * 10 ** (-70 / 20))
    assert spectrum.sndr_db(record, MODULATOR, tone=tone) == pytest.approx(70.0, abs=0.3)


@pytest.mark.parametrize("shift", [0.25, 0.5])
def test_leakage_of_a_tone_between_bins(shift):
    length = 2 ** 16
    tone = (25 + shift) * MODULATOR / length
    assert spectrum.sndr_db(sine(MODULATOR, length, tone, 0.6), MODULATOR, tone=tone) > 150


def test_dc_is_not_noise():
    length = 2 ** 16
    tone = spectrum.tone_frequency(MODULATOR, length, 2e3)
    record = sine(MODULATOR, length, tone, 0.5) + sine(MODULATOR, length, 2 * tone, 0.5 * 10 ** (-70 / 20))
    reference = spectrum.sndr_db(record, MODULATOR, tone=tone)
    assert reference == pytest.approx(70.0, abs=0.3)
    assert spectrum.sndr_db(record + 0.3, MODULATOR, tone=tone) == pytest.approx(reference, abs=0.01)


def test_noise_beyond_the_band_is_not_counted():
    rate, length = DECIMATED, 2 ** 14
    tone = spectrum.tone_frequency(rate, length, 2e3)
    outside = spectrum.tone_frequency(rate, length, 15e3)
    record = sine(rate, length, tone, 0.5) + sine(rate, length, outside, 0.05)
    assert spectrum.sndr_db(record, rate, band=10e3, tone=tone) > 150
    assert spectrum.sndr_db(record, rate, band=20e3, tone=tone) == pytest.approx(20.0, abs=0.01)


# the ideal loop

def test_sndr_of_the_ideal_loop_at_minus_6_dbfs():
    length = 2 ** 16
    tone = spectrum.tone_frequency(MODULATOR, length, 2e3)
    bits = modulate(sine(MODULATOR, length, tone, 10 ** (-6 / 20), 0.0).tolist())
    assert 80 < spectrum.sndr_db(bits, MODULATOR, tone=tone) < 86


# coherent tones

@pytest.mark.parametrize("rate, length, near", [(MODULATOR, 2 ** 16, 2e3), (MODULATOR, 2 ** 18, 19.99e3),
                                                (DECIMATED, 1000, 1e3), (DECIMATED, 3 * 5 * 7 * 64, 5e3),
                                                (DECIMATED, 3 ** 7, 56 * DECIMATED / 3 ** 7)])
def test_tone_frequency_is_coherent(rate, length, near):
    tone = spectrum.tone_frequency(rate, length, near)
    cycles = round(tone * length / rate)
    assert tone * length / rate == pytest.approx(cycles, abs=1e-9)
    assert cycles % 2 == 1 and math.gcd(cycles, length) == 1
    assert abs(tone - near) <= 3 * rate / length


def test_tone_frequency_skips_cycles_that_share_a_factor():
    assert spectrum.tone_frequency(DECIMATED, 1000, 1e3) == 920.0
    assert spectrum.tone_frequency(MODULATOR, 2 ** 16, 20e3) == 255 * MODULATOR / 2 ** 16


@pytest.mark.parametrize("near", [0.0, -1e3, 20e3, 30e3, math.nan])
def test_tone_frequency_refuses_a_tone_outside_half_the_rate(near):
    with pytest.raises(ValueError):
        spectrum.tone_frequency(DECIMATED, 2 ** 12, near)


# sweep peak

def test_peak_of_a_sweep_in_both_orders():
    amplitudes = [-60.0, -20.0, -6.0, -4.0, -2.0]
    sndrs = [26.1, 66.0, 80.3, 82.7, 79.4]
    assert spectrum.peak_sndr(amplitudes, sndrs) == (82.7, -4.0)
    assert spectrum.peak_sndr(amplitudes[::-1], sndrs[::-1]) == (82.7, -4.0)
    assert spectrum.peak_sndr([-3.0, -5.0], [70.0, 71.0]) == (71.0, -5.0)
    assert spectrum.peak_sndr([-5.0, -3.0], [71.0, 70.0]) == (71.0, -5.0)


@pytest.mark.parametrize("amplitudes, sndrs", [([], []), ([-4.0], [80.0, 81.0]), ([-4.0, -2.0], [80.0]),
                                               ([-4.0], [math.nan]), (["-4"], [80.0])])
def test_peak_refuses_a_garbled_sweep(amplitudes, sndrs):
    with pytest.raises(ValueError):
        spectrum.peak_sndr(amplitudes, sndrs)


# refusals

def tone_record(length=2 ** 12):
    return sine(DECIMATED, length, spectrum.tone_frequency(DECIMATED, length, 3e3), 0.5)


@pytest.mark.parametrize("record", [[], "0101" * 1024, [0.5, None] * 2048, np.ones((2, 2048))])
def test_sndr_refuses_a_record_that_is_not_numbers(record):
    with pytest.raises(records.RecordError):
        spectrum.sndr_db(record, DECIMATED)


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_sndr_refuses_a_value_that_is_not_finite(value):
    record = tone_record()
    record[100] = value
    with pytest.raises(records.RecordError):
        spectrum.sndr_db(record, DECIMATED)
    with pytest.raises(records.RecordError):
        spectrum.in_band_noise(record, DECIMATED)


def test_sndr_refuses_a_record_too_short_for_the_band():
    length = 2 ** 12
    tone = spectrum.tone_frequency(MODULATOR, length, 3e3)
    with pytest.raises(records.RecordError):
        spectrum.sndr_db(sine(MODULATOR, length, tone, 0.5), MODULATOR, tone=tone)


@pytest.mark.parametrize("band, tone", [(20e3, 20.1e3), (20e3, 25e3), (10e3, 12e3), (20e3, 0.0), (20e3, -3e3),
                                        (20e3, math.nan)])
def test_sndr_refuses_a_tone_outside_the_band(band, tone):
    with pytest.raises(ValueError, match="outside the band"):
        spectrum.sndr_db(tone_record(), DECIMATED, band=band, tone=tone)


@pytest.mark.parametrize("band", [20.1e3, 0.0, -1.0])
def test_sndr_refuses_a_band_beyond_half_the_rate(band):
    with pytest.raises(ValueError):
        spectrum.sndr_db(tone_record(), DECIMATED, band=band)


def test_sndr_refuses_a_tone_that_is_not_there():
    rng = np.random.default_rng(7)
    with pytest.raises(ValueError, match="no tone"):
        spectrum.sndr_db(rng.normal(0, 1e-3, 2 ** 12), DECIMATED)
    with pytest.raises(ValueError, match="no tone"):
        spectrum.sndr_db(tone_record(), DECIMATED, tone=7e3)


def test_sndr_refuses_a_tone_too_near_dc():
    length = 2 ** 12
    tone = spectrum.tone_frequency(DECIMATED, length, 100.0)
    with pytest.raises(ValueError, match="DC"):
        spectrum.sndr_db(sine(DECIMATED, length, tone, 0.5), DECIMATED, tone=tone)
