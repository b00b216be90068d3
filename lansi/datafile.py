import math
from pathlib import Path

import numpy as np


class DataError(Exception):
    pass


def read_table(path, columns, rows=None):
    """Numeric table of a bench file, one row a line, '#' lines skipped."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: missing")
    values = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if len(fields) != columns:
            raise DataError(f"{path}:{number}: expected {columns} columns, found {len(fields)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise DataError(f"{path}:{number}: not a number in {text!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise DataError(f"{path}:{number}: non-finite value in {text!r}")
        values.append(row)
    if not values:
        raise DataError(f"{path}: empty")
    if rows is not None and len(values) != rows:
        raise DataError(f"{path}: expected {rows} data lines, found {len(values)}")
    return np.array(values, dtype=float)
