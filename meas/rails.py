import numpy as np

from meas import edges, waves

PULLS = ("high", "low")


def pull_windows(record, level):
    """Start and release of the rail pulls, from the up and down drives."""
    time = waves.column(record, "time")
    windows = {}
    for pull, drive in zip(PULLS, ("up", "down")):
        values = waves.column(record, drive)
        rises = edges.crossings(time, values, level, "rise")
        falls = edges.crossings(time, values, level, "fall")
        if len(rises) != 1 or len(falls) != 1 or not falls[0] > rises[0]:
            raise ValueError(f"the {drive} drive is not one pulse")
        windows[pull] = (float(rises[0]), float(falls[0]))
    return windows


def return_errors(record, windows, after, settle=0.5e-6, guard=10e-9):
    """Output errors a fixed time after each pull is released.

    For each pull, the output common mode against the reference and the
    differential output are read `after` seconds after the release and
    compared with their means over the `settle` seconds that end `guard`
    seconds before the pull begins. Also returned: those settled values, their drift over that window
    and the output common mode at the end of the pull. Volts.
    """
    time = waves.column(record, "time")
    cm = waves.column(record, "out_cm") - waves.column(record, "ref_cm")
    dm = waves.column(record, "out_dm")
    figures = {}
    for pull in PULLS:
        start, release = windows[pull]
        read = release + after
        if start - guard - settle < time[0] or read > time[-1]:
            raise ValueError(f"the record does not cover the {pull} pull")
        before = (time >= start - guard - settle) & (time < start - guard)
        if before.sum() < 4:
            raise ValueError(f"too few samples before the {pull} pull")
        for name, values in (("cm", cm), ("dm", dm)):
            settled = values[before].mean()
            figures[f"{pull}_{name}_settled"] = float(settled)
            figures[f"{pull}_{name}_error"] = float(np.interp(read, time, values) - settled)
        figures[f"{pull}_cm_drift"] = float(cm[before][-1] - cm[before][0])
        figures[f"{pull}_reached"] = float(np.interp(release, time, waves.column(record, "out_cm")))
    figures["worst_error"] = max(abs(figures[f"{pull}_{name}_error"])
                                 for pull in PULLS for name in ("cm", "dm"))
    return figures
