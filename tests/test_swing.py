import math

import numpy as np
import pytest

from model import characterise


def test_swing_limit_of_a_known_curve():
    # out = A tanh(v / w): the gain A/w sech^2(v/w) falls to 100 where cosh^2 = A / (100 w)
    amplitude, width = 1.2, 1e-4
    crossing = width * math.acosh(math.sqrt(amplitude / (characterise.SWING_GAIN * width)))
    drive = np.linspace(0.6, 1.4, 21) * crossing / 0.9
    output = amplitude * np.tanh(drive / width)
    low, high = characterise.swing_limits(drive, output)
    expected = amplitude * math.tanh(crossing / width)
    # a threshold of 50 or 200 in place of 100 moves the limit by 2.5 or 5 mV
    assert high == pytest.approx(expected, abs=5e-4)
    assert low == -high


def test_swing_limit_needs_a_crossing():
    drive = np.linspace(0.0, 1e-3, 21)
    with pytest.raises(characterise.Failure):
        characterise.swing_limits(drive, 1e3 * drive)


def test_swing_limit_refuses_a_sweep_that_starts_below():
    drive = np.linspace(0.0, 1.0, 21)
    with pytest.raises(characterise.Failure):
        characterise.swing_limits(drive, 10 * drive)
