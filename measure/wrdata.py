import math
from pathlib import Path

import numpy as np

from . import MeasureError


class Waves:
    """Named vectors of one wrdata file; the first column is the scale (time or frequency)."""

    def __init__(self, path, names, columns):
        self.path = path
        self.names = names
        self.columns = columns

    @property
    def scale_name(self):
        return self.names[0]

    @property
    def scale(self):
        return self.columns[self.names[0]]

    def column(self, name, kind=None):
        """The vector called name, or v(name) for kind "v", or i(name) and name#branch for kind "i"."""
        wanted = name.lower()
        candidates = [wanted]
        if kind == "v":
            candidates.append(f"v({wanted})")
        if kind == "i":
            candidates += [f"i({wanted})", f"{wanted}#branch"]
        for candidate in candidates:
            if candidate in self.columns:
                return self.columns[candidate]
        raise MeasureError(f"{self.path}: no column {name} (columns: {' '.join(self.names)})")

    def real(self, name, kind=None):
        values = self.column(name, kind)
        if np.iscomplexobj(values):
            raise MeasureError(f"{self.path}: column {name} is complex where a real one is needed")
        return values


def read(path, scale=None):
    """Load a file written by ngspice wrdata with wr_singlescale and wr_vecnames set,
    and check its scale (time or frequency) where one is given."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    header = [name.lower() for name in lines[0][1]]
    if all(_is_number(name) for name in header):
        raise MeasureError(f"{path}: first line holds no column names (set wr_vecnames before wrdata)")
    if scale and header[0] != scale:
        raise MeasureError(f"{path}: the scale is {header[0]}, not {scale}")
    if len(lines) == 1:
        raise MeasureError(f"{path}: no data rows")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, but the header names {len(header)} "
                               "(a vector name with a space in it splits the header)")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: a field is not a number") from None
        if not all(map(math.isfinite, row)):
            raise MeasureError(f"{path}:{number}: a field is not finite")
        rows.append(row)
    data = np.array(rows)

    # Complex vectors come as two adjacent columns of the same name, real then imaginary
    names, columns, index = [], {}, 0
    while index < len(header):
        name = header[index]
        if name in columns:
            raise MeasureError(f"{path}: column {name} repeats (set wr_singlescale before wrdata)")
        if index + 1 < len(header) and header[index + 1] == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
        names.append(name)
    return Waves(path, names, columns)


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
