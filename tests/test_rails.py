import numpy as np
import pytest

from meas import rails


def record(high_out, low_out, vcm=0.4, points=200):
    time = np.linspace(0, 200e-6, points)
    decay = np.exp(-time / 20e-6)
    return {
        "time": time,
        "high_out": high_out + (1.2 - high_out) * decay,
        "high_in": high_out + 0.01 + (1.2 - high_out) * decay,
        "high_vcm": np.full(points, vcm),
        "low_out": low_out - low_out * decay,
        "low_in": low_out - 0.002 - low_out * decay,
        "low_vcm": np.full(points, vcm),
    }


def test_final_errors_read_the_settled_ends():
    figures = rails.final_errors(record(0.43, 0.41))
    assert figures["high_error"] == pytest.approx(0.03, abs=1e-4)
    assert figures["low_error"] == pytest.approx(0.01, abs=1e-4)
    assert figures["high_input_offset"] == pytest.approx(0.01, abs=1e-4)
    assert figures["low_input_offset"] == pytest.approx(-0.002, abs=1e-4)
    assert figures["start_difference"] == pytest.approx(0.02, abs=1e-4)


def test_final_errors_keep_the_sign_in_both_orders():
    assert rails.final_errors(record(0.38, 0.42))["start_difference"] == pytest.approx(-0.04, abs=1e-4)
    assert rails.final_errors(record(0.42, 0.38))["start_difference"] == pytest.approx(0.04, abs=1e-4)


def test_final_errors_fail_on_a_missing_vector_or_short_record():
    incomplete = record(0.4, 0.4)
    del incomplete["low_in"]
    with pytest.raises(ValueError):
        rails.final_errors(incomplete)
    with pytest.raises(ValueError):
        rails.final_errors(record(0.4, 0.4, points=5))


def test_drift_sees_a_record_still_moving():
    moving = record(0.4, 0.4, points=2001)
    assert abs(rails.drift(moving, "high_in")) < 1e-3
    moving["high_in"] = moving["high_in"] + np.linspace(0, 0.05, moving["time"].size)
    assert rails.drift(moving, "high_in") == pytest.approx(0.05 * 0.05, rel=0.1)
