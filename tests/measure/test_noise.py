import numpy as np
import pytest

from measure import MeasureError
from measure.noise import held_noise

WINDOW = 30e-9
S0 = 1e-16   # V^2/Hz


def white(count=20001, top=1000 / WINDOW):
    frequency = np.linspace(0, top, count)
    return frequency, np.full(count, S0)


def test_white_noise_through_the_window():
    frequency, psd = white()
    assert held_noise(frequency, psd, WINDOW, 2.0) == pytest.approx(2.0 * np.sqrt(S0 * WINDOW / 2), rel=1e-3)


def test_noise_scales_with_root_of_window():
    frequency, psd = white(top=2000 / WINDOW, count=40001)
    short = held_noise(frequency, psd, WINDOW / 4, 1.0)
    long = held_noise(frequency, psd, WINDOW, 1.0)
    assert long / short == pytest.approx(2, rel=2e-3)


def test_band_limited_noise():
    # S0 up to 1/T and nothing above, against a fine sum of the kernel over that band
    frequency = np.linspace(0, 1 / WINDOW, 4001)
    psd = np.full(frequency.size, S0)
    psd[-1] = 0
    frequency = np.append(frequency, 1000 / WINDOW)
    psd = np.append(psd, 0)
    fine = np.linspace(0, 1 / WINDOW, 400001)
    kernel = (WINDOW * np.sinc(fine * WINDOW)) ** 2
    expected = np.sqrt(S0 * np.sum(kernel[1:] + kernel[:-1]) / 2 * (fine[1] - fine[0]))
    assert held_noise(frequency, psd, WINDOW, 1.0) == pytest.approx(expected, rel=1e-3)


def test_coarse_grid_fails():
    frequency = np.logspace(3, 12, 181)   # 20 points a decade
    with pytest.raises(MeasureError, match="steps over"):
        held_noise(frequency, np.full(frequency.size, S0), WINDOW, 1.0)


def test_grid_that_stops_early_fails():
    # Above 5/T a white spectrum still holds about 2% of the integral
    frequency, psd = white(count=101, top=5 / WINDOW)
    with pytest.raises(MeasureError, match="above the last"):
        held_noise(frequency, psd, WINDOW, 1.0)


def test_grid_that_starts_late_fails():
    frequency = np.linspace(0.1 / WINDOW, 1000 / WINDOW, 20001)
    with pytest.raises(MeasureError, match="below the first"):
        held_noise(frequency, np.full(frequency.size, S0), WINDOW, 1.0)


def test_negative_or_zero_spectrum_fails():
    frequency, psd = white()
    with pytest.raises(MeasureError, match="non-negative"):
        held_noise(frequency, -psd, WINDOW, 1.0)
    with pytest.raises(MeasureError, match="zero"):
        held_noise(frequency, 0 * psd, WINDOW, 1.0)


def test_lower_limit_takes_the_band_above_it():
    # white noise from f1 up: the whole integral less the part below f1, which is S0 T^2 f1 for f1 T << 1
    low = 1e-3 / WINDOW
    frequency = np.linspace(low, 1000 / WINDOW, 20001)
    psd = np.full(frequency.size, S0)
    expected = np.sqrt(S0 * WINDOW / 2 - S0 * WINDOW ** 2 * low)
    assert held_noise(frequency, psd, WINDOW, 1.0, low=low) == pytest.approx(expected, rel=1e-3)


def test_flicker_noise_with_a_lower_limit():
    # S0 f1/f from f1: the part below 1/T grows as ln(1/(f1 T)), so the limit is what bounds it
    low = 1e3
    frequency = np.concatenate([np.logspace(3, 6, 601)[:-1], np.linspace(1e6, 1000 / WINDOW, 20001)])
    psd = S0 * low / frequency
    bounded = held_noise(frequency, psd, WINDOW, 1.0, low=low)
    with pytest.raises(MeasureError, match="below the first"):
        held_noise(frequency, psd, WINDOW, 1.0)
    assert bounded ** 2 == pytest.approx(S0 * low * WINDOW ** 2 * np.log(1e6 / low), rel=0.05)


def test_grid_off_the_lower_limit_fails():
    frequency, psd = white()
    with pytest.raises(MeasureError, match="lower limit"):
        held_noise(frequency[1:], psd[1:], WINDOW, 1.0, low=frequency[0] + 1)
