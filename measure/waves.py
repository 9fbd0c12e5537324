"""Reading of ngspice wrdata files."""

import math
import pathlib

import numpy as np


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_vecnames.

    The first header name must be 'time'. Two layouts are accepted:

    - wr_singlescale set: time, then one column per vector.
    - wr_singlescale unset: a (time, value) column pair per vector. Every
      time column must equal the first one, and a single time array is
      returned.

    Returns a dict of numpy arrays keyed by the ngspice vector names, with
    'time' first. Raises FileNotFoundError for a missing file and
    ValueError for an empty file, a header without 'time' first, repeated
    names, a row with the wrong count of fields, a non-number (nan and inf
    included), time that does not strictly increase, or no data rows.
    Complex vectors (AC analysis) are not supported and fail on the field
    count.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")

    lines = [(number, line) for number, line in
             enumerate(path.read_text().splitlines(), start=1) if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")

    names = lines[0][1].split()
    if names[0] != "time":
        raise ValueError(
            f"{path}: first header name is {names[0]!r}, not 'time' "
            "(was the file written with set wr_vecnames?)")

    rows = []
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != len(names):
            raise ValueError(
                f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: non-finite value in {line.strip()!r}")
        rows.append(values)
    if not rows:
        raise ValueError(f"{path}: no data rows")
    data = np.array(rows, dtype=float)

    # LAYOUT
    paired = len(names) > 2 and len(names) % 2 == 0 and all(
        name == "time" for name in names[0::2])
    if paired:
        for column in range(2, len(names), 2):
            if not np.array_equal(data[:, column], data[:, 0]):
                raise ValueError(
                    f"{path}: time column {column + 1} differs from column 1")
        columns = [0] + list(range(1, len(names), 2))
    else:
        columns = list(range(len(names)))

    result = {}
    for column in columns:
        name = names[column]
        if name in result:
            raise ValueError(f"{path}: vector {name!r} appears twice")
        result[name] = data[:, column].copy()

    if len(result) < 2:
        raise ValueError(f"{path}: no vectors besides time")
    steps = np.diff(result["time"])
    if np.any(steps <= 0):
        number = lines[int(np.argmax(steps <= 0)) + 2][0]
        raise ValueError(f"{path}:{number}: time does not increase")
    return result


def segments(data):
    """Row blocks of runs appended in one file, split where time steps back."""
    breaks = np.flatnonzero(np.diff(data[:, 0]) <= 0) + 1
    return np.split(data, breaks)
