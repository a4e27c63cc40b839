import numpy as np
import pytest

from measure import MeasureError
from measure.law import flatness_db, inl, inl_points, split_zero, square_law_error

AMPLITUDE = np.array([25, 50, 100, 177, 250.0])   # mV peak
K = 300 / 250 ** 2                                  # 300 mV at full scale
ZERO = 12.0                                         # zero-input reading, mV


def test_perfect_square_law():
    assert square_law_error(AMPLITUDE, ZERO + K * AMPLITUDE ** 2, ZERO) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("high", range(5))
def test_one_point_ten_percent_high(high):
    # The fit of log(V / A^2) takes the mean, so k comes out 1.1^(1/5) high, and the worst
    # error is at the high point: 1.1 / 1.1^(1/5) - 1 = 7.923%.
    held = ZERO + K * AMPLITUDE ** 2
    held[high] = ZERO + 1.1 * K * AMPLITUDE[high] ** 2
    assert square_law_error(AMPLITUDE, held, ZERO) == pytest.approx(100 * (1.1 ** 0.8 - 1), rel=1e-9)


def test_zero_reading_is_subtracted():
    # Without the subtraction the small points would be far off
    held = ZERO + K * AMPLITUDE ** 2
    assert square_law_error(AMPLITUDE, held, 0) > 50


def test_point_below_zero_reading_counts_full():
    held = ZERO + K * AMPLITUDE ** 2
    held[0] = ZERO - 1
    assert square_law_error(AMPLITUDE, held, ZERO) > 100


def test_square_law_needs_two_points():
    with pytest.raises(MeasureError, match="two amplitudes"):
        square_law_error([250.0], [312.0], ZERO)
    with pytest.raises(MeasureError, match="positive"):
        square_law_error([0, 250.0], [ZERO, 312.0], ZERO)
    with pytest.raises(MeasureError, match="above the zero"):
        square_law_error(AMPLITUDE, np.full(5, ZERO), ZERO)


def test_split_zero():
    amplitude, held, zero = split_zero([50, 0, 250], [15, 12, 312])
    assert list(amplitude) == [50, 250] and list(held) == [15, 312] and zero == 12
    with pytest.raises(MeasureError, match="exactly one"):
        split_zero([50, 250], [15, 312])
    with pytest.raises(MeasureError, match="exactly one"):
        split_zero([0, 0, 250], [12, 12, 312])


@pytest.mark.parametrize("bump", [1.0, -1.0])
def test_inl_of_one_point_off_the_line(bump):
    # The middle point of five, moved by 1: the slope is unchanged, the line moves by 1/5,
    # so the worst residual is 0.8.
    x = np.arange(5.0)
    y = 3 * x + 2
    y[2] += bump
    assert inl(x, y) == pytest.approx(0.8, rel=1e-9)


def test_inl_of_a_straight_line_is_zero():
    x = np.linspace(0, 1, 8)
    assert inl(x, 5 - 2 * x) == pytest.approx(0, abs=1e-12)


def test_inl_needs_three_points():
    with pytest.raises(MeasureError):
        inl([0, 1], [0, 1])
    with pytest.raises(MeasureError):
        inl([1, 1, 1], [0, 1, 2])


def test_inl_points_subtract_zero_of_same_window():
    level = np.array([0, 100, 0, 100])
    window = np.array([7.5, 7.5, 30, 30])
    held = np.array([10, 20, 40, 80])
    x, y = inl_points(level, window, held)
    assert list(x) == [0, 75000, 0, 300000]
    assert list(y) == [0, 10, 0, 40]
    with pytest.raises(MeasureError, match="window 30"):
        inl_points(level[[0, 1, 3]], window[[0, 1, 3]], held[[0, 1, 3]])


@pytest.mark.parametrize("low, high", [(212.0, 112.0), (112.0, 212.0)])
def test_flatness_of_a_factor_two(low, high):
    assert flatness_db(low, high, 12.0) == pytest.approx(20 * np.log10(2), rel=1e-9)


def test_flatness_fails_below_zero_reading():
    with pytest.raises(MeasureError):
        flatness_db(12.0, 100.0, 12.0)
