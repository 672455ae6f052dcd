import math
from pathlib import Path


def load_margins(path):
    """Read a table of device names and saturation margins in volts.

    The first line is a header. A missing file, an empty table, a row that
    is not a name and one number, a repeated device or a value that is not
    finite raises ValueError.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path}: no devices")
    margins = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 2:
            raise ValueError(f"{path}:{number}: expected a device and a margin")
        try:
            value = float(fields[1])
        except ValueError:
            raise ValueError(f"{path}:{number}: margin {fields[1]!r} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}:{number}: margin is not finite")
        if fields[0] in margins:
            raise ValueError(f"{path}:{number}: {fields[0]} repeated")
        margins[fields[0]] = value
    return margins


def least(tables):
    """The smallest margin over several tables, with its device and table."""
    worst = None
    for label, margins in tables.items():
        for device, value in margins.items():
            if worst is None or value < worst[0]:
                worst = (value, device, label)
    if worst is None:
        raise ValueError("no margins to compare")
    return worst
