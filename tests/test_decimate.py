"""Sinc3 decimation and the bitstream mean, against known answers."""
import math
import pathlib
import runpy

import numpy as np
import pytest

from measure import bitstream, decimate, records

modulate = runpy.run_path(str(pathlib.Path(__file__).parent / "cases" / "ideal_loop.py"))["modulate"]


def step(length, arrival, value):
    samples = np.zeros(length)
    samples[arrival:] = value
    return samples


# sinc3 step and settling

@pytest.mark.parametrize("ratio", [128, 64, 5])
def test_step_on_a_block_edge_settles_in_two_outputs(ratio):
    out = decimate.sinc3(step(20 * ratio, 6 * ratio, 0.3), ratio)
    assert np.all(out[:6] == 0)
    assert 0 < out[6] < out[7] < 0.3
    assert np.abs(out[8:] - 0.3).max() < 1e-12


@pytest.mark.parametrize("offset, partial", [(1, 2), (2, 2), (3, 3), (127, 3)])
def test_step_between_block_edges(offset, partial):
    out = decimate.sinc3(step(20 * 128, 6 * 128 + offset, -0.7))
    assert np.all(out[:6] == 0)
    assert np.all(np.abs(out[6:6 + partial]) > 0)
    assert np.all(np.abs(out[6:6 + partial] + 0.7) > 1e-9)
    assert np.abs(out[6 + partial:] + 0.7).max() < 1e-12


def test_leading_outputs_are_unsettled():
    out = decimate.sinc3(np.full(10 * 128, 0.3))
    assert decimate.UNSETTLED == 2
    assert np.all(np.abs(out[:decimate.UNSETTLED] - 0.3) > 1e-3)
    assert np.abs(out[decimate.UNSETTLED:] - 0.3).max() < 1e-12
    assert out.size == 10


def test_dc_gain_is_one_for_the_bitstream_levels():
    for level in (1.0, -1.0):
        out = decimate.sinc3(np.full(8 * 128, level))
        assert out[decimate.UNSETTLED:] == pytest.approx(level, abs=1e-12)


# sinc3 impulse, delay and droop

@pytest.mark.parametrize("ratio", [128, 7])
def test_impulse_response_is_three_boxes(ratio):
    taps = np.convolve(np.convolve(np.ones(ratio), np.ones(ratio)), np.ones(ratio))
    assert taps.size == 3 * ratio - 2
    assert taps.sum() == ratio ** 3
    rng = np.random.default_rng(3)
    samples = rng.choice([-1.0, 1.0], 12 * ratio)
    expected = np.convolve(samples, taps)[ratio - 1:samples.size:ratio] / ratio ** 3
    assert decimate.sinc3(samples, ratio) == pytest.approx(expected, abs=1e-12)


def test_impulse_at_every_phase_sums_to_one_over_the_ratio():
    totals = []
    for place in range(4 * 128, 5 * 128):
        samples = np.zeros(12 * 128)
        samples[place] = 1.0
        totals.append(decimate.sinc3(samples).sum())
    assert totals == pytest.approx([1 / 128] * 128, rel=1e-9)
    assert sum(totals) == pytest.approx(1.0, rel=1e-9)


def test_group_delay_of_a_ramp():
    ratio = 128
    samples = 1e-4 * np.arange(20 * ratio)
    out = decimate.sinc3(samples, ratio)
    centres = np.arange(out.size) * ratio - (ratio - 1) / 2
    assert out[decimate.UNSETTLED:] == pytest.approx(1e-4 * centres[decimate.UNSETTLED:], abs=1e-9)


def test_droop_of_a_tone():
    rate, ratio, length = 5.12e6, 128, 2 ** 16
    tone = 15e3
    samples = np.sin(2 * np.pi * tone * np.arange(length) / rate)
    out = decimate.sinc3(samples, ratio)
    gain = (math.sin(math.pi * tone * ratio / rate) / (ratio * math.sin(math.pi * tone / rate))) ** 3
    centres = np.arange(out.size) * ratio - (ratio - 1) / 2
    expected = gain * np.sin(2 * np.pi * tone * centres / rate)
    assert out[decimate.UNSETTLED:] == pytest.approx(expected[decimate.UNSETTLED:], abs=1e-9)


def test_ideal_loop_through_sinc3():
    out = decimate.sinc3(modulate([0.3] * 2 ** 14))
    assert out.size == 128
    assert np.abs(out[decimate.UNSETTLED:] - 0.3).max() < 1e-4


# sinc3 refusals

@pytest.mark.parametrize("record", [[], [1.0, math.nan] * 512, [1.0, math.inf] * 512, "1" * 1024,
                                    np.ones((2, 512)), [1.0, None] * 512, np.ones(3 * 128 - 1)])
def test_sinc3_refuses_a_garbled_or_short_record(record):
    with pytest.raises(records.RecordError):
        decimate.sinc3(record)


@pytest.mark.parametrize("ratio", [0, 1, 128.0, True, "128"])
def test_sinc3_refuses_a_bad_ratio(ratio):
    with pytest.raises(ValueError):
        decimate.sinc3(np.ones(1024), ratio)


# record mean

def test_record_mean_of_a_known_pattern_in_both_encodings():
    pattern = [1, 1, 1, 0, 1, 0, 1, 1]
    assert bitstream.record_mean(pattern) == 0.5
    assert bitstream.record_mean([2 * bit - 1 for bit in pattern]) == 0.5
    assert bitstream.record_mean(np.array(pattern, dtype=float)) == 0.5
    assert bitstream.record_mean(np.array([2 * bit - 1 for bit in pattern], dtype=np.int8)) == 0.5


def test_record_mean_of_unequal_records_in_both_orders():
    ones_first = [1] * 300 + [-1] * 100
    assert bitstream.record_mean(ones_first) == 0.5
    assert bitstream.record_mean(ones_first[::-1]) == 0.5
    assert bitstream.record_mean([0] * 300 + [1] * 100) == -0.5
    assert bitstream.record_mean([1] * 100 + [0] * 300) == -0.5


def test_record_mean_of_constant_records():
    assert bitstream.record_mean([1] * 16) == 1.0
    assert bitstream.record_mean([-1] * 16) == -1.0
    assert bitstream.record_mean([0] * 16) == -1.0


def test_ideal_loop_mean_at_a_dc_input():
    assert bitstream.record_mean(modulate([0.3] * 2 ** 14)) == pytest.approx(0.3, abs=0.004)


@pytest.mark.parametrize("record", [[], "", "1011", [1, 0, -1], [1, 2], [1, math.nan], [0.5, 1],
                                    [1, "1"], [1, None], np.ones((2, 2))])
def test_record_mean_refuses_anything_but_bits(record):
    with pytest.raises(records.RecordError):
        bitstream.record_mean(record)
