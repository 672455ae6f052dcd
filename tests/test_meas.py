import numpy as np
import pytest

from meas import chop, edges, loop, settle, sinc, waves


# WAVES
def write_record(path, text):
    path.write_text(text)
    return path


def test_load_reads_named_columns(tmp_path):
    path = write_record(tmp_path / "r.txt", " time v(a) v(b)\n0 1 2\n1e-9 3 4\n2e-9 5 -6\n")
    record = waves.load(path)
    assert list(record) == ["time", "v(a)", "v(b)"]
    assert record["v(b)"][2] == -6
    assert record["time"][1] == pytest.approx(1e-9)


def test_load_fails_on_missing_file(tmp_path):
    with pytest.raises(ValueError):
        waves.load(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", [
    "time v(a)\n0 1\n1 2 3\n2 3\n",        # short of a name
    "time v(a)\n0 1\n1 nan\n2 3\n",        # not finite
    "time v(a)\n0 1\n1 x\n2 3\n",          # not a number
    "0 1\n1 2\n2 3\n",                     # no header
    "time v(a)\n0 1\n",                    # one row
    "time v(a)\n0 1\n2 2\n1 3\n",          # time runs back
])
def test_load_fails_on_garbled_record(tmp_path, text):
    with pytest.raises(ValueError):
        waves.load(write_record(tmp_path / "r.txt", text))


def test_column_names_what_is_missing():
    with pytest.raises(ValueError, match="v\\(c\\)"):
        waves.column({"time": np.zeros(3)}, "v(c)")


# EDGES
def test_crossings_of_a_sine():
    t = np.linspace(0.1e-6, 3e-6, 29001)
    v = 0.6 + 0.5 * np.sin(2 * np.pi * 1e6 * t)
    rise = edges.crossings(t, v, 0.6, "rise")
    fall = edges.crossings(t, v, 0.6, "fall")
    assert rise == pytest.approx([1e-6, 2e-6], abs=1e-12)
    assert fall == pytest.approx([0.5e-6, 1.5e-6, 2.5e-6], abs=1e-12)


def test_crossings_rejects_unknown_edge():
    with pytest.raises(ValueError):
        edges.crossings([0, 1], [0, 1], 0.5, "both")


def test_sample_at_interpolates_and_refuses_outside():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 2.0, -2.0])
    assert edges.sample_at(t, v, [0.5, 1.5]) == pytest.approx([1.0, 0.0])
    with pytest.raises(ValueError):
        edges.sample_at(t, v, [2.5])


# CHOP PERIOD MEANS
def test_period_means_remove_chopping_and_keep_the_ramp():
    period = 781.25e-9
    t = np.linspace(0, 8 * period, 80001)
    clock = np.where((t % period) < period / 2, 1.2, 0.0)
    square = np.where(clock > 0.6, 0.3, -0.3)
    ramp = 1e5 * t
    ends, means = chop.period_means(t, 0.2 + square + ramp, clock, 0.6)
    assert ends.size == 7
    assert means == pytest.approx(0.2 + 1e5 * (ends - period / 2), abs=1e-4)


def test_period_means_needs_two_edges():
    t = np.linspace(0, 1, 100)
    with pytest.raises(ValueError):
        chop.period_means(t, t, np.zeros_like(t), 0.6)


# SETTLING
@pytest.mark.parametrize("final", [1.0, -0.4])
def test_settle_time_of_an_exponential(final):
    tau = 1e-6
    times = np.arange(0, 20e-6, 10e-9)
    values = final * (1 - np.exp(-times / tau))
    expected = tau * np.log(1 / 0.005)
    assert settle.settle_time(times, values, 0.005) == pytest.approx(expected, abs=20e-9)
    assert settle.settle_time(times, values, 0.005, final=final) == pytest.approx(expected, abs=20e-9)


def test_settle_time_sees_a_late_excursion():
    times = np.arange(0, 100.0)
    values = np.ones(100)
    values[40] = 1.02
    assert settle.settle_time(times, values, 0.005) == 41.0


def test_settle_time_refuses_a_record_that_never_settles():
    times = np.arange(0, 100.0)
    with pytest.raises(ValueError):
        settle.settle_time(times, np.sin(times), 0.005)
    with pytest.raises(ValueError):
        settle.settle_time(times[:4], times[:4], 0.005)


# LOOP MARGIN
def two_pole(freq, gain, pole1, pole2):
    s = 1j * freq
    return gain / ((1 + s / pole1) * (1 + s / pole2))


def reference_margin(gain, pole1, pole2):
    # bisection on |T| = 1, then the phase of each pole
    low, high = pole1, 1e12
    for _ in range(200):
        middle = np.sqrt(low * high)
        if abs(two_pole(middle, gain, pole1, pole2)) > 1:
            low = middle
        else:
            high = middle
    return 180 - np.degrees(np.arctan(low / pole1) + np.arctan(low / pole2)), low


@pytest.mark.parametrize("pole2", [20e6, 80e6])
def test_phase_margin_of_two_poles(pole2):
    freq = np.logspace(2, 10, 801)
    response = two_pole(freq, 3e4, 1e3, pole2)
    margin, unity = loop.phase_margin(freq, response.real, response.imag)
    expected_margin, expected_unity = reference_margin(3e4, 1e3, pole2)
    assert margin == pytest.approx(expected_margin, abs=0.3)
    assert unity == pytest.approx(expected_unity, rel=0.01)


def test_phase_margin_refuses_positive_feedback_and_no_crossing():
    freq = np.logspace(2, 8, 61)
    response = two_pole(freq, 3e4, 1e3, 20e6)
    with pytest.raises(ValueError):
        loop.phase_margin(freq, -response.real, -response.imag)
    high = two_pole(freq, 3e9, 1e3, 1e12)
    with pytest.raises(ValueError):
        loop.phase_margin(freq, high.real, high.imag)


# SINC2
@pytest.mark.parametrize("pattern, expected", [([1, 1, -1], 1 / 3), ([-1, -1, 1], -1 / 3), ([1, -1, 1, 1], 0.5)])
def test_sinc2_decodes_a_density(pattern, expected):
    bits = np.resize(pattern, 128)
    assert sinc.sinc2(bits, 64) == pytest.approx(expected, abs=2e-3)


def test_sinc2_uses_the_last_window():
    bits = np.concatenate([-np.ones(200), np.ones(127)])
    assert sinc.sinc2(bits, 64) == 1.0


def test_sinc2_refuses_short_or_garbled_input():
    with pytest.raises(ValueError):
        sinc.sinc2(np.ones(100), 64)
    with pytest.raises(ValueError):
        sinc.sinc2(np.resize([1, 0], 128), 64)


@pytest.mark.parametrize("edge, expected", [("fall", 0.3), ("rise", -0.3)])
def test_mean_before_edges_reads_the_held_half(edge, expected):
    period = 390.625e-9
    t = np.arange(0, 20e-6, 0.5e-9)
    clock = np.where((t % period) < period / 2, 1.2, 0.0)
    # high half holds +0.3, low half -0.3, with a kick just after each edge
    value = np.where(clock > 0.6, 0.3, -0.3)
    value = value + np.where((t % (period / 2)) < 2e-9, 0.5, 0.0)
    mean = edges.mean_before_edges(t, value, clock, 0.6, edge, 5e-9, 2e-6)
    assert mean == pytest.approx(expected, abs=1e-9)


def test_mean_before_edges_needs_enough_edges():
    t = np.linspace(0, 1e-6, 1001)
    clock = np.where(t < 0.5e-6, 1.2, 0.0)
    with pytest.raises(ValueError):
        edges.mean_before_edges(t, t, clock, 0.6, "fall", 1e-9, 0.0)


# LEAK
from meas import leak


def test_mean_current_of_a_pulse_train():
    time = np.linspace(0, 10e-6, 10001)
    current = np.where((time % 1e-6) < 0.25e-6, 4e-9, 0.0)
    assert leak.mean_current(time, current, 2e-6, 6e-6) == pytest.approx(1e-9, rel=1e-2)


def test_mean_current_refuses_window_outside():
    with pytest.raises(ValueError):
        leak.mean_current([0, 1e-6], [1, 1], 0, 2e-6)


def path_currents(conductance, injected, swing=0.1, period=781.25e-9):
    # into each held source: the path draws from the high top, injects everywhere
    injection = injected / period
    return (-conductance * swing + injection, conductance * swing + injection,
            conductance * swing, -conductance * swing)


def test_path_figures_separate_leak_from_injection():
    figures = leak.path_figures(*path_currents(6e-9, -0.05e-15), 0.1, 781.25e-9)
    assert figures["leak"] == pytest.approx(6e-9)
    assert figures["charge"] == pytest.approx(-0.05e-15)
    assert figures["shift"] == pytest.approx(-0.05e-15 / (6e-9 * 781.25e-9))


def test_path_figures_sign_follows_injection():
    high = leak.path_figures(*path_currents(5e-9, 0.1e-15), 0.1, 781.25e-9)
    low = leak.path_figures(*path_currents(5e-9, -0.1e-15), 0.1, 781.25e-9)
    assert high["shift"] > 0 > low["shift"]
    assert high["leak"] == pytest.approx(low["leak"])


@pytest.mark.parametrize("values", [
    (1e-9, -1e-9, -1e-9, 1e-9, 0.1, 781e-9),          # backwards
    (float("nan"), 1e-9, 1e-9, -1e-9, 0.1, 781e-9),   # missing
    (-1e-9, 1e-9, 1e-9, -1e-9, 0.0, 781e-9),          # no swing
])
def test_path_figures_refuse_bad_input(values):
    with pytest.raises(ValueError):
        leak.path_figures(*values)


def test_subckt_nodes_lists_internal_nodes():
    text = (".subckt seg vdd vss a b c cb\nXMN n0 c a vss sg13_lv_nmos w=1u l=0.13u\n"
            "XR1 n0 n1 vss rhigh w=2u l=20u\nXR2 n1 b vss rhigh w=2u l=20u\n.ends\n")
    ports, nodes = leak.subckt_nodes(text, "seg")
    assert ports == ["vdd", "vss", "a", "b", "c", "cb"]
    assert nodes == ["n0", "n1"]


def test_subckt_nodes_fails_without_subckt():
    with pytest.raises(ValueError):
        leak.subckt_nodes(".subckt other a b\n.ends\n", "seg")


def test_common_mode_gap_at_release():
    time = np.linspace(0, 10e-6, 1001)
    ramp = 0.4 * time / 10e-6
    gap = settle.common_mode_gap(time, ramp + 0.01, ramp - 0.03, ramp + 0.2, ramp - 0.2, 5e-6)
    assert gap == pytest.approx(-0.01)
    swapped = settle.common_mode_gap(time, ramp + 0.2, ramp - 0.2, ramp + 0.01, ramp - 0.03, 5e-6)
    assert swapped == pytest.approx(0.01)


def test_common_mode_gap_refuses_release_outside():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError):
        settle.common_mode_gap(time, time, time, time, time, 2e-6)


def test_settled_value_averages_the_last_periods():
    ends = np.arange(1, 257) * 0.78125e-6
    means = np.where(np.arange(256) < 240, 0.0, 0.5)
    assert settle.settled_value(ends, means, 200e-6) == pytest.approx(0.5)
    assert settle.settled_value(ends, means, 200e-6, periods=32) == pytest.approx(0.25)


def test_settled_value_refuses_a_short_or_garbled_record():
    ends = np.arange(1, 257) * 0.78125e-6
    with pytest.raises(ValueError):
        settle.settled_value(ends[:40], np.ones(40), 200e-6)
    with pytest.raises(ValueError):
        settle.settled_value(ends, np.ones(255), 200e-6)
    garbled = np.ones(256)
    garbled[-3] = np.nan
    with pytest.raises(ValueError):
        settle.settled_value(ends, garbled, 200e-6)


def test_a_slow_tail_moves_the_settle_time():
    # 2% more with a 67 us time constant: the last quarter of 32 us calls it
    # settled within 10 us, the 200 us value near 80 us
    ends = np.arange(1, 257) * 0.78125e-6
    means = 0.5 * (1 - 0.02 * np.exp(-ends / 67e-6))
    early = means[ends <= 32e-6]
    assert settle.settle_time(ends[:early.size], early, 0.005) < 10e-6
    final = settle.settled_value(ends, means, 200e-6)
    late = settle.settle_time(ends, means, 0.005, final=final)
    assert late == pytest.approx(80e-6, abs=2e-6)


@pytest.mark.parametrize("record_us", [float("200"), float("200.0"), 200])
def test_record_final_takes_a_200_us_record_as_long(record_us):
    # 200 * 1e-6 falls short of 200e-6, so the length must compare in us
    ends = np.arange(1, 257) * 0.78125e-6
    means = 0.5 * (1 - 0.02 * np.exp(-ends / 67e-6))
    final, error = settle.record_final(ends, means, record_us)
    assert final == pytest.approx(means[-16:].mean(), rel=1e-12)
    early = means[ends <= 32e-6][-10:].mean()
    assert error == pytest.approx((early - final) / final * 100, rel=1e-9)
    assert -1.3 < error < -1.1


def test_record_final_of_a_short_record_is_the_early_estimate():
    ends = np.arange(1, 43) * 0.78125e-6
    means = np.where(ends < 20e-6, 0.4, 0.6)
    final, error = settle.record_final(ends, means, 32)
    assert final == pytest.approx(0.6)
    assert error is None


def test_record_final_refuses_a_short_or_garbled_long_record():
    ends = np.arange(1, 257) * 0.78125e-6
    with pytest.raises(ValueError):
        settle.record_final(ends[:128], np.ones(128), 200)
    garbled = np.ones(256)
    garbled[-2] = np.nan
    with pytest.raises(ValueError):
        settle.record_final(ends, garbled, 200)
    with pytest.raises(ValueError):
        settle.record_final(ends[:5], np.ones(5), 32)
