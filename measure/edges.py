import numpy as np

from . import MeasureError


def crossing(time, value, level, edge, after):
    """The first time after `after` at which value crosses level going up (edge "rise") or down
    ("fall"), linearly interpolated between samples."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be vectors of the same length, two points or more")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time must not decrease (a file with several sweeps?)")
    if edge not in ("rise", "fall"):
        raise MeasureError(f"an edge is rise or fall, not {edge}")
    above = value > level
    if edge == "rise":
        steps = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        steps = np.nonzero(above[:-1] & ~above[1:])[0]
    for k in steps:
        t0, t1, v0, v1 = time[k], time[k + 1], value[k], value[k + 1]
        at = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if at > after:
            return float(at)
    raise MeasureError(f"no {edge} through {level:g} after {after:g} s")


def interval(time, start, start_edge, stop, stop_edge, level, after):
    """Time from the first start_edge of `start` after `after` to the next stop_edge of `stop`."""
    begin = crossing(time, start, level, start_edge, after)
    end = crossing(time, stop, level, stop_edge, begin)
    return end - begin
