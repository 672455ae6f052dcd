import numpy as np


def phase_margin(freq, real, imag):
    """Phase margin and unity-gain frequency of a loop gain T(f).

    T must be positive at the lowest frequency (negative feedback taken
    out). The margin is 180 degrees plus the unwrapped phase of T where
    |T| first falls through one.
    """
    freq = np.asarray(freq, dtype=float)
    loop = np.asarray(real, dtype=float) + 1j * np.asarray(imag, dtype=float)
    if freq.shape != loop.shape or freq.size < 3:
        raise ValueError("need equal arrays of at least three points")
    if np.any(np.diff(freq) <= 0):
        raise ValueError("frequency must rise")
    if not loop[0].real > 0 or abs(loop[0]) <= 1:
        raise ValueError("the loop gain must start positive and above one")

    magnitude = np.abs(loop)
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise ValueError("|T| never falls through one")
    k = below[0]

    phase = np.unwrap(np.angle(loop))
    weight = np.log(magnitude[k - 1]) / (np.log(magnitude[k - 1]) - np.log(magnitude[k]))
    log_unity = np.log(freq[k - 1]) + weight * (np.log(freq[k]) - np.log(freq[k - 1]))
    phase_unity = phase[k - 1] + weight * (phase[k] - phase[k - 1])
    return 180.0 + np.degrees(phase_unity), float(np.exp(log_unity))
