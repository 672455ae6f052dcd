import numpy as np

from meas import waves

STARTS = ("high", "low")


def final_errors(record, tail=0.05):
    """Common-mode errors at the end of a return-from-rail record.

    record holds time and, for each start, <start>_out, <start>_in and
    <start>_vcm (output common mode, virtual-ground common mode and the
    reference). Each figure is the mean over the last `tail` fraction of the
    record, in volts: the output error against the reference, the input
    against the output, and the output of the high start against the low.
    """
    time = waves.column(record, "time")
    if time.size < 10:
        raise ValueError("record too short")
    last = time >= time[-1] - tail * (time[-1] - time[0])
    figures = {}
    for start in STARTS:
        output = waves.column(record, f"{start}_out")[last].mean()
        figures[f"{start}_error"] = output - waves.column(record, f"{start}_vcm")[last].mean()
        figures[f"{start}_input_offset"] = waves.column(record, f"{start}_in")[last].mean() - output
        figures[f"{start}_out"] = output
    figures["start_difference"] = figures["high_out"] - figures["low_out"]
    return figures


def drift(record, name, tail=0.05):
    """Change of a vector over the last `tail` fraction of the record, in volts."""
    time = waves.column(record, "time")
    values = waves.column(record, name)
    last = np.nonzero(time >= time[-1] - tail * (time[-1] - time[0]))[0]
    return float(values[last[-1]] - values[last[0]])
