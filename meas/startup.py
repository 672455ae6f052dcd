import numpy as np

BAND = 0.02
GROSS = 0.30


def settle_instant(time, current, expected, band=BAND):
    """Time after which the current stays within band of expected.

    expected is the design current at the run's corner, never the run's own
    final value, so a loop that stays at zero current never settles. Returns
    None when the last sample is still outside the band.
    """
    time = np.asarray(time, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    if time.shape != current.shape or time.size < 8:
        raise ValueError("need equal arrays of at least eight samples")
    if not np.all(np.isfinite(current)):
        raise ValueError("a current sample is not a finite number")
    if not expected > 0:
        raise ValueError("the expected current must be positive")

    outside = np.abs(current - expected) > band * expected
    if outside[-1]:
        return None
    if not outside.any():
        return float(time[0])
    return float(time[np.nonzero(outside)[0][-1] + 1])


def start_time(time, current, expected, reference, band=BAND):
    """Time from reference until the current stays within band of expected.

    None when it never does. A current that is already within the band at
    the reference (a bias that follows a slow supply ramp) reads zero.
    """
    time = np.asarray(time, dtype=float)
    if not time[0] <= reference < time[-1]:
        raise ValueError("the reference lies outside the record")
    instant = settle_instant(time, current, expected, band)
    if instant is None:
        return None
    return max(0.0, instant - reference)


def final_error(current, expected):
    """Relative distance of the last current sample from the expected one."""
    current = np.asarray(current, dtype=float)
    if current.size == 0 or not np.isfinite(current[-1]):
        raise ValueError("no finite final current")
    if not expected > 0:
        raise ValueError("the expected current must be positive")
    return float((abs(current[-1]) - expected) / expected)


def enable_time(time, enable):
    """First rise of enable through half its final level."""
    time = np.asarray(time, dtype=float)
    enable = np.asarray(enable, dtype=float)
    half = enable[-1] / 2
    if not half > 0:
        raise ValueError("enable does not end high")
    above = np.nonzero(enable >= half)[0]
    if above.size == 0 or above[0] == 0:
        raise ValueError("enable has no rising edge in the record")
    j = above[0]
    return float(np.interp(half, enable[j - 1:j + 1], time[j - 1:j + 1]))
