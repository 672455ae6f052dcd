import numpy as np
import pytest

from meas import convert, held, spectrum

RATE = 2.56e6
SIZE = 2 ** 16


def sine_and_noise(amplitude, density, frequency, seed=3):
    """A sine plus white noise of a one-sided density, in units per root hertz."""
    t = np.arange(SIZE) / RATE
    noise = np.random.default_rng(seed).normal(0, density * np.sqrt(RATE / 2), SIZE)
    return amplitude * np.sin(2 * np.pi * frequency * t + 0.3) + noise


def second_order_bits(amplitude, frequency, size=SIZE):
    """Bits of an ideal second-order loop, NTF (1 - 1/z)^2, converting a sine."""
    first = second = 0.0
    bits = np.empty(size)
    for n in range(size):
        u = amplitude * np.sin(2 * np.pi * frequency * n / RATE)
        bit = 1.0 if second >= 0 else -1.0
        first += u - bit
        second += first - bit
        bits[n] = bit
    return bits


# SPECTRUM
def test_tone_and_white_noise_are_read_at_their_known_values():
    tone = 61 * RATE / SIZE
    frequencies, density, step = spectrum.psd(sine_and_noise(0.2, 1e-5, tone), RATE)
    assert spectrum.tone_amplitude(frequencies, density, step, tone) == pytest.approx(0.2, rel=0.01)
    noise = spectrum.band_noise(frequencies, density, step, 1e4, tones=(tone,))
    assert noise == pytest.approx(1e-5 * np.sqrt(1e4), rel=0.08)


def test_band_noise_follows_the_density_and_the_band():
    tone = 61 * RATE / SIZE
    frequencies, density, step = spectrum.psd(sine_and_noise(0.2, 4e-5, tone), RATE)
    wide = spectrum.band_noise(frequencies, density, step, 4e4, tones=(tone,))
    assert wide == pytest.approx(4e-5 * np.sqrt(4e4), rel=0.05)


def test_a_tone_off_its_bin_keeps_its_amplitude():
    tone = 61.5 * RATE / SIZE
    frequencies, density, step = spectrum.psd(sine_and_noise(0.05, 1e-6, tone), RATE)
    assert spectrum.tone_amplitude(frequencies, density, step, tone) == pytest.approx(0.05, rel=0.01)


def test_spectrum_refuses_a_short_or_broken_record():
    with pytest.raises(ValueError):
        spectrum.psd(np.ones(10), RATE)
    with pytest.raises(ValueError):
        spectrum.psd(np.r_[np.ones(100), np.nan], RATE)
    with pytest.raises(ValueError):
        spectrum.psd(np.ones(100), 0)


def test_bitstream_noise_is_referred_through_its_own_sine():
    tone = 13 * RATE / SIZE
    result = spectrum.inband_noise(second_order_bits(0.25, tone), RATE, 1e4, tone, 0.25)
    assert result["gain"] == pytest.approx(1.0, rel=0.01)
    # An ideal 1-bit second-order loop at OSR 128 leaves about 1e-5 of its
    # reference in the band.
    assert 3e-6 < result["noise"] < 4e-5
    half = spectrum.inband_noise(second_order_bits(0.25, tone), RATE, 1e4, tone, 0.125)
    assert half["noise"] == pytest.approx(result["noise"] / 2)


def test_bitstream_noise_refuses_levels_other_than_bits_and_a_lost_sine():
    with pytest.raises(ValueError):
        spectrum.inband_noise(np.zeros(SIZE), RATE, 1e4, 500.0, 0.1)
    bits = np.resize([1.0, -1.0], SIZE)
    with pytest.raises(ValueError):
        spectrum.inband_noise(bits, RATE, 1e4, 13 * RATE / SIZE, 0.1)
    with pytest.raises(ValueError):
        spectrum.inband_noise(bits, RATE, 1e4, 2e4, 0.1)


# HELD GAIN READING
def test_held_mean_reads_the_values_after_the_start():
    times = np.arange(20) * 1e-6
    values = np.where(times > 9.5e-6, 2.0, -5.0)
    assert held.held_mean(times, values, 9.5e-6) == pytest.approx(2.0)
    assert held.held_mean(times, values[::-1], 9.5e-6) == pytest.approx(-5.0)


def test_held_mean_refuses_too_few_values_or_unequal_arrays():
    times = np.arange(20) * 1e-6
    with pytest.raises(ValueError):
        held.held_mean(times, np.ones(20), 15e-6)
    with pytest.raises(ValueError):
        held.held_mean(times, np.ones(19), 0)
    with pytest.raises(ValueError):
        held.held_mean(times, np.full(20, np.nan), 0)


def test_read_held_refuses_a_garbled_record(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("time_s vout_v\n1e-6 0.4\n2e-6 0.5\n")
    times, values = held.read_held(good)
    assert values[1] == pytest.approx(0.5) and times[0] == pytest.approx(1e-6)
    bad = tmp_path / "bad.txt"
    bad.write_text("time_s vout_v\n1e-6 x\n")
    with pytest.raises(ValueError):
        held.read_held(bad)
    with pytest.raises(ValueError):
        held.read_held(tmp_path / "missing.txt")


def test_strip_capacitance_counts_area_and_edge_of_each_rhigh():
    netlist = """.subckt rseg vdd vss a b c cb
XMN n0 c a vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XR1 n0 n1 vss rhigh w=2u l=100u m=1 b=0
XR2 n1 b vss rhigh w=2u l=0.1m m=2 b=0
.ends
"""
    one = 0.09 * 200 + 0.025 * 204
    assert held.strip_capacitance(netlist) == pytest.approx(3 * one)
    with pytest.raises(ValueError):
        held.strip_capacitance(netlist.replace("rseg", "other"))
    with pytest.raises(ValueError):
        held.strip_capacitance(netlist.replace("rhigh", "rppd"))


# INTEGRATOR FITS
def test_follower_weights_recover_gain_and_leak_in_either_sign():
    rng = np.random.default_rng(5)
    first = rng.uniform(-0.2, 0.2, 40)
    for sign in (1, -1):
        second = [0.1]
        for value in first[:-1]:
            second.append(second[-1] + sign * 0.4 * value - 0.02 * second[-1] + 0.001)
        gain, leak = convert.follower_weights(first, second)
        assert gain == pytest.approx(0.4)
        assert leak == pytest.approx(0.02)


def test_follower_weights_refuse_short_or_unequal_records():
    with pytest.raises(ValueError):
        convert.follower_weights(np.ones(5), np.ones(5))
    with pytest.raises(ValueError):
        convert.follower_weights(np.ones(20), np.ones(19))


def test_charge_weights_recover_each_term():
    rng = np.random.default_rng(7)
    steps = 30
    sample = rng.uniform(0.3, 0.5, steps)
    bits = np.resize([1.0, 1.0, 1.0, -1.0], steps)
    chop = np.resize([1.0, -1.0], steps)
    state = rng.uniform(-0.2, 0.2, steps)
    charge = np.r_[0.0, np.cumsum(0.18 * sample - 0.144 * bits + 0.12 * state + 0.01 * chop * state)]
    weights = convert.charge_weights(sample, bits, state, charge, chop)
    assert weights["sample"] == pytest.approx(0.18)
    assert weights["bit"] == pytest.approx(-0.144)
    assert weights["state"] == pytest.approx(0.12)
    assert weights["chop_state"] == pytest.approx(0.01)
