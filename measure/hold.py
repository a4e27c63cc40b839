import numpy as np

from . import MeasureError

SETTLE = 2.5e-9   # one 400 MHz cycle after the window closes
HOLD = 27.5e-9    # end of the held interval after the window closes


def clip(time, value, start, stop):
    """The samples inside [start, stop], with the ends interpolated onto the grid."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value)
    if np.iscomplexobj(value):
        raise MeasureError("a time signal must be real")
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be vectors of the same length, two points or more")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time must not decrease (a file with several sweeps?)")
    if not stop > start:
        raise MeasureError(f"empty interval [{start:g}, {stop:g}]")
    # An end that misses the data by rounding alone (close + 27.5 ns at the last written point) is let in
    slack = 1e-9 * (time[-1] - time[0])
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(f"interval [{start:g}, {stop:g}] s is not inside the data [{time[0]:g}, {time[-1]:g}] s")
    start, stop = max(start, time[0]), min(stop, time[-1])

    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return times, values


def integral(time, value):
    """Trapezoid rule on a non-uniform grid."""
    return float(np.sum(np.diff(time) * (value[1:] + value[:-1]) / 2))


def average(time, value, start, stop):
    times, values = clip(time, value, start, stop)
    return integral(times, values) / (times[-1] - times[0])


def held_value(time, positive, negative, close):
    """Mean of positive - negative over [close + 2.5 ns, close + 27.5 ns]."""
    difference = np.asarray(positive, dtype=float) - np.asarray(negative, dtype=float)
    return average(time, difference, close + SETTLE, close + HOLD)


def droop(time, positive, negative, close):
    """|slope| of the least-squares line over the settled hold, times 27.5 ns, and the
    settling error (output minus line) at its start. Both in the units of the input."""
    difference = np.asarray(positive, dtype=float) - np.asarray(negative, dtype=float)
    times, values = clip(time, difference, close + SETTLE, close + HOLD)

    # Continuous least squares of v(t) = a + b (t - middle) on the piecewise-linear signal,
    # so that the uneven time steps of a transient carry no weight of their own:
    #   a = (1/L) integral v dt,  b = integral (t - middle) v dt / (L^3 / 12)
    length = times[-1] - times[0]
    u = times - (times[0] + times[-1]) / 2
    h = np.diff(u)
    moment = float(np.sum(h / 6 * (u[:-1] * (2 * values[:-1] + values[1:]) + u[1:] * (values[:-1] + 2 * values[1:]))))
    mean = integral(times, values) / length
    slope = moment / (length ** 3 / 12)

    line_at_start = mean - slope * length / 2
    return abs(slope) * HOLD, float(values[0] - line_at_start)
