import numpy as np

from meas.edges import crossings


def period_means(t, v, chop, level):
    """Mean of v over each full chop period, between successive rising edges.

    Returns the end time of each period and its time-weighted mean.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    edges = crossings(t, chop, level, "rise")
    if edges.size < 2:
        raise ValueError("fewer than two rising chop edges in the record")

    means = []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (t > start) & (t < stop)
        times = np.concatenate(([start], t[inside], [stop]))
        values = np.interp(times, t, v)
        means.append(np.trapezoid(values, times) / (stop - start))
    return edges[1:], np.array(means)
