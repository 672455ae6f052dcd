import numpy as np


def sinc2(bits, decimation):
    """Last full output of a sinc2 decimator over a +-1 sequence.

    The filter is two cascaded moving sums of length decimation,
    normalised to a unit DC gain; it needs 2 * decimation - 1 inputs.
    """
    bits = np.asarray(bits, dtype=float)
    if decimation < 1:
        raise ValueError("decimation must be positive")
    if bits.size < 2 * decimation - 1:
        raise ValueError(f"{bits.size} bits, sinc2 of {decimation} needs {2 * decimation - 1}")
    if not np.all(np.isin(bits, (-1.0, 1.0))):
        raise ValueError("bits must be +1 or -1")

    window = np.convolve(np.ones(decimation), np.ones(decimation))
    window /= window.sum()
    return float(np.dot(window[::-1], bits[-window.size:]))
