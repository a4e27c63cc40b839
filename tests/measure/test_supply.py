import numpy as np
import pytest

from measure import MeasureError
from measure.supply import power


def test_power_of_a_current_step():
    # 1 mA for the first half, 3 mA for the second, at 1.2 V: 2.4 mW on average
    time = np.array([0, 10e-9, 10e-9 + 1e-15, 20e-9])
    current = -np.array([1e-3, 1e-3, 3e-3, 3e-3])
    assert power(time, current, 1.2, 0, 20e-9) == pytest.approx(2.4e-3, rel=1e-6)
    assert power(time, current, np.full(4, 1.2), 10e-9 + 1e-15, 20e-9) == pytest.approx(3.6e-3, rel=1e-9)


def test_power_with_swapped_current_sign_fails():
    time = np.linspace(0, 20e-9, 11)
    with pytest.raises(MeasureError, match="negative"):
        power(time, np.full(11, 1e-3), 1.2, 0, 20e-9)


def test_power_outside_the_data_fails():
    time = np.linspace(0, 20e-9, 11)
    with pytest.raises(MeasureError, match="not inside"):
        power(time, np.full(11, -1e-3), 1.2, 0, 30e-9)
