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


def load_complex(path):
    """Read an ac wrdata record with wr_singlescale and wr_vecnames.

    ngspice writes each complex vector as two columns under the same name
    (real, then imaginary). Returns the scale and a dict from each name to
    its complex column. A missing file, an odd layout or a value that is not
    finite raises ValueError.
    """
    import math
    from pathlib import Path

    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such record")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 4:
        raise ValueError(f"{path}: fewer than three data rows")
    names = lines[0]
    if (len(names) - 1) % 2 or len(names) < 3:
        raise ValueError(f"{path}: header is not a scale and pairs of columns")
    pairs = names[1::2]
    if pairs != names[2::2] or len(set(pairs)) != len(pairs):
        raise ValueError(f"{path}: header names do not come in distinct pairs")
    try:
        table = np.array([[float(field) for field in fields] for fields in lines[1:]])
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != len(names):
        raise ValueError(f"{path}: rows of the wrong width")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: value that is not finite")
    if not all(math.isfinite(value) for value in table[:, 0]) or np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError(f"{path}: scale does not rise")
    vectors = {name: table[:, 1 + 2 * k] + 1j * table[:, 2 + 2 * k] for k, name in enumerate(pairs)}
    return table[:, 0], vectors


def middlebrook(tv, ti):
    """Loop gain from the voltage and current return ratios of one break."""
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    return (tv * ti - 1) / (tv + ti + 2)


def current_ratio(current):
    """Current return ratio from the probe source's current, 1 A injected."""
    current = np.asarray(current, dtype=complex)
    return (1 + current) / -current


def held(response, helper, node):
    """Superpose a helper run so that the named node has no signal.

    response and helper map names to complex vectors of two ac runs of the
    same circuit. Returns response + x * helper with x chosen per frequency
    so that the result is zero at node.
    """
    scale = -response[node] / helper[node]
    return {name: response[name] + scale * helper[name] for name in response}


def factor_error(whole, gate, rest):
    """Largest relative miss of 1 + T = (1 + Tgate)(1 + Trest) over a sweep."""
    whole = np.asarray(whole, dtype=complex)
    product = (1 + np.asarray(gate, dtype=complex)) * (1 + np.asarray(rest, dtype=complex))
    return float(np.max(np.abs((1 + whole) - product) / np.abs(1 + whole)))
