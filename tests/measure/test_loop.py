import numpy as np
import pytest

from conftest import two_pole_margin
from measure import MeasureError
from measure.loop import phase_margin

GAIN, P1, P2 = 1000.0, 1e6, 100e6


def two_pole(frequency, gain=GAIN):
    s = 2j * np.pi * frequency
    return gain / ((s / (2 * np.pi * P1) + 1) * (s / (2 * np.pi * P2) + 1))


@pytest.mark.parametrize("gain", [1000.0, 30.0])
def test_two_pole_loop(gain):
    frequency = np.logspace(3, 10, 701)
    margin, crossing = phase_margin(frequency, two_pole(frequency, gain))
    expected_margin, expected_crossing = two_pole_margin(gain, P1, P2)
    assert margin == pytest.approx(expected_margin, abs=0.05)
    assert crossing == pytest.approx(expected_crossing, rel=2e-3)


def test_phase_is_unwrapped_past_minus_180():
    # A third pole takes the phase below -180 before |T| crosses 1
    frequency = np.logspace(3, 10, 701)
    s = 2j * np.pi * frequency
    loop = two_pole(frequency, 1e5) / (s / (2 * np.pi * 20e6) + 1)
    margin, _ = phase_margin(frequency, loop)
    assert margin < 0


def test_loop_starting_below_one_fails():
    frequency = np.logspace(3, 10, 101)
    with pytest.raises(MeasureError, match="starts below 1"):
        phase_margin(frequency, two_pole(frequency, 0.5))


def test_loop_that_never_crosses_fails():
    frequency = np.logspace(3, 6, 101)
    with pytest.raises(MeasureError, match="never falls"):
        phase_margin(frequency, two_pole(frequency))


def test_inverted_loop_gain_fails():
    frequency = np.logspace(3, 10, 101)
    with pytest.raises(MeasureError, match="phase"):
        phase_margin(frequency, -two_pole(frequency))


def test_falling_frequency_fails():
    frequency = np.logspace(10, 3, 101)
    with pytest.raises(MeasureError, match="rising"):
        phase_margin(frequency, two_pole(frequency))
