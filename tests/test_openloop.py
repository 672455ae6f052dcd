import math

import pytest

from meas import openloop


def test_gain_of_a_known_input():
    assert openloop.gain_db(1e-4) == pytest.approx(20 * math.log10(9999), abs=1e-9)
    assert openloop.gain_db(1 / 10001) == pytest.approx(80.0, abs=1e-9)


def test_half_the_input_is_six_db_more():
    assert openloop.gain_db(0.5e-4) - openloop.gain_db(1e-4) == pytest.approx(6.02, abs=0.01)


def test_least_in_both_orders():
    assert openloop.least({"pos": 86.0, "neg": 81.5}) == (81.5, "neg")
    assert openloop.least({"neg": 86.0, "pos": 81.5}) == (81.5, "pos")


@pytest.mark.parametrize("value", [0, -1e-4, 1.0, 2.0, float("nan"), float("inf"), "abc"])
def test_garbled_input_fails(value):
    with pytest.raises(ValueError):
        openloop.gain_db(value)


def test_least_of_nothing_fails():
    with pytest.raises(ValueError):
        openloop.least({})
