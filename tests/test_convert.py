import numpy as np
import pytest

from meas import convert


def square(t, period, delay, width, high=1.2):
    return np.where(((t - delay) % period) < width, high, 0.0) * (t >= delay)


def record(pattern, valid_at=2e-6):
    period = 390.625e-9
    t = np.arange(0, 60e-6, 1e-9)
    ph2 = square(t, period, 2e-9, 188e-9)
    valid = np.where(t > valid_at, 1.2, 0.0)
    index = np.floor(t / period).astype(int)
    bs = np.where(np.resize(pattern, index.max() + 1)[index] > 0, 1.2, 0.0)
    return t, bs, ph2, valid


def test_strobe_bits_reads_the_pattern_after_valid():
    t, bs, ph2, valid = record([1, 1, -1, 1])
    bits, start, stop = convert.strobe_bits(t, bs, ph2, valid, 0.6, 128)
    first = int(2e-6 // 390.625e-9)  # ph2 of the period holding the valid edge ends after it
    assert bits[:8] == pytest.approx(np.resize([1, 1, -1, 1], first + 8)[first:])
    assert start == pytest.approx(2e-6, abs=2e-9)
    assert stop > start


def test_strobe_bits_refuses_a_short_or_undecided_record():
    t, bs, ph2, valid = record([1, -1])
    with pytest.raises(ValueError):
        convert.strobe_bits(t, bs, ph2, valid, 0.6, 200)
    with pytest.raises(ValueError):
        convert.strobe_bits(t, bs, ph2, np.zeros_like(t), 0.6, 10)
    with pytest.raises(ValueError):
        convert.strobe_bits(t, np.full_like(t, 0.6), ph2, valid, 0.6, 10)


def test_error_pct_is_a_magnitude_and_catches_a_factor_of_two():
    assert convert.error_pct(40.4, 40.0) == pytest.approx(1.0)
    assert convert.error_pct(-39.6, -40.0) == pytest.approx(1.0)
    assert convert.error_pct(20.0, 40.0) == pytest.approx(50.0)
    assert convert.error_pct(-40.0, 40.0) == pytest.approx(200.0)
    with pytest.raises(ValueError):
        convert.error_pct(1.0, 0.0)


@pytest.mark.parametrize("low_side", ["outp", "outn"])
def test_side_extremes_keep_each_side(low_side):
    high_side = "outn" if low_side == "outp" else "outp"
    figures = convert.side_extremes({low_side: [0.3, 0.1, 0.5], high_side: [0.35, 0.7, 0.2]})
    assert figures[f"{low_side}_min_v"] == 0.1
    assert figures[f"{low_side}_max_v"] == 0.5
    assert figures[f"{high_side}_min_v"] == 0.2
    assert figures[f"{high_side}_max_v"] == 0.7
    with pytest.raises(ValueError):
        convert.side_extremes({"outp": []})


def test_window_mean_of_a_ramp():
    t = np.linspace(0, 10, 101)
    assert convert.window_mean(t, 2 * t, 2, 6) == pytest.approx(8.0)
    with pytest.raises(ValueError):
        convert.window_mean(t, t, 5, 11)


# INCREMENTAL DECODE
def ideal_loop(u, count, gains=(0.2, 0.4), reference=0.8):
    c1, c2 = gains
    x1 = x2 = 0.0
    bits, first, second = [], [], []
    for _ in range(count):
        bit = 1.0 if u + 10 * x1 + 12.5 * x2 > 0 else -1.0
        bits.append(bit)
        first.append(x1)
        second.append(x2)
        x1, x2 = x1 + c1 * (u - bit * reference), x2 + c2 * x1
    return np.array(bits), np.array(first), np.array(second)


@pytest.mark.parametrize("u", [0.4123, -0.3717, 0.0893])
def test_state_decode_recovers_the_input_of_an_ideal_loop(u):
    bits, first, second = ideal_loop(u, 200)
    window = bits[30:157]
    decoded = convert.state_decode(window, second[30:159], (0.2, 0.4), 0.8, 64)
    assert decoded == pytest.approx(u, abs=1e-12)
    # the sinc2 of the bits alone carries the decoder's error
    assert abs(0.8 * convert.sinc2_mean(window, 64) - u) > 1e-6


def test_state_decode_needs_the_right_gains_and_lengths():
    bits, first, second = ideal_loop(0.4123, 200)
    window = bits[30:157]
    halved = convert.state_decode(window, second[30:159], (0.2, 0.2), 0.8, 64)
    assert halved != pytest.approx(0.4123, abs=1e-6)
    with pytest.raises(ValueError):
        convert.state_decode(window, second[30:158], (0.2, 0.4), 0.8, 64)
    with pytest.raises(ValueError):
        convert.state_decode(window[1:], second[30:159], (0.2, 0.4), 0.8, 64)
    with pytest.raises(ValueError):
        convert.state_decode(window, second[30:159], (0.2, -0.4), 0.8, 64)
    with pytest.raises(ValueError):
        convert.state_decode(np.where(window > 0, 1.0, 0.0), second[30:159], (0.2, 0.4), 0.8, 64)


def test_sinc2_mean_weights_the_middle():
    values = np.zeros(127)
    values[63] = 1.0
    assert convert.sinc2_mean(values, 64) == pytest.approx(64 / 4096)
    assert convert.sinc2_mean(np.r_[5.0, np.full(127, 2.0)], 64) == pytest.approx(2.0)
    with pytest.raises(ValueError):
        convert.sinc2_mean(np.ones(126), 64)


def test_held_before_bits_reads_ahead_of_each_ph2_pulse():
    t, bs, ph2, valid = record([1, -1])
    held = convert.held_before_bits(t, {"time": t, "bs": bs}, ph2, valid, 0.6, 4, extra=2)
    period = 390.625e-9
    first = int(2e-6 // period)
    expected = (np.arange(first, first + 6)) * period + 2e-9 - 9e-9
    assert held["time"] == pytest.approx(expected, abs=1.5e-9)
    with pytest.raises(ValueError):
        convert.held_before_bits(t, {"time": t}, ph2, valid, 0.6, 140, extra=10)
    with pytest.raises(ValueError):
        convert.held_before_bits(t, {"time": t}, ph2, np.zeros_like(t), 0.6, 4)


def integrator_steps(ratio, leak, count=40, seed=3):
    """Charge record of an integrator whose sample weighs ratio / 0.8 of its DAC."""
    generator = np.random.default_rng(seed)
    sample = 0.4 + 0.01 * generator.standard_normal(count)
    bits = np.where(generator.random(count) < 0.75, 1.0, -1.0)
    chop = np.resize([1.0, -1.0], count)
    state = np.zeros(count)
    charge = np.zeros(count + 1)
    x = 0.0
    for k in range(count):
        state[k] = x
        step = 0.18 * (ratio * sample[k] - 0.8 * bits[k]) - leak * (1 + 0.02 * chop[k]) * x
        x += step
        charge[k + 1] = charge[k] - step
    return sample, bits, state, charge, chop


@pytest.mark.parametrize("ratio", [0.997, 1.0, 0.5])
def test_charge_ratio_finds_the_sample_weight(ratio):
    found, leak = convert.charge_ratio(*integrator_steps(ratio, 0.15))
    assert found == pytest.approx(ratio, abs=1e-9)
    assert leak == pytest.approx(0.15, abs=1e-9)


def test_charge_ratio_sign_follows_the_dac():
    sample, bits, state, charge, chop = integrator_steps(1.0, 0.15)
    found, _ = convert.charge_ratio(sample, -bits, state, charge, chop)
    assert found < 0


def test_charge_ratio_refuses_short_or_garbled_input():
    sample, bits, state, charge, chop = integrator_steps(1.0, 0.15)
    with pytest.raises(ValueError):
        convert.charge_ratio(sample, bits, state, charge[:-1], chop)
    with pytest.raises(ValueError):
        convert.charge_ratio(sample[:5], bits[:5], state[:5], charge[:6], chop[:5])
    with pytest.raises(ValueError):
        convert.charge_ratio(sample, np.ones_like(bits), state, charge, chop)
    with pytest.raises(ValueError):
        convert.charge_ratio(sample, bits * 0.5, state, charge, chop)
