import math

import pytest

from measure import MeasureError
from measure.worst import farthest, largest, smallest


@pytest.mark.parametrize("values", [[1, 5], [5, 1]])
def test_largest_and_smallest_in_both_orders(values):
    assert largest(values) == 5
    assert smallest(values) == 1


@pytest.mark.parametrize("values", [[-5, 1], [1, -5]])
def test_farthest_keeps_sign(values):
    assert farthest(values) == -5


@pytest.mark.parametrize("pick", [largest, smallest, farthest])
def test_empty_or_nan_fails(pick):
    with pytest.raises(MeasureError):
        pick([])
    with pytest.raises(MeasureError):
        pick([1, math.nan])
