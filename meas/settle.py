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


def settled_value(ends, means, least_record, periods=16):
    """Mean of the last chop-period means of a record of at least least_record.

    ends are the end times of the periods, from the start of the run.
    """
    ends = np.asarray(ends, dtype=float)
    means = np.asarray(means, dtype=float)
    if ends.shape != means.shape or ends.size < periods:
        raise ValueError(f"need at least {periods} chop periods")
    if not np.all(np.isfinite(means)):
        raise ValueError("a period mean is not a finite number")
    if ends[-1] < least_record:
        raise ValueError(f"the record ends at {ends[-1] * 1e6:.2f} us, short of {least_record * 1e6:.0f} us")
    return float(means[-periods:].mean())


def record_final(ends, means, record_us, long_us=200, early_us=32):
    """Settled value of a record_us record, and how far the early estimate lies from it.

    The early estimate is the mean of the last quarter of the periods that end
    by early_us. A record of long_us or more is settled at the mean of its last
    periods (settled_value), and the early estimate's error is returned in
    percent; a shorter record is settled at the early estimate, with no error.
    Lengths are in us, so that a length read as text compares exactly.
    """
    ends = np.asarray(ends, dtype=float)
    means = np.asarray(means, dtype=float)
    early = means[ends <= early_us * 1e-6]
    if early.size < 8:
        raise ValueError(f"fewer than eight chop periods end by {early_us} us")
    early_final = float(early[-(early.size // 4):].mean())
    if record_us < long_us:
        return early_final, None
    final = settled_value(ends, means, long_us * 1e-6)
    return final, (early_final - final) / abs(final) * 100


def common_mode_gap(time, first, second, third, fourth, release):
    """Common mode of first and second minus that of third and fourth at release."""
    time = np.asarray(time, dtype=float)
    if not time[0] <= release <= time[-1]:
        raise ValueError("the release lies outside the record")
    values = [np.interp(release, time, np.asarray(node, dtype=float))
              for node in (first, second, third, fourth)]
    if not all(np.isfinite(values)):
        raise ValueError("a node value is not a finite number")
    return float((values[0] + values[1]) / 2 - (values[2] + values[3]) / 2)
