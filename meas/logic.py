import re

from meas import sinc

SUMMARY = re.compile(
    r"^reset test finished: samples=(\d+) unknown=(\d+) powerdown=(\d+) wakeups=(\d+)\s*$")


def reset_summary(text):
    """Counts from the log of benches/sequencer_reset_tb.sv.

    Returns samples, unknown, powerdown and wakeups. A log without exactly
    one summary line, with a garbled one, with no samples, or with failure
    lines that the summary does not count raises ValueError.
    """
    lines = text.splitlines()
    starts = [line for line in lines if line.startswith("reset test finished")]
    if len(starts) != 1:
        raise ValueError(f"{len(starts)} summary lines in the reset test log, expected one")
    match = SUMMARY.match(starts[0])
    if not match:
        raise ValueError(f"unparsed summary line: {starts[0]!r}")
    counts = dict(zip(("samples", "unknown", "powerdown", "wakeups"), map(int, match.groups())))
    if counts["samples"] == 0:
        raise ValueError("the reset test took no samples")

    for prefix, key in (("unknown at ", "unknown"), ("not in power-down at ", "powerdown")):
        shown = sum(line.startswith(prefix) for line in lines)
        if shown > counts[key] or (counts[key] > 0 and shown == 0):
            raise ValueError(f"{shown} lines '{prefix.strip()}' against {key}={counts[key]}")
    return counts


TESTBENCH_SUMMARY = re.compile(
    r"^sequencer testbench finished: checks=(\d+) failures=(\d+) "
    r"worst_valid_us=(\d+\.\d+) worst_phase_ns=(\d+\.\d+)\s*$")
DECODE = re.compile(
    r"^decode (.+): input (-?\d+\.\d+) mV, decoded (-?\d+\.\d+) mV, bits ([01x]+)\s*$")
DECODED_INPUTS_MV = (40.0, -40.0, 0.0)
DECIMATION = 64
MV_PER_UNIT = 0.8 / 10.0 * 1e3  # reference over the CCA gain


def testbench_summary(text):
    """Figures from the log of benches/sequencer_tb.sv.

    Returns checks, failures, worst_valid_us, worst_phase_ns (the enable
    rise of the latest valid, from the chop rise) and decoded, a dict
    from each decoded input in mV to its decoded value in mV. Each decode is
    recomputed from its bits with meas.sinc. A log without exactly one
    summary line, with a garbled one, with no checks, with FAIL lines that do
    not match the failure count, with a time-out, without a decode of +40,
    -40 and 0 mV, or with a decode that its own bits do not give raises
    ValueError.
    """
    lines = text.splitlines()
    if any("time-out" in line for line in lines):
        raise ValueError("the testbench timed out")
    starts = [line for line in lines if line.startswith("sequencer testbench finished")]
    if len(starts) != 1:
        raise ValueError(f"{len(starts)} summary lines in the testbench log, expected one")
    match = TESTBENCH_SUMMARY.match(starts[0])
    if not match:
        raise ValueError(f"unparsed summary line: {starts[0]!r}")
    checks, failures = int(match.group(1)), int(match.group(2))
    if checks == 0:
        raise ValueError("the testbench made no checks")
    if failures > checks:
        raise ValueError(f"{failures} failures of {checks} checks")
    shown = sum(line.startswith("FAIL ") for line in lines)
    if shown != failures:
        raise ValueError(f"{shown} FAIL lines against failures={failures}")

    decoded = {}
    for line in lines:
        if not line.startswith("decode "):
            continue
        found = DECODE.match(line)
        if not found:
            raise ValueError(f"unparsed decode line: {line!r}")
        label, given, value, bits = found.groups()
        given, value = float(given), float(value)
        if given in decoded:
            raise ValueError(f"input {given} mV decoded twice")
        if len(bits) != 2 * DECIMATION:
            raise ValueError(f"decode {label}: {len(bits)} bits, {2 * DECIMATION} expected")
        if "x" in bits:
            if failures == 0:
                raise ValueError(f"decode {label}: unknown bits in a run without failures")
        else:
            levels = [1.0 if bit == "1" else -1.0 for bit in bits]
            again = sinc.sinc2(levels, DECIMATION) * MV_PER_UNIT
            if abs(again - value) > 1e-4:
                raise ValueError(f"decode {label}: the bits give {again:.4f} mV, the log {value:.4f} mV")
        decoded[given] = value
    missing = [given for given in DECODED_INPUTS_MV if given not in decoded]
    if missing:
        raise ValueError(f"no decode of {missing} mV")

    return {"checks": checks, "failures": failures,
            "worst_valid_us": float(match.group(3)), "worst_phase_ns": float(match.group(4)),
            "decoded": decoded}
