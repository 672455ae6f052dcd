import math
from pathlib import Path

import numpy as np


def load(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict from each header name to its column. A missing file, an
    empty record, a row of the wrong width or a value that is not a finite
    number raises ValueError.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such record")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: fewer than two data rows")

    names = lines[0]
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated names in the header {names}")
    try:
        float(names[0])
    except ValueError:
        pass
    else:
        raise ValueError(f"{path}: no header line (set wr_vecnames)")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} fields for {len(names)} names")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise ValueError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: value that is not finite")
        rows.append(values)

    table = np.array(rows)
    scale = table[:, 0]
    if np.any(np.diff(scale) < 0):
        raise ValueError(f"{path}: {names[0]} is not monotonic")
    return {name: table[:, column] for column, name in enumerate(names)}


def column(record, name):
    """One vector of a loaded record, by name, with a clear error when absent."""
    if name not in record:
        raise ValueError(f"no vector {name!r} in the record (has {sorted(record)})")
    return record[name]
