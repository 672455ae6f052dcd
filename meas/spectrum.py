import numpy as np

# Four-term Blackman-Harris: its sidelobes stay under the second-order
# shaped quantization noise that rises beyond the band.
BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)
TONE_BINS = 4


def window(size):
    n = np.arange(size)
    phase = 2 * np.pi * n / size
    a0, a1, a2, a3 = BLACKMAN_HARRIS
    return a0 - a1 * np.cos(phase) + a2 * np.cos(2 * phase) - a3 * np.cos(3 * phase)


def psd(values, rate):
    """One-sided power spectral density of a record, in units squared per hertz.

    The record is windowed and its mean removed. Returns the bin frequencies,
    the density and the bin width. A record shorter than 64 values, one that
    is not finite or a rate that is not positive raises ValueError.
    """
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 64:
        raise ValueError("a spectrum needs a flat record of 64 values or more")
    if not np.all(np.isfinite(values)):
        raise ValueError("the record holds a value that is not finite")
    if not rate > 0:
        raise ValueError("the sample rate must be positive")

    taper = window(values.size)
    spectrum = np.fft.rfft((values - values.mean()) * taper)
    density = np.abs(spectrum) ** 2 / (rate * np.sum(taper ** 2))
    density[1:] *= 2
    if values.size % 2 == 0:
        density[-1] /= 2
    frequencies = np.fft.rfftfreq(values.size, 1 / rate)
    return frequencies, density, rate / values.size


def tone_amplitude(frequencies, density, step, frequency):
    """Peak amplitude of a sine at frequency, from the bins its window spreads it over."""
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise ValueError(f"{frequency:g} Hz lies outside the spectrum")
    centre = int(round(frequency / step))
    bins = slice(max(centre - TONE_BINS, 1), centre + TONE_BINS + 1)
    power = float(np.sum(density[bins]) * step)
    return np.sqrt(2 * power)


def band_noise(frequencies, density, step, stop, tones=(), first_bin=TONE_BINS + 1):
    """Root of the density's integral from first_bin to stop, leaving out each tone's bins.

    The bins next to DC carry the window's spread of the mean and are left out.
    A band that holds no bin once the tones are out raises ValueError.
    """
    if stop <= 0 or stop > frequencies[-1]:
        raise ValueError(f"band edge {stop:g} Hz lies outside the spectrum")
    keep = (np.arange(frequencies.size) >= first_bin) & (frequencies <= stop)
    for tone in tones:
        centre = int(round(tone / step))
        keep[max(centre - TONE_BINS, 0):centre + TONE_BINS + 1] = False
    if not keep.any():
        raise ValueError("no bin left in the band")
    # the bins left out are filled at the mean density of those kept
    inside = (np.arange(frequencies.size) >= first_bin) & (frequencies <= stop)
    return float(np.sqrt(np.mean(density[keep]) * inside.sum() * step))


def inband_noise(bits, rate, band, tone, tone_input):
    """Input-referred noise in band of a +-1 bitstream that converts a sine.

    tone_input is the sine's peak amplitude at the input, and the bitstream's
    own sine amplitude refers its noise to the input. Returns the noise and
    the sine's amplitude in the bitstream, both in the bitstream's units.
    """
    bits = np.asarray(bits, dtype=float)
    if not np.all(np.isin(bits, (-1.0, 1.0))):
        raise ValueError("bits must be +1 or -1")
    if tone_input <= 0:
        raise ValueError("the input sine's amplitude must be positive")
    if not 0 < tone < band:
        raise ValueError("the sine must lie inside the band")
    frequencies, density, step = psd(bits, rate)
    amplitude = tone_amplitude(frequencies, density, step, tone)
    noise = band_noise(frequencies, density, step, band, tones=(tone,))
    if amplitude < 10 * noise * np.sqrt(step / band):
        raise ValueError("the sine is lost in the noise, so the record cannot be referred to the input")
    return {"noise": noise * tone_input / amplitude, "gain": amplitude / tone_input,
            "output_noise": noise}
