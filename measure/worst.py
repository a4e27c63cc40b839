import math

from . import MeasureError


def _checked(values):
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("no value to pick the worst from")
    if not all(map(math.isfinite, values)):
        raise MeasureError("a value to pick the worst from is not finite")
    return values


def largest(values):
    return max(_checked(values))


def smallest(values):
    return min(_checked(values))


def farthest(values):
    """The value of largest magnitude, with its sign."""
    return max(_checked(values), key=abs)
