from pathlib import Path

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


# SEQUENCER TESTBENCH
TESTBENCH_LOG = (Path(__file__).parent / "cases/sequencer_tb.log").read_text()
SUMMARY_LINE = next(line for line in TESTBENCH_LOG.splitlines()
                    if line.startswith("sequencer testbench finished"))


def decode_line(input_mv):
    return next(line for line in TESTBENCH_LOG.splitlines()
                if line.startswith("decode ") and f"input {input_mv:.3f} mV," in line)


def test_testbench_log_gives_its_known_answer():
    figures = logic.testbench_summary(TESTBENCH_LOG)
    assert figures["checks"] == 623
    assert figures["failures"] == 0
    assert figures["worst_valid_us"] == pytest.approx(19.5312)
    assert figures["worst_phase_ns"] == pytest.approx(198.003)
    assert figures["decoded"] == pytest.approx(
        {40.0: 39.9219, -40.0: -39.9219, 0.0: -0.0391, 50.0: 49.8047, -50.0: -49.8438})


def test_testbench_failures_are_counted():
    failing = TESTBENCH_LOG.replace(SUMMARY_LINE, SUMMARY_LINE.replace("failures=0", "failures=2"))
    failing = ("FAIL dut: phase 0.000: valid rises at cycle 50 (1 changes, last at 55666.800 ns, cycle 51, now 1)\n"
               "FAIL held enable: bs and valid unknown while vdd is out of range (known at 0.011 ns)\n"
               + failing)
    assert logic.testbench_summary(failing)["failures"] == 2


def test_testbench_fail_lines_must_match_the_count():
    shown = "FAIL dut: 0 mV: decoded within 0.400 mV (0.7812 mV)\n"
    with pytest.raises(ValueError):
        logic.testbench_summary(shown + TESTBENCH_LOG)
    with pytest.raises(ValueError):
        logic.testbench_summary(TESTBENCH_LOG.replace("failures=0", "failures=1"))


def test_testbench_log_without_a_clean_summary_raises():
    with pytest.raises(ValueError):
        logic.testbench_summary(TESTBENCH_LOG.replace(SUMMARY_LINE, ""))
    with pytest.raises(ValueError):
        logic.testbench_summary(TESTBENCH_LOG + SUMMARY_LINE + "\n")
    with pytest.raises(ValueError):
        logic.testbench_summary(TESTBENCH_LOG.replace("failures=0", "failures=x"))
    with pytest.raises(ValueError):
        logic.testbench_summary(TESTBENCH_LOG.replace(" worst_phase_ns=198.003", ""))
    with pytest.raises(ValueError):
        logic.testbench_summary(TESTBENCH_LOG.replace("checks=623", "checks=0"))
    with pytest.raises(ValueError):
        logic.testbench_summary("")


def test_testbench_time_out_raises():
    with pytest.raises(ValueError):
        logic.testbench_summary("sequencer testbench time-out at 3000000.000 ns\n" + TESTBENCH_LOG)


def test_testbench_decode_must_follow_from_its_bits():
    line = decode_line(40.0)
    bits = line.split("bits ")[1]
    flipped = bits[:64] + ("0" if bits[64] == "1" else "1") + bits[65:]
    with pytest.raises(ValueError):
        logic.testbench_summary(TESTBENCH_LOG.replace(bits, flipped))
    with pytest.raises(ValueError):
        logic.testbench_summary(TESTBENCH_LOG.replace("decoded 39.9219 mV", "decoded -39.9219 mV"))
    with pytest.raises(ValueError):
        logic.testbench_summary(TESTBENCH_LOG.replace(bits, bits[:-1]))


def test_testbench_decodes_of_40_and_0_mv_are_needed():
    for input_mv in (40.0, -40.0, 0.0):
        with pytest.raises(ValueError):
            logic.testbench_summary(TESTBENCH_LOG.replace(decode_line(input_mv), ""))
    garbled = decode_line(0.0).replace("decoded -0.0391 mV", "decoded about zero")
    with pytest.raises(ValueError):
        logic.testbench_summary(TESTBENCH_LOG.replace(decode_line(0.0), garbled))


def test_testbench_unknown_bits_need_a_failure():
    line = decode_line(-40.0)
    unknown = line[:-1] + "x"
    with pytest.raises(ValueError):
        logic.testbench_summary(TESTBENCH_LOG.replace(line, unknown))
    counted = TESTBENCH_LOG.replace(line, unknown).replace(
        SUMMARY_LINE, SUMMARY_LINE.replace("failures=0", "failures=1"))
    counted = "FAIL dut: -40 mV: 128 known bits with valid high (128 bits, 1 unknown)\n" + counted
    assert logic.testbench_summary(counted)["decoded"][-40.0] == pytest.approx(-39.9219)
