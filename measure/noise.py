import numpy as np

from . import MeasureError

COVERAGE = 0.01   # largest share of the integral that the grid may leave unresolved


def held_noise(frequency, psd, window, gain, low=None):
    """Rms of gain times the integral of the noise over a window of T seconds:
    G sqrt( integral S(f) (sin(pi f T) / (pi f))^2 df ), S one-sided, trapezoid on the given grid.
    With low, the integral starts there by definition, and the grid must start exactly at it."""
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.ndim != 1 or frequency.shape != psd.shape or frequency.size < 2:
        raise MeasureError("frequency and spectral density must be vectors of the same length, two points or more")
    if frequency[0] < 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must be non-negative and rising")
    if np.any(psd < 0) or not np.all(np.isfinite(psd)):
        raise MeasureError("the power spectral density must be finite and non-negative")
    if not window > 0:
        raise MeasureError("the window must be longer than zero")
    if low is not None and not np.isclose(frequency[0], low, rtol=1e-9, atol=0):
        raise MeasureError(f"the grid starts at {frequency[0]:g} Hz, not at the lower limit {low:g} Hz")

    # np.sinc(x) is sin(pi x) / (pi x), so T sinc(f T) is sin(pi f T) / (pi f)
    kernel = (window * np.sinc(frequency * window)) ** 2
    integrand = psd * kernel
    total = float(np.sum(np.diff(frequency) * (integrand[1:] + integrand[:-1]) / 2))
    _check_grid(frequency, psd, window, total, low is not None)
    return gain * np.sqrt(total)


def _check_grid(frequency, psd, window, total, bounded_below=False):
    """Fail when the grid misses more than 1% of the integral. The kernel is taken at its
    envelope: T^2 at low frequency, 1 / (2 pi^2 f^2) on average where it oscillates."""
    envelope = psd * np.minimum(window ** 2, 1 / (2 * np.pi ** 2 * np.maximum(frequency, 1e-30) ** 2))
    step = np.diff(frequency)
    coarse = step > 1 / (4 * window)
    missed = {
        "below the first frequency": 0.0 if bounded_below else psd[0] * window ** 2 * frequency[0],
        "above the last frequency": psd[-1] / (2 * np.pi ** 2 * frequency[-1]),
        "in steps over 1/(4T)": float(np.sum((step * (envelope[1:] + envelope[:-1]) / 2)[coarse])),
    }
    whole = total + missed["below the first frequency"] + missed["above the last frequency"]
    if whole <= 0:
        raise MeasureError("the noise spectrum is zero everywhere")
    for where, share in missed.items():
        if share > COVERAGE * whole:
            raise MeasureError(f"the frequency grid misses {100 * share / whole:.1f}% of the noise {where} "
                               f"(T = {window:g} s)")
