import numpy as np
import pytest

from measure import MeasureError
from measure.hold import HOLD, SETTLE, droop, held_value

CLOSE = 100e-9


def uneven_time(start, stop, count=400, seed=1):
    """A transient-like grid: random steps, crowded near the start."""
    steps = np.random.default_rng(seed).uniform(0.1, 1, count) * np.linspace(0.05, 1, count) ** 2
    return start + (stop - start) * np.concatenate(([0], np.cumsum(steps))) / np.sum(steps)


def test_held_value_of_a_step():
    # 150 mV differential from 5 ns after the close, zero before: the mean over
    # [2.5 ns, 27.5 ns] is 150 mV * 22.5 / 25.
    time = np.array([0, CLOSE + 5e-9, CLOSE + 5e-9 + 1e-15, 200e-9])
    positive = np.array([0.7, 0.7, 0.775, 0.775])
    negative = np.array([0.7, 0.7, 0.625, 0.625])
    expected = 0.150 * 22.5 / 25
    assert held_value(time, positive, negative, CLOSE) == pytest.approx(expected, rel=1e-6)
    assert held_value(time, negative, positive, CLOSE) == pytest.approx(-expected, rel=1e-6)


def test_held_value_ignores_what_is_outside_the_interval():
    # A large value just before the start and just after the end must not leak in
    time = np.array([0, CLOSE + SETTLE - 1e-12, CLOSE + SETTLE, CLOSE + HOLD, CLOSE + HOLD + 1e-12, 200e-9])
    positive = np.array([5, 5, 0.1, 0.1, 5, 5])
    assert held_value(time, positive, np.zeros(6), CLOSE) == pytest.approx(0.1, rel=1e-9)


def test_held_value_of_a_ramp_on_an_uneven_grid():
    time = uneven_time(0, 200e-9)
    ramp = 1e6 * time   # 1 mV/ns
    assert held_value(time, ramp, np.zeros_like(time), CLOSE) == pytest.approx(1e6 * (CLOSE + 15e-9), rel=1e-9)


def test_held_interval_must_be_inside_the_data():
    time = np.linspace(0, CLOSE + 20e-9, 100)
    with pytest.raises(MeasureError, match="not inside"):
        held_value(time, time, time, CLOSE)
    with pytest.raises(MeasureError, match="not inside"):
        held_value(time + CLOSE + 3e-9, time, time, CLOSE)


def test_held_value_rejects_time_that_goes_back():
    time = np.array([0, 100e-9, 50e-9, 200e-9])
    with pytest.raises(MeasureError, match="decrease"):
        held_value(time, np.ones(4), np.zeros(4), CLOSE)


@pytest.mark.parametrize("slope", [1e6, -1e6])
def test_droop_of_ramps_of_both_signs(slope):
    time = uneven_time(0, 200e-9)
    value = 0.3 + slope * (time - CLOSE)
    change, settle = droop(time, value, np.zeros_like(time), CLOSE)
    assert change == pytest.approx(27.5e-3, rel=1e-9)
    assert settle == pytest.approx(0, abs=1e-12)


def test_droop_of_a_flat_output_is_zero():
    time = uneven_time(0, 200e-9)
    change, settle = droop(time, np.full_like(time, 0.85), np.full_like(time, 0.55), CLOSE)
    assert change == pytest.approx(0, abs=1e-12)
    assert settle == pytest.approx(0, abs=1e-12)


def test_droop_weighs_time_not_samples():
    # An output that settles upward by 2 mV with a 1 ns time constant while drooping
    # -0.1 mV/ns. Crowded samples near the start must not pull the fit: compare with a
    # dense uniform least-squares fit.
    def output(t):
        return 0.3 - 2e-3 * np.exp(-(t - CLOSE - SETTLE) / 1e-9) - 1e5 * (t - CLOSE)

    time = uneven_time(CLOSE, CLOSE + 40e-9, count=3000)
    change, settle = droop(time, output(time), np.zeros_like(time), CLOSE)

    dense = np.linspace(CLOSE + SETTLE, CLOSE + HOLD, 200001)
    slope, offset = np.polyfit(dense - CLOSE, output(dense), 1)
    assert change == pytest.approx(abs(slope) * HOLD, rel=1e-3)
    assert settle == pytest.approx(output(dense[0]) - (slope * SETTLE + offset), rel=1e-3)
    assert settle < -1.5e-3   # below the line, settling upward
