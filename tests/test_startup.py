import numpy as np
import pytest

from meas import startup

EXPECTED = 10e-6


def waking(tau=0.2e-6, final=EXPECTED, enable_at=1e-6, points=3001):
    time = np.linspace(0, 31e-6, points)
    current = np.where(time < enable_at, 1e-11, final * (1 - np.exp(-(time - enable_at) / tau)))
    enable = np.where(time < enable_at, 0.0, 1.2)
    return time, current, enable


def test_start_time_of_a_known_exponential():
    time, current, enable = waking(tau=0.2e-6)
    reference = startup.enable_time(time, enable)
    start = startup.start_time(time, current, EXPECTED, reference)
    assert start == pytest.approx(0.2e-6 * np.log(50), abs=0.02e-6)


def test_start_time_doubles_with_the_time_constant():
    time, current, enable = waking(tau=0.4e-6)
    start = startup.start_time(time, current, EXPECTED, 1e-6)
    assert start == pytest.approx(0.4e-6 * np.log(50), abs=0.02e-6)


def test_a_loop_left_at_zero_never_starts():
    time, current, _ = waking(final=1e-12)
    assert startup.start_time(time, current, EXPECTED, 1e-6) is None
    assert startup.final_error(current, EXPECTED) == pytest.approx(-1.0, abs=1e-6)


def test_a_current_settled_elsewhere_is_not_started():
    # settled on its own final value, 5% high, which the old measure passed
    time, current, _ = waking(final=1.05 * EXPECTED)
    assert startup.start_time(time, current, EXPECTED, 1e-6) is None


def test_overshoot_and_undershoot_read_alike():
    time, current, _ = waking()
    for sign in (1, -1):
        bumped = current.copy()
        bumped[(time > 5e-6) & (time < 6e-6)] *= 1 + sign * 0.05
        start = startup.start_time(time, bumped, EXPECTED, 1e-6)
        assert start == pytest.approx(5e-6, abs=0.02e-6)


def test_final_error_keeps_its_sign():
    assert startup.final_error([0, 13e-6], EXPECTED) == pytest.approx(0.3)
    assert startup.final_error([0, 7e-6], EXPECTED) == pytest.approx(-0.3)


def test_current_sign_does_not_matter():
    time, current, _ = waking()
    assert startup.start_time(time, -current, EXPECTED, 1e-6) == pytest.approx(
        startup.start_time(time, current, EXPECTED, 1e-6))


def test_settled_before_the_ramp_ends_reads_zero():
    time, current, _ = waking(enable_at=0.5e-6)
    assert startup.start_time(time, current, EXPECTED, 20e-6) == 0.0
    assert startup.settle_instant(time, current, EXPECTED) == pytest.approx(
        0.5e-6 + 0.2e-6 * np.log(50), abs=0.02e-6)


def test_enable_time_interpolates_the_half_level():
    time = np.array([0.0, 1e-6, 1.1e-6, 2e-6])
    assert startup.enable_time(time, [0.0, 0.0, 1.2, 1.2]) == pytest.approx(1.05e-6)


@pytest.mark.parametrize("case", ["nan", "short", "unequal", "reference", "expected"])
def test_garbled_inputs_fail(case):
    time, current, _ = waking()
    expected, reference = EXPECTED, 1e-6
    if case == "nan":
        current[100] = np.nan
    elif case == "short":
        time, current = time[:5], current[:5]
    elif case == "unequal":
        current = current[:-1]
    elif case == "reference":
        reference = 40e-6
    else:
        expected = 0.0
    with pytest.raises(ValueError):
        startup.start_time(time, current, expected, reference)


def test_enable_that_never_rises_fails():
    with pytest.raises(ValueError):
        startup.enable_time([0, 1, 2], [0, 0, 0])
    with pytest.raises(ValueError):
        startup.enable_time([0, 1, 2], [1.2, 1.2, 1.2])
