import numpy as np


class MeasureError(Exception):
    """A measurement that cannot be made from the data it was given."""


def frequency_axis(frequency, values, what, kind=float):
    """frequency and values as arrays, after checking that they form one rising, positive grid."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=kind)
    if frequency.ndim != 1 or frequency.shape != values.shape or frequency.size < 2:
        raise MeasureError(f"frequency and {what} must be vectors of the same length, two points or more")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must be positive and rising")
    return frequency, values
