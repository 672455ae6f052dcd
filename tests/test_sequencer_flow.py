from pathlib import Path

import pytest

from meas import flow

CASES = Path(__file__).parent / "cases"
ROUTE = (CASES / "sequencer_route.log").read_text()
STA = (CASES / "sequencer_sta_fast.log").read_text()


def count(value):
    return f"[INFO DRT-0199]   Number of violations = {value}.\n"


DONE = "[INFO DRT-0198] Complete detail routing.\n"


def test_route_log_gives_its_last_count():
    assert flow.route_violations(ROUTE) == 0


def test_the_last_count_wins_in_either_order():
    assert flow.route_violations(count(27) + count(3) + DONE) == 3
    assert flow.route_violations(count(3) + count(27) + DONE) == 27


def test_route_log_without_count_or_end_raises():
    with pytest.raises(ValueError):
        flow.route_violations("")
    with pytest.raises(ValueError):
        flow.route_violations(DONE)
    with pytest.raises(ValueError):
        flow.route_violations(count(0))
    with pytest.raises(ValueError):
        flow.route_violations(DONE + count(0))


def test_garbled_route_count_raises():
    with pytest.raises(ValueError):
        flow.route_violations("[INFO DRT-0199]   Number of violations = many.\n" + DONE)


def test_sta_report_gives_setup_then_hold():
    setup, hold = flow.worst_slacks(STA, "fast")
    assert setup == pytest.approx(186.9028, abs=1e-4)
    assert hold == pytest.approx(0.1310, abs=1e-4)


def test_slack_lines_in_either_order_and_sign():
    text = "sequencer timing at corner slow\nworst slack min -0.2500\nworst slack max 3.5000\n"
    assert flow.worst_slacks(text, "slow") == (3.5, -0.25)
    text = "sequencer timing at corner slow\nworst slack max -3.5000\nworst slack min 0.2500\n"
    assert flow.worst_slacks(text, "slow") == (-3.5, 0.25)


def test_report_of_another_corner_raises():
    with pytest.raises(ValueError):
        flow.worst_slacks(STA, "slow")
    with pytest.raises(ValueError):
        flow.worst_slacks(STA.replace("sequencer timing at corner fast\n", ""), "fast")


def test_missing_repeated_or_infinite_slack_raises():
    lines = STA.splitlines(keepends=True)
    without_hold = "".join(line for line in lines if not line.startswith("worst slack min"))
    with pytest.raises(ValueError):
        flow.worst_slacks(without_hold, "fast")
    with pytest.raises(ValueError):
        flow.worst_slacks(STA + "worst slack max 1.0000\n", "fast")
    with pytest.raises(ValueError):
        flow.worst_slacks(STA.replace("worst slack min 0.1310", "worst slack min INF"), "fast")
    with pytest.raises(ValueError):
        flow.worst_slacks(STA.replace("worst slack min 0.1310", "worst slack min 0.13.10"), "fast")
    with pytest.raises(ValueError):
        flow.worst_slacks(STA.replace("worst slack min 0.1310", "worst slack min"), "fast")
