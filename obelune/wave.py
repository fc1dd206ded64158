"""Reader for ngspice wrdata files written with wr_singlescale and wr_vecnames."""

from pathlib import Path

import numpy as np


class WaveError(ValueError):
    """A wrdata file that is missing, empty or cannot be read."""


def read(path):
    """Return the columns of a wrdata file as a dict of name to array.

    The first column is the scale (time or frequency). A complex vector is
    written by ngspice as two adjacent columns of the same name, real part
    first, and is returned as one complex array. Names are lower case.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise WaveError(f"{path}: empty file")

    names = [name.lower() for name in lines[0].split()]
    if not names or _is_number(names[0]):
        raise WaveError(f"{path}: no header line of vector names")
    if len(lines) < 2:
        raise WaveError(f"{path}: header without data")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveError(f"{path}:{number}: non-numeric field in {line.strip()!r}") from None
    table = np.array(rows, dtype=float)
    if not np.all(np.isfinite(table)):
        raise WaveError(f"{path}: non-finite value")

    columns = {}
    index = 0
    while index < len(names):
        name = names[index]
        if index + 1 < len(names) and names[index + 1] == name:
            columns[name] = table[:, index] + 1j * table[:, index + 1]
            index += 2
        else:
            if name in columns:
                raise WaveError(f"{path}: column {name!r} appears twice")
            columns[name] = table[:, index]
            index += 1
    return columns


def column(columns, name, path="wave"):
    """One column by name (case-insensitive), failing clearly when absent."""
    key = name.lower()
    if key not in columns:
        raise WaveError(f"{path}: no column {name!r} (has {', '.join(columns)})")
    return columns[key]


def scale(columns):
    """The first column, the scale that ngspice writes once."""
    first = next(iter(columns))
    return np.real(columns[first])


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
