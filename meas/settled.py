import math
import re
from pathlib import Path

PRINTED = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")
ANALYSES = (".ac", ".noise", ".tran", ".op", ".dc")


def last_point(path):
    """Node voltages at the last point of an ASCII ngspice raw file.

    Returns a dict from 'v(node)' to volts for every voltage vector whose
    node is a circuit node (device-internal nodes carry a '#'). A missing
    file, a truncated table or a value that is not finite raises ValueError.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such raw file")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise ValueError(f"{path}: not an ASCII raw file") from None
    if points < 1:
        raise ValueError(f"{path}: no points")

    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 3:
            raise ValueError(f"{path}: garbled variable line {line!r}")
        names.append((fields[1], fields[2]))

    values = [line.split()[-1] for line in lines[values_at:] if line.strip()]
    if len(values) != count * points:
        raise ValueError(f"{path}: {len(values)} values for {points} points of {count} variables")
    final = {}
    for (name, kind), text in zip(names, values[-count:]):
        if kind != "voltage" or "#" in name or not name.startswith("v("):
            continue
        value = float(text)
        if not math.isfinite(value):
            raise ValueError(f"{path}: {name} is not finite")
        final[name] = value
    if not final:
        raise ValueError(f"{path}: no node voltages")
    return final


def nodesets(final):
    """.nodeset lines for a dict from 'v(node)' to volts."""
    return "".join(f".nodeset {name}={value:.9e}\n" for name, value in sorted(final.items()))


def read_print(path):
    """Node voltages from an ngspice 'print all' of an operating point.

    Names come back as 'v(node)', so that they match last_point. Branch
    currents and device vectors are left out. An empty or missing print
    raises ValueError.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such print")
    point = {}
    for line in path.read_text().splitlines():
        found = PRINTED.match(line)
        if not found or "#" in found.group(1) or found.group(1).startswith(("@", "i(")):
            continue
        name = found.group(1)
        name = name if name.startswith("v(") else f"v({name})"
        try:
            point[name] = float(found.group(2))
        except ValueError:
            continue
    if not point:
        raise ValueError(f"{path}: no node voltages")
    return point


def split_deck(text):
    """Title, circuit lines, and the analysis lines with the control block."""
    lines = text.splitlines()
    title, circuit, analysis = lines[0], [], []
    in_control = False
    for line in lines[1:]:
        word = line.strip().lower()
        if word.startswith(".control"):
            in_control = True
        if in_control or word.startswith(ANALYSES):
            analysis.append(line)
        elif word != ".end":
            circuit.append(line)
        if word.startswith(".endc"):
            in_control = False
    if not any(line.strip().lower().startswith(".control") for line in analysis):
        raise ValueError("the deck has no .control block")
    return title, circuit, analysis
