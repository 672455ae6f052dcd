import math
import re

VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
COMPLETE = "[INFO DRT-0198] Complete detail routing."
SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$")
CORNER = re.compile(r"^sequencer timing at corner (\S+)\s*$")


def route_violations(text):
    """Violations left by OpenROAD's detailed router, from its log.

    The last iteration's count is the result. A log whose routing did not
    complete, or that has no count, raises ValueError.
    """
    counts = []
    complete = False
    for line in text.splitlines():
        match = VIOLATIONS.match(line)
        if match:
            counts.append(int(match.group(1)))
            complete = False
        elif line.startswith("[INFO DRT-0199]"):
            raise ValueError(f"unparsed violation count: {line!r}")
        elif line.strip() == COMPLETE:
            complete = True
    if not counts:
        raise ValueError("no violation count in the detailed routing log")
    if not complete:
        raise ValueError("detailed routing did not complete after its last count")
    return counts[-1]


def worst_slacks(text, corner):
    """Setup and hold worst slack in ns from flow/sequencer_sta.tcl's output.

    The report must name the corner asked for and give each slack exactly
    once as a finite number, or ValueError is raised.
    """
    corners = [match.group(1) for match in map(CORNER.match, text.splitlines()) if match]
    if corners != [corner]:
        raise ValueError(f"report is for corners {corners}, expected [{corner!r}]")

    slacks = {"max": [], "min": []}
    for line in text.splitlines():
        if not line.startswith("worst slack"):
            continue
        match = SLACK.match(line)
        if not match:
            raise ValueError(f"unparsed slack line: {line!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise ValueError(f"slack is not a number: {line!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"slack is not finite, nothing is constrained: {line!r}")
        slacks[match.group(1)].append(value)
    for kind, values in slacks.items():
        if len(values) != 1:
            raise ValueError(f"{len(values)} worst slack {kind} lines, expected one")
    return slacks["max"][0], slacks["min"][0]
