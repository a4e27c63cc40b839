import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))


def write_waves(path, columns):
    """Write columns {name: vector} as ngspice wrdata does with wr_singlescale and
    wr_vecnames: a complex vector becomes two columns of the same name."""
    names, data = [], []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    for row in np.transpose(data):
        lines.append(" " + "".join(f"{value:.8e}".rjust(15) + " " for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def two_pole_margin(gain, pole1, pole2):
    """Phase margin in degrees and unity-gain frequency of gain / ((1 + s/p1) (1 + s/p2)).
    |T| = 1 where (1 + x/p1^2) (1 + x/p2^2) = gain^2, with x = f^2."""
    a, b, c = 1 / (pole1 ** 2 * pole2 ** 2), 1 / pole1 ** 2 + 1 / pole2 ** 2, 1 - gain ** 2
    crossing = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - np.degrees(np.arctan(crossing / pole1) + np.arctan(crossing / pole2)), crossing
