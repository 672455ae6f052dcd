import re
from pathlib import Path

import numpy as np

# rhigh substrate capacitance of the kit's model, per um2 of area and um of edge
RHIGH_AREA_FF = 0.09
RHIGH_EDGE_FF = 0.025


def held_mean(times, values, after, least=8):
    """Mean of the held values whose times lie after a start, as the gain benches read them.

    Fewer than least values after the start raise ValueError, as do arrays of
    unequal length or values that are not finite.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape or times.ndim != 1:
        raise ValueError("times and values must be flat arrays of equal length")
    if not np.all(np.isfinite(values)):
        raise ValueError("a held value is not finite")
    inside = times > after
    if inside.sum() < least:
        raise ValueError(f"{int(inside.sum())} held values after {after:g} s, {least} needed")
    return float(values[inside].mean())


def read_held(path):
    """Times and values of a two-column record with one header line."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such record")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or len(lines[0]) != 2:
        raise ValueError(f"{path}: no header and data")
    try:
        table = np.array([[float(field) for field in line] for line in lines[1:]])
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != 2:
        raise ValueError(f"{path}: rows of other than two values")
    return table[:, 0], table[:, 1]


SCALES = {"": 1e6, "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}


def micrometres(text):
    """A SPICE length (20u, 0.1524m, 2e-5) in um."""
    match = re.fullmatch(r"([-+0-9.eE]+?)(m|u|n|p)?", text.strip().lower())
    if not match:
        raise ValueError(f"not a length: {text!r}")
    return float(match.group(1)) * SCALES[match.group(2) or ""]


def strip_capacitance(netlist, name="rseg"):
    """Substrate capacitance of the rhigh strip of one DC-path segment, in fF.

    Every rhigh device inside the named subcircuit counts with its area and
    its perimeter. A netlist without that subcircuit or without rhigh in it
    raises ValueError.
    """
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\b[^\n]*\n(.*?)^\.ends", netlist)
    if not match:
        raise ValueError(f"no subcircuit {name} in the netlist")
    total = 0.0
    found = 0
    for line in match.group(1).splitlines():
        fields = line.split()
        if not fields or fields[0][0] in "*.+" or "rhigh" not in fields:
            continue
        sizes = dict(field.split("=", 1) for field in fields if "=" in field)
        width = micrometres(sizes["w"])
        length = micrometres(sizes["l"])
        count = float(sizes.get("m", "1"))
        total += count * (RHIGH_AREA_FF * width * length + RHIGH_EDGE_FF * 2 * (width + length))
        found += 1
    if not found:
        raise ValueError(f"no rhigh device in {name}")
    return total
