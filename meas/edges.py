import numpy as np


def crossings(t, v, level, edge):
    """Times at which v crosses level, rising or falling, linearly interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.size < 2:
        raise ValueError("time and value must be equal arrays of two or more points")
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")

    above = v > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]

    v0, v1 = v[index], v[index + 1]
    fraction = (level - v0) / (v1 - v0)
    return t[index] + fraction * (t[index + 1] - t[index])


def sample_at(t, v, times):
    """Values of v at the given times, linearly interpolated inside the record."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    times = np.asarray(times, dtype=float)
    if t.shape != v.shape or t.size < 2:
        raise ValueError("time and value must be equal arrays of two or more points")
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise ValueError("a sampling time lies outside the record")
    return np.interp(times, t, v)


def mean_before_edges(t, v, clock, level, edge, lead, after, least=8):
    """Mean of v read lead seconds before each clock edge later than after.

    A sampled switch holds its charge once its clock starts to move, so a
    held value is read just ahead of the edge. Fewer than least edges raise.
    """
    times = crossings(t, clock, level, edge)
    times = times[times - lead > after]
    if times.size < least:
        raise ValueError(f"{times.size} {edge} edges after {after:g} s, {least} needed")
    return float(np.mean(sample_at(t, v, times - lead)))
