import numpy as np

from . import MeasureError, frequency_axis


def phase_margin(frequency, gain):
    """180 + angle(T) in degrees where |T| first falls through 1, and that frequency in Hz.
    T is the loop gain itself, so its phase is near 0 at low frequency for negative feedback."""
    frequency, gain = frequency_axis(frequency, gain, "loop gain", complex)

    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[0] < 1:
        raise MeasureError(f"|T| starts below 1 ({magnitude[0]:g} at {frequency[0]:g} Hz)")
    if abs(phase[0]) >= 90:
        raise MeasureError(f"the loop gain's phase is {phase[0]:.1f} deg at {frequency[0]:g} Hz, "
                           "so the vector is not T of a negative-feedback loop (sign or sweep start)")

    falling = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if falling.size == 0:
        raise MeasureError(f"|T| never falls through 1 up to {frequency[-1]:g} Hz")
    i = falling[0]

    # log |T| and the phase taken as straight lines in log f between the two points
    share = np.log(magnitude[i]) / np.log(magnitude[i] / magnitude[i + 1])
    crossing = np.exp(np.log(frequency[i]) + share * np.log(frequency[i + 1] / frequency[i]))
    phase_there = phase[i] + share * (phase[i + 1] - phase[i])
    return float(180 + phase_there), float(crossing)
