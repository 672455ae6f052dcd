from pathlib import Path

import numpy as np
import pytest

from meas import loop

CASES = Path(__file__).parent / "cases"


def two_pole(freq, gain, pole1, pole2):
    s = 1j * freq
    return gain / ((1 + s / pole1) * (1 + s / pole2))


def split(whole, voltage_ratio):
    """A current return ratio that, with voltage_ratio, makes the loop gain whole."""
    return 1 / (1 / (1 + whole) - 1 / (1 + voltage_ratio)) - 1


# READER
def test_load_complex_pairs_columns():
    freq, vectors = loop.load_complex(CASES / "loop_complex.dat")
    assert freq[1] == pytest.approx(1e4)
    assert vectors["v(a)"][0] == pytest.approx(2 - 1j)
    assert vectors["i(vp)"][1] == pytest.approx(-0.4 + 0.1j)


@pytest.mark.parametrize("text", [
    " frequency v(a) v(b)\n1 1 0\n2 1 0\n3 1 0\n",      # names not in pairs
    " frequency v(a) v(a)\n1 1 0\n2 1\n3 1 0\n",        # short row
    " frequency v(a) v(a)\n1 1 0\n2 nan 0\n3 1 0\n",    # not finite
    " frequency v(a) v(a)\n3 1 0\n2 1 0\n1 1 0\n",      # falling scale
])
def test_load_complex_fails_on_garbled_record(tmp_path, text):
    path = tmp_path / "r.dat"
    path.write_text(text)
    with pytest.raises(ValueError):
        loop.load_complex(path)


def test_load_complex_fails_on_missing_file(tmp_path):
    with pytest.raises(ValueError):
        loop.load_complex(tmp_path / "absent.dat")


# DOUBLE INJECTION
def test_middlebrook_recovers_the_loop_gain():
    freq = np.logspace(2, 9, 141)
    whole = two_pole(freq, 1e3, 1e4, 3e7)
    voltage = whole * (1.3 - 0.2j)
    current = split(whole, voltage)
    assert np.allclose(loop.middlebrook(voltage, current), whole, rtol=1e-9)
    assert np.allclose(loop.middlebrook(current, voltage), whole, rtol=1e-9)


def test_middlebrook_keeps_the_margin_and_its_sign():
    freq = np.logspace(2, 10, 801)
    whole = two_pole(freq, 3e4, 1e3, 20e6)
    voltage = whole * 1.5
    gain = loop.middlebrook(voltage, split(whole, voltage))
    margin, _ = loop.phase_margin(freq, gain.real, gain.imag)
    reference, _ = loop.phase_margin(freq, whole.real, whole.imag)
    assert margin == pytest.approx(reference, abs=0.01)
    with pytest.raises(ValueError):
        loop.phase_margin(freq, -gain.real, -gain.imag)


def test_current_ratio_inverts_the_probe_current():
    ratio = np.array([10.0, -3.0 + 2j])
    current = -1 / (1 + ratio)
    assert np.allclose(loop.current_ratio(current), ratio)


# HELD NODE AND FACTORS
def test_held_zeroes_the_node_and_keeps_linearity():
    response = {"a": np.array([2.0 + 1j, 1.0]), "b": np.array([4.0, -2.0])}
    helper = {"a": np.array([1.0, 0.5j]), "b": np.array([1.0, 1.0])}
    result = loop.held(response, helper, "a")
    assert np.allclose(result["a"], 0)
    scale = -response["a"] / helper["a"]
    assert np.allclose(result["b"], response["b"] + scale * helper["b"])


def test_factor_error_is_zero_for_exact_factors_and_sees_a_factor_of_two():
    freq = np.logspace(1, 8, 50)
    gate = two_pole(freq, 50.0, 1e5, 1e7)
    rest = -two_pole(freq, 20.0, 3e4, 1e8)
    whole = (1 + gate) * (1 + rest) - 1
    assert loop.factor_error(whole, gate, rest) == pytest.approx(0, abs=1e-12)
    assert loop.factor_error(whole, gate, 2 * rest) > 0.5
    assert loop.factor_error(whole, 2 * gate, rest) > 0.5
