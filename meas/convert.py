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


def held_before_bits(t, waveforms, ph2, valid, level, count, extra=0, lead=10e-9, hold=9e-9):
    """Each waveform read hold seconds before the ph2 pulse of each bit.

    The bits are those of strobe_bits (the first count ph2 pulses whose fall
    lies lead seconds after valid rises), followed by extra further pulses.
    A loop's states and the CCA sample it integrates are still held then. A
    record too short for count + extra pulses raises.
    """
    rises = crossings(t, valid, level, "rise")
    if rises.size == 0:
        raise ValueError("valid never rises")
    starts = crossings(t, ph2, level, "rise")
    ends = crossings(t, ph2, level, "fall")
    ends = ends[ends - lead > rises[0]]
    if ends.size < count:
        raise ValueError(f"{ends.size} bits after valid, {count} needed")

    first = np.searchsorted(starts, ends[0]) - 1
    if first < 0:
        raise ValueError("the first bit's ph2 pulse starts before the record")
    pulses = starts[first:first + count + extra]
    if pulses.size < count + extra:
        raise ValueError(f"{pulses.size} ph2 pulses from the first bit, {count + extra} needed")
    return {name: sample_at(t, np.asarray(values, dtype=float), pulses - hold)
            for name, values in waveforms.items()}


def sinc2_mean(values, decimation):
    """Mean of the last 2 * decimation - 1 values in the weights of a sinc2."""
    values = np.asarray(values, dtype=float)
    window = np.convolve(np.ones(decimation), np.ones(decimation))
    if values.size < window.size:
        raise ValueError(f"{values.size} values, a sinc2 of {decimation} needs {window.size}")
    return float(np.dot(window / window.sum(), values[-window.size:]))


def state_decode(bits, second, gains, reference, decimation):
    """Input that a second-order loop's bits and states imply, in sinc2 weights.

    For x1 += c1 (u - b reference) and x2 += c2 x1, the sinc2 of the error
    u - b reference over the 2D - 1 bits equals the second difference of x2
    at the window's start, middle and end, divided by c1 c2 D^2. bits holds
    the window's 2D - 1 bits and second holds INT2's differential output
    before each of the window's updates and the two updates after it (2D + 1
    values). The result is free of the decoder's quantization, so it differs
    from the sinc2 decode of the bits by the decoder's error alone in an ideal
    loop.
    """
    bits = np.asarray(bits, dtype=float)
    second = np.asarray(second, dtype=float)
    c1, c2 = gains
    if bits.size != 2 * decimation - 1:
        raise ValueError(f"{bits.size} bits, a sinc2 of {decimation} takes {2 * decimation - 1}")
    if second.size != 2 * decimation + 1:
        raise ValueError(f"{second.size} states, {2 * decimation + 1} needed")
    if c1 <= 0 or c2 <= 0:
        raise ValueError("integrator gains must be positive")
    if not np.all(np.isin(bits, (-1.0, 1.0))):
        raise ValueError("bits must be +1 or -1")

    curvature = second[2 * decimation] - 2 * second[decimation] + second[0]
    return reference * sinc2_mean(bits, decimation) + curvature / (c1 * c2 * decimation ** 2)


def charge_weights(sample, bits, state, charge, chop):
    """Fitted weights of an integrator's charge steps.

    charge holds the integrating capacitor's differential voltage, from its
    virtual-ground plate to the output, once a cycle (one more value than the
    other inputs), sample the sampled input, bits the +-1 bit that the DAC
    applied in the same cycle, state the integrator's output at the start of
    each step and chop the +-1 phase of its chopper. Each step is fitted as a
    sample term, a bit term and a leak of the state that may differ between
    chop phases, with no constant. Returns the weights as sample, bit, state
    and chop_state.
    """
    sample, bits, state, chop = (np.asarray(x, dtype=float) for x in (sample, bits, state, chop))
    steps = np.diff(np.asarray(charge, dtype=float))
    if not sample.size == bits.size == state.size == chop.size == steps.size:
        raise ValueError("sample, bits, state and chop need one value a step, charge one more")
    if steps.size < 8:
        raise ValueError(f"{steps.size} steps, at least 8 needed")
    if not np.all(np.isin(bits, (-1.0, 1.0))) or not np.all(np.isin(chop, (-1.0, 1.0))):
        raise ValueError("bits and chop must be +1 or -1")
    if np.all(bits == bits[0]):
        raise ValueError("the bits never change, so the DAC weight is unknown")

    terms = np.column_stack((sample, bits, state, state * chop))
    weights, _, rank, _ = np.linalg.lstsq(terms, steps, rcond=None)
    if rank < terms.shape[1]:
        raise ValueError("the steps do not separate the sample, bit and state terms")
    if weights[1] == 0:
        raise ValueError("no DAC weight")
    return dict(zip(("sample", "bit", "state", "chop_state"), (float(w) for w in weights)))


def charge_ratio(sample, bits, state, charge, chop):
    """Sample-to-DAC weight of an integrator, from its charge steps, over 0.8 V.

    The weights are those of charge_weights. The result is the sample weight
    over the bit weight, times the 0.8 V reference, so an exact integrator
    gives 1. Returns the ratio and the fraction of the state lost per step.
    """
    weights = charge_weights(sample, bits, state, charge, chop)
    return -weights["sample"] * 0.8 / weights["bit"], weights["state"]


def follower_weights(first, second):
    """Gain and leak of an integrator that adds a share of the one before it.

    first and second hold both integrators' outputs once a cycle, second's
    read after the step that first's value of the same cycle feeds. Each step
    of second is fitted as c2 first - leak second plus a constant. Returns
    c2 and leak, c2 as a magnitude, because the integrator may invert.
    """
    first, second = (np.asarray(x, dtype=float) for x in (first, second))
    if first.size != second.size:
        raise ValueError("both integrators need one value a cycle")
    if first.size < 9:
        raise ValueError(f"{first.size} cycles, at least 9 needed")
    if not np.all(np.isfinite(first)) or not np.all(np.isfinite(second)):
        raise ValueError("a state is not finite")
    steps = np.diff(second)
    terms = np.column_stack((first[:-1], second[:-1], np.ones(steps.size)))
    weights, _, rank, _ = np.linalg.lstsq(terms, steps, rcond=None)
    if rank < terms.shape[1]:
        raise ValueError("the steps do not separate the input and the state")
    return abs(float(weights[0])), -float(weights[1])
