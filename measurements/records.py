import math
import sys
from pathlib import Path

import numpy as np


class RecordError(ValueError):
    pass


class Record(dict):
    """Columns of one record by name, in the order ngspice wrote them."""

    def __init__(self, names, table):
        super().__init__(zip(names, table.T))
        self.scale_name = names[0]

    @property
    def scale(self):
        return self[self.scale_name]


def read(path, columns=(), rows=2, scale=None, either_direction=False):
    """Read a record written by wrdata with wr_singlescale and wr_vecnames set. With either_direction, a
    scale that falls from its first row to its last is accepted too and returned in rising order."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise RecordError(f"{path}: no such record") from None
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: can't be read ({error})") from None

    if text and not text.endswith("\n"):
        raise RecordError(f"{path}: the last line has no line end, so the record was cut short")
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines or all(_float(field) is not None for field in lines[0][1]):
        raise RecordError(f"{path}: no header line of column names")
    names = lines[0][1]
    if scale is not None and names[0] != scale:
        raise RecordError(f"{path}: the scale is {names[0]}, not {scale}")
    for name in names:
        if names.count(name) > 1:
            raise RecordError(f"{path}: column {name} appears twice in the header")
    for name in columns:
        if name not in names:
            raise RecordError(f"{path}: no column {name} (the record holds {' '.join(names)})")

    table = np.empty((len(lines) - 1, len(names)))
    for row, (number, fields) in enumerate(lines[1:]):
        if len(fields) != len(names):
            raise RecordError(f"{path}, line {number}: {len(fields)} fields under {len(names)} column names")
        for column, field in enumerate(fields):
            value = _float(field)
            if value is None or not math.isfinite(value):
                raise RecordError(f"{path}, line {number}: {field!r} in column {names[column]} is not a finite number")
            table[row, column] = value

    if len(table) < rows:
        raise RecordError(f"{path}: {len(table)} rows, at least {rows} needed")
    steps = np.diff(table[:, 0])
    if either_direction and np.all(steps < 0):
        return Record(names, table[::-1])
    falling = np.flatnonzero(steps <= 0)
    if falling.size:
        number = lines[falling[0] + 2][0]
        raise RecordError(f"{path}, line {number}: the scale {names[0]} does not increase")
    return Record(names, table)


def print_figures(figures):
    """Print each figure as name = number, after checking that every one of them is finite."""
    for name, value in figures.items():
        if not math.isfinite(value):
            raise RecordError(f"{name} came out as {value}")
    for name, value in figures.items():
        if isinstance(value, (int, np.integer)):
            print(f"{name} = {int(value)}")
        else:
            print(f"{name} = {float(value):.6g}")


def fail(program, error):
    print(f"{program}: {error}", file=sys.stderr)
    return 1


def _float(field):
    try:
        return float(field)
    except ValueError:
        return None
