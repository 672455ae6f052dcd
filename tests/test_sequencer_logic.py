import pytest

from meas import logic

CLEAN = "reset test finished: samples=266417 unknown=0 powerdown=0 wakeups=2\n"

FAILING = """unknown at 2000.510 ns: enable=1 bias_en=0 run=0 cca_reset=1 int_reset=1 valid=x
unknown at 2000.760 ns: enable=1 bias_en=0 run=0 cca_reset=1 int_reset=1 valid=x
not in power-down at 24001.010 ns: bias_en=1 run=1 cca_reset=0 int_reset=0 valid=1
reset test finished: samples=266417 unknown=2 powerdown=1 wakeups=1
"""


def test_counts_of_a_clean_run():
    counts = logic.reset_summary(CLEAN)
    assert counts == {"samples": 266417, "unknown": 0, "powerdown": 0, "wakeups": 2}


def test_counts_of_a_failing_run_keep_their_places():
    counts = logic.reset_summary(FAILING)
    assert counts["unknown"] == 2
    assert counts["powerdown"] == 1
    assert counts["wakeups"] == 1


def test_a_log_without_summary_raises():
    with pytest.raises(ValueError):
        logic.reset_summary("")
    with pytest.raises(ValueError):
        logic.reset_summary("unknown at 1.010 ns: enable=0 bias_en=x\n")


def test_a_garbled_or_repeated_summary_raises():
    with pytest.raises(ValueError):
        logic.reset_summary("reset test finished: samples=266417 unknown=x powerdown=0 wakeups=2\n")
    with pytest.raises(ValueError):
        logic.reset_summary("reset test finished: samples=266417 unknown=0\n")
    with pytest.raises(ValueError):
        logic.reset_summary(CLEAN + CLEAN)


def test_no_samples_raises():
    with pytest.raises(ValueError):
        logic.reset_summary("reset test finished: samples=0 unknown=0 powerdown=0 wakeups=0\n")


def test_failure_lines_that_the_summary_misses_raise():
    shown = "unknown at 1.010 ns: enable=0 bias_en=x run=0 cca_reset=1 int_reset=1 valid=0\n"
    with pytest.raises(ValueError):
        logic.reset_summary(shown + CLEAN)
    with pytest.raises(ValueError):
        logic.reset_summary(CLEAN.replace("unknown=0", "unknown=3"))
