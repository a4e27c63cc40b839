import argparse
import sys

import numpy as np

from . import MeasureError, frequency_axis
from .wrdata import read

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


BOLTZMANN = 1.380649e-23   # J/K


def band_rms(frequency, psd, low=None, high=None):
    """Rms of a one-sided spectrum, sqrt( integral S(f) df ), by the trapezoid rule in log frequency.
    low and high bound the integral by definition, and the grid must start or end exactly there.
    Without high the spectrum must have rolled off: the part above the last point is taken as S f
    there, the tail of a 1/f^2 roll-off, and may hold at most 1% of the whole."""
    frequency, psd = frequency_axis(frequency, psd, "spectral density")
    if np.any(psd < 0) or not np.all(np.isfinite(psd)):
        raise MeasureError("the power spectral density must be finite and non-negative")
    for limit, end, name in ((low, frequency[0], "starts"), (high, frequency[-1], "ends")):
        if limit is not None and not np.isclose(end, limit, rtol=1e-9, atol=0):
            raise MeasureError(f"the grid {name} at {end:g} Hz, not at the limit {limit:g} Hz")

    # S df = S f dln(f), which the trapezoid follows closely on a grid of equal ratios
    weighted = psd * frequency
    total = float(np.sum(np.diff(np.log(frequency)) * (weighted[1:] + weighted[:-1]) / 2))
    missed = {
        "below the first frequency": 0.0 if low is not None else psd[0] * frequency[0],
        "above the last frequency": 0.0 if high is not None else psd[-1] * frequency[-1],
    }
    whole = total + sum(missed.values())
    if whole <= 0:
        raise MeasureError("the noise spectrum is zero everywhere")
    for where, share in missed.items():
        if share > COVERAGE * whole:
            raise MeasureError(f"the frequency grid misses {100 * share / whole:.1f}% of the noise {where}")
    return np.sqrt(total)


def sampled_ktc(capacitance, kelvin):
    """Differential rms voltage that a pair of capacitors of C a side keeps when its reset opens,
    sqrt(2 k T / C)."""
    if not capacitance > 0 or not kelvin > 0:
        raise MeasureError(f"the capacitance ({capacitance:g} F) and temperature ({kelvin:g} K) must be positive")
    return np.sqrt(2 * BOLTZMANN * kelvin / capacitance)


def held_estimate(integrator, gain, hold_gain, capacitance, kelvin, buffer):
    """Parts of the held-output noise in V rms and their root sum of squares. integrator is the
    rms charge of the Gm cell's current over the window, gain the held volts per coulomb of it,
    hold_gain the held volts per volt across the pair, and buffer the buffer's own output noise."""
    if not gain > 0 or not hold_gain > 0:
        raise MeasureError(f"the gains ({gain:g} V/C and {hold_gain:g} V/V) must be positive; "
                           "a negative one means the gain run read its outputs the wrong way round")
    parts = {
        "gm": gain * integrator,
        "ktc": hold_gain * sampled_ktc(capacitance, kelvin),
        "buffer": buffer,
    }
    parts["total"] = float(np.sqrt(sum(value ** 2 for value in parts.values())))
    return parts


# ESTIMATE FROM A NOISE BENCH

def spectrum(paths, column, squared=True):
    """One grid from one or more sweeps. A density column in V/sqrt(Hz) is squared into a power
    spectral density; a column that already holds one is taken as it is (squared=False)."""
    frequency, psd = [], []
    for path in paths:
        waves = read(path, "frequency")
        values = waves.real(column)
        frequency.append(waves.scale)
        psd.append(values ** 2 if squared else values)
    frequency, first = np.unique(np.concatenate(frequency), return_index=True)
    return frequency, np.concatenate(psd)[first]


def main(argv=None):
    # cli imports this module, so its helpers can only be imported once both are loaded
    from .cli import figure_name, number, show

    parser = argparse.ArgumentParser(prog="python3 -m measure.noise",
                                     description="Held-output noise estimate in mV rms from .noise sweeps and a gain run.")
    parser.add_argument("files", nargs="+", metavar="FILE", help=".noise sweeps of the Gm cell's output current, 1 V per A")
    parser.add_argument("--density", required=True, metavar="COLUMN", help="spectral density column of every file")
    parser.add_argument("--window", type=number, required=True, metavar="T")
    parser.add_argument("--low", type=number, required=True, metavar="F", help="lower limit of both integrals in Hz")
    parser.add_argument("--gain", type=number, required=True, help="held volts per coulomb at the Gm output")
    parser.add_argument("--hold-gain", type=number, required=True, help="held volts per volt across the pair")
    parser.add_argument("--capacitance", type=number, required=True, metavar="C", help="pair capacitance a side in F")
    parser.add_argument("--kelvin", type=number, required=True)
    parser.add_argument("--buffer", nargs="+", required=True, metavar="FILE", help=".noise sweeps of the buffer's output")
    parser.add_argument("--buffer-high", type=number, required=True, metavar="F",
                        help="upper limit of the buffer's integral in Hz; its sweep must end there")
    parser.add_argument("--name", required=True, type=figure_name)
    args = parser.parse_args(argv)

    try:
        frequency, psd = spectrum(args.files, args.density)
        integrator = held_noise(frequency, psd, args.window, 1.0, args.low)
        frequency, psd = spectrum(args.buffer, args.density)
        parts = held_estimate(integrator, args.gain, args.hold_gain, args.capacitance, args.kelvin,
                              band_rms(frequency, psd, args.low, args.buffer_high))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for part in ("gm", "ktc", "buffer"):
        show(f"noise_{part}_mv", 1e3 * parts[part])
    show(args.name, 1e3 * parts["total"])
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
