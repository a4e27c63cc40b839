import numpy as np

from . import MeasureError


def square_law_error(amplitude, held, zero):
    """Worst |(V - V0) / (k A^2) - 1| in percent, with k from a least-squares fit of
    log((V - V0) / A^2) over the points above the zero reading."""
    amplitude = _vector(amplitude, "amplitude")
    held = _vector(held, "held")
    if amplitude.shape != held.shape:
        raise MeasureError("amplitude and held value lists differ in length")
    if np.any(amplitude <= 0):
        raise MeasureError("every amplitude must be positive (the zero reading is given apart)")
    if amplitude.size < 2:
        raise MeasureError("the square law needs two amplitudes or more")

    signal = held - zero
    rising = signal > 0
    if not np.any(rising):
        raise MeasureError("no held value is above the zero reading")
    k = np.exp(np.mean(np.log(signal[rising] / amplitude[rising] ** 2)))

    error = np.abs(signal / (k * amplitude ** 2) - 1)
    return float(100 * np.max(error))


def split_zero(amplitude, held):
    """Separate the zero-input reading (the one point at amplitude 0) from the sweep."""
    amplitude = _vector(amplitude, "amplitude")
    held = _vector(held, "held")
    if amplitude.shape != held.shape:
        raise MeasureError("amplitude and held value lists differ in length")
    zero = amplitude == 0
    if np.count_nonzero(zero) != 1:
        raise MeasureError(f"the sweep needs exactly one zero-input point, it has {np.count_nonzero(zero)}")
    return amplitude[~zero], held[~zero], float(held[zero][0])


def inl(x, y):
    """Largest |residual| from the least-squares straight line of y against x."""
    x = _vector(x, "x")
    y = _vector(y, "y")
    if x.shape != y.shape:
        raise MeasureError("x and y differ in length")
    if x.size < 3 or np.ptp(x) == 0:
        raise MeasureError("a straight-line fit needs three points or more at two x values or more")

    # y = slope x + offset
    slope = np.sum((x - x.mean()) * (y - y.mean())) / np.sum((x - x.mean()) ** 2)
    offset = y.mean() - slope * x.mean()
    return float(np.max(np.abs(y - (slope * x + offset))))


def inl_points(level, window, held):
    """x = input^2 times window, y = held value less the zero-input reading at the same window."""
    level = _vector(level, "input")
    window = _vector(window, "window")
    held = _vector(held, "held")
    if not level.shape == window.shape == held.shape:
        raise MeasureError("input, window and held value lists differ in length")

    y = np.empty_like(held)
    for length in np.unique(window):
        same = window == length
        zero = same & (level == 0)
        if np.count_nonzero(zero) != 1:
            raise MeasureError(f"window {length:g} needs exactly one zero-input reading, it has {np.count_nonzero(zero)}")
        y[same] = held[same] - held[zero][0]
    return level ** 2 * window, y


def flatness_db(low, high, zero):
    """|20 log10((V_low - V0) / (V_high - V0))| of two held values and the zero reading."""
    first, second = low - zero, high - zero
    if first <= 0 or second <= 0:
        raise MeasureError(f"a held value is not above the zero reading ({low:g} and {high:g} against {zero:g})")
    return float(abs(20 * np.log10(first / second)))


def _vector(values, what):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise MeasureError(f"{what} must be a list of numbers")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{what} holds a value that is not finite")
    return values
