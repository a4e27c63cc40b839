import numpy as np

from . import MeasureError
from .hold import average


def power(time, current, supply, start, stop):
    """Average of -i(vdd) * vdd over [start, stop], in W. ngspice gives a source's current
    into its positive node, so a supply that delivers power has a negative current."""
    delivered = -np.asarray(current, dtype=float) * np.asarray(supply, dtype=float)
    watts = average(time, delivered, start, stop)
    if watts < 0:
        raise MeasureError(f"supply power is negative ({watts:g} W): the current must be i(vdd) as ngspice writes it")
    return watts
