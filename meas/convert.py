import numpy as np

from meas.edges import crossings, sample_at


def strobe_bits(t, bs, ph2, valid, level, count, lead=10e-9):
    """The first count bits after valid rises, read late in each ph2 pulse.

    bs is read lead seconds before each falling edge of ph2. A reading
    within 20% of level of the mid-rail is undecided and raises, as does a
    record that never raises valid or holds fewer than count bits.
    """
    rises = crossings(t, valid, level, "rise")
    if rises.size == 0:
        raise ValueError("valid never rises")
    falls = crossings(t, ph2, level, "fall")
    falls = falls[falls - lead > rises[0]]
    if falls.size < count:
        raise ValueError(f"{falls.size} bits after valid, {count} needed")

    readings = sample_at(t, bs, falls[:count] - lead)
    if np.any(np.abs(readings - level) < 0.2 * level):
        raise ValueError("a bit read near mid-rail is undecided")
    return np.where(readings > level, 1.0, -1.0), rises[0], falls[count - 1]


def error_pct(decoded, expected):
    """Magnitude of the relative conversion error, in percent."""
    if expected == 0:
        raise ValueError("no relative error for a zero input")
    return abs(decoded / expected - 1.0) * 100.0


def side_extremes(sides):
    """Least and greatest value of each named waveform, in a flat dict."""
    if not sides:
        raise ValueError("no waveform given")
    figures = {}
    for name, values in sides.items():
        values = np.asarray(values, dtype=float)
        if values.size == 0:
            raise ValueError(f"{name} is empty")
        figures[f"{name}_min_v"] = float(values.min())
        figures[f"{name}_max_v"] = float(values.max())
    return figures


def window_mean(t, v, start, stop):
    """Time-weighted mean of v between start and stop."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError("the window lies outside the record")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(times, t, v)
    return float(np.trapezoid(values, times) / (stop - start))
