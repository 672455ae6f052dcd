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
