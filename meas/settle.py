import numpy as np


def settle_time(times, values, tol, final=None):
    """First time after which every value stays within tol of final.

    tol is a fraction of |final|; final defaults to the mean of the last
    quarter of the values. The record must end settled, and the time
    returned is that of the first value of the settled run.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape or times.size < 8:
        raise ValueError("need equal arrays of at least eight values")
    if not tol > 0:
        raise ValueError("tol must be positive")
    if final is None:
        final = values[-(values.size // 4):].mean()
    if final == 0:
        raise ValueError("a settled value of zero has no relative band")

    outside = np.abs(values - final) > tol * abs(final)
    if outside[-(values.size // 4):].any():
        raise ValueError("the record does not end settled")
    if not outside.any():
        return times[0]
    last = np.nonzero(outside)[0][-1]
    return times[last + 1]
