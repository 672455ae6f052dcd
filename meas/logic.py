import re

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
