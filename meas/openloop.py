import math


def gain_db(input_magnitude):
    """Open-loop gain in dB from the differential input of the DC feedback.

    The bench drives its swing source with a unit ac signal, so the input
    left across the amplifier is 1/(1 + A).
    """
    value = float(input_magnitude)
    if not math.isfinite(value) or not 0 < value < 1:
        raise ValueError(f"input magnitude {input_magnitude!r} is not between 0 and 1")
    return 20 * math.log10(1 / value - 1)


def least(gains):
    """The smallest of several gains, with its label."""
    if not gains:
        raise ValueError("no gains to compare")
    label = min(gains, key=lambda name: gains[name])
    return gains[label], label
