import numpy as np
import pytest

from meas import rails

UP, DOWN, PULL = 1e-6, 4e-6, 100e-9


def pulse(time, start):
    return np.where((time >= start) & (time < start + PULL), 1.2, 0.0)


def record(high_shift=0.0, low_shift=0.0, dm_shift=0.0, tau=0.15e-6, points=7001):
    """Output common mode 0.41 V against a 0.40 V reference, pulled to vdd and
    vss, each return ending `shift` volts from where it started."""
    time = np.linspace(0, 7e-6, points)
    cm = np.full(points, 0.41)
    dm = np.zeros(points)
    for start, rail, shift in ((UP, 1.15, high_shift), (DOWN, 0.03, low_shift)):
        held = (time >= start) & (time < start + PULL)
        cm[held] = rail
        after = time >= start + PULL
        decay = np.exp(-(time[after] - start - PULL) / tau)
        cm[after] = cm[after] + shift + (rail - 0.41 - shift) * decay
        dm[after] += dm_shift if start == UP else 0.0
    return {
        "time": time, "out_cm": cm, "out_dm": dm, "in_cm": np.full(points, 0.4),
        "ref_cm": np.full(points, 0.4), "up": pulse(time, UP), "down": pulse(time, DOWN),
    }


def figures(data):
    return rails.return_errors(data, rails.pull_windows(data, 0.6), 2e-6)


def test_windows_are_the_two_pulses():
    windows = rails.pull_windows(record(), 0.6)
    assert windows["high"] == pytest.approx((UP, UP + PULL), abs=2e-9)
    assert windows["low"] == pytest.approx((DOWN, DOWN + PULL), abs=2e-9)


def test_known_return_errors():
    result = figures(record(high_shift=0.004, low_shift=-0.002, dm_shift=0.001))
    assert result["high_cm_error"] == pytest.approx(0.004, abs=2e-5)
    assert result["low_cm_error"] == pytest.approx(-0.002, abs=2e-5)
    assert result["high_dm_error"] == pytest.approx(0.001, abs=1e-6)
    assert result["high_cm_settled"] == pytest.approx(0.01, abs=1e-6)
    assert result["high_reached"] == pytest.approx(1.15, abs=1e-3)
    assert result["low_reached"] == pytest.approx(0.03, abs=5e-3)


def test_slow_return_is_seen():
    result = figures(record(tau=1e-6))
    assert result["high_cm_error"] == pytest.approx(0.74 * np.exp(-2), rel=0.02)


def test_worst_error_in_both_orders():
    assert figures(record(high_shift=0.008, low_shift=-0.003))["worst_error"] == pytest.approx(0.008, abs=2e-5)
    assert figures(record(high_shift=0.003, low_shift=0.008))["worst_error"] == pytest.approx(0.008, abs=2e-5)
    assert figures(record(high_shift=0.003, low_shift=-0.008))["worst_error"] == pytest.approx(0.008, abs=2e-5)
    assert figures(record(high_shift=-0.008))["worst_error"] == pytest.approx(0.008, abs=2e-5)


def test_a_second_state_fails_by_far():
    stuck = record(high_shift=0.67)
    assert figures(stuck)["worst_error"] > 0.6


def test_missing_or_short_records_fail():
    incomplete = record()
    del incomplete["ref_cm"]
    with pytest.raises(ValueError):
        figures(incomplete)
    short = {name: values[:4000] for name, values in record().items()}
    with pytest.raises(ValueError):
        figures(short)
    no_pull = record()
    no_pull["down"] = np.zeros_like(no_pull["down"])
    with pytest.raises(ValueError):
        rails.pull_windows(no_pull, 0.6)
