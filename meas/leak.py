import re

import numpy as np


def mean_current(time, current, start, stop):
    """Time average of a current between start and stop."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.size < 2:
        raise ValueError("time and current must be equal arrays of two or more points")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, current)
    return float(np.trapezoid(values, grid) / (stop - start))


def path_figures(top_high, top_low, far_high, far_low, swing, period):
    """Leak, charge per closure and common-mode shift of a pulsed DC path.

    Each argument but the last two is the mean current into a held source:
    the tops sit swing above and below the far ends. The conductance is taken
    from the difference of the two signs at both ends, so that what the
    switches inject cancels, and the injected charge from their sum at the
    top. The shift is what that charge does to an open top node.
    """
    values = (top_high, top_low, far_high, far_low, swing, period)
    if not all(np.isfinite(value) for value in values):
        raise ValueError("a path current is not a finite number")
    if swing <= 0 or period <= 0:
        raise ValueError("swing and period must be positive")
    leak_top = (top_low - top_high) / (2 * swing)
    leak_far = (far_high - far_low) / (2 * swing)
    leak = (leak_top + leak_far) / 2
    if leak <= 0:
        raise ValueError(f"path conducts backwards ({leak:g} S)")
    charge = (top_high + top_low) / 2 * period
    return {"leak": leak, "leak_top": leak_top, "leak_far": leak_far,
            "charge": charge, "shift": charge / (leak * period)}


def closure_clock(clocks, name):
    """Subcircuit of the DC-path clock dcp alone, from the lines that make it in the bench clocks."""
    lines = clocks.splitlines()
    found = []
    for device, nodes in (("Vdcpa", ["dcpa_i", "vss"]), ("Vdcpb", ["dcpb_i", "vss"]),
                          ("Xdcp", ["dcp", "dcpa_i", "dcpb_i", "vdd", "vss"])):
        matches = [line for line in lines if line.split()[:1] == [device]]
        if len(matches) != 1:
            raise ValueError(f"{len(matches)} lines for {device} in the clocks")
        if matches[0].split()[1:1 + len(nodes)] != nodes:
            raise ValueError(f"{device} is not on the nodes {' '.join(nodes)}")
        found += matches
    return f".subckt {name} vdd vss dcp\n" + "\n".join(found) + f"\n.ends {name}\n"


def subckt_nodes(netlist, name):
    """Ports and internal nodes of one subcircuit in a SPICE netlist."""
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s+([^\n]*)\n(.*?)^\.ends", netlist)
    if not match:
        raise ValueError(f"no subcircuit {name} in the netlist")
    ports = match.group(1).split()
    nodes = []
    for line in match.group(2).splitlines():
        fields = line.split()
        if not fields or fields[0][0] in "*.+":
            continue
        kind = fields[0][0].upper()
        count = {"X": None, "R": 2, "C": 2, "M": 4}.get(kind)
        if count is None:
            count = len([f for f in fields[1:] if "=" not in f]) - 1
        for node in fields[1:1 + count]:
            if node not in ports and node not in nodes:
                nodes.append(node)
    return ports, nodes


def common_mode_offset(time, grounds, outputs, start, stop):
    """Mean of the virtual grounds' common mode less the outputs', start to stop.

    grounds and outputs are pairs of equal arrays (positive and negative side).
    """
    time = np.asarray(time, dtype=float)
    sides = [np.asarray(side, dtype=float) for side in (*grounds, *outputs)]
    if any(side.shape != time.shape for side in sides):
        raise ValueError("every side must be an array as long as the time")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise ValueError(f"fewer than two points from {start:g} to {stop:g} s")
    difference = (sides[0] + sides[1]) / 2 - (sides[2] + sides[3]) / 2
    return float(difference[inside].mean())
