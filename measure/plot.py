import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np

from . import MeasureError
from .wrdata import read


def signal(waves, name):
    """A column, or the difference a-b of two columns when no column is called a-b."""
    try:
        return waves.real(name, "v")
    except MeasureError:
        if name.count("-") != 1:
            raise
        positive, negative = name.split("-")
        return waves.real(positive, "v") - waves.real(negative, "v")


def plot(path, out, names, start=None, stop=None):
    waves = read(path, "time")
    time = waves.scale
    traces = [(name, signal(waves, name)) for name in names]

    shown = np.ones(time.shape, dtype=bool)
    if start is not None:
        shown &= time >= start
    if stop is not None:
        shown &= time <= stop
    if np.count_nonzero(shown) < 2:
        raise MeasureError(f"{path}: fewer than two points in the plotted time range")

    figure, axes = plt.subplots(figsize=(8, 4), dpi=100)
    for name, values in traces:
        axes.plot(1e9 * time[shown], values[shown], label=name, linewidth=1)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("voltage (V)")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="best", fontsize="small")
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)
