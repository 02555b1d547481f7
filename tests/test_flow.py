from pathlib import Path

import pytest

from flow.run import FlowError, figures, read_route_violations, read_slack

CASES = Path(__file__).parent / "cases"


def test_final_violation_count_not_an_iteration():
    assert read_route_violations(CASES / "flow_route_three.json") == 3
    assert read_route_violations(CASES / "flow_route_clean.json") == 0


@pytest.mark.parametrize("name", ["flow_route_no_final.json", "flow_route_text.json",
                                  "flow_route_garbled.json", "flow_route_missing.json"])
def test_unreadable_violation_count_fails(name):
    with pytest.raises(FlowError):
        read_route_violations(CASES / name)


def test_slack_line():
    text = (CASES / "flow_sta_slow.log").read_text()
    assert read_slack(text, "slow") == (0.1279922870583852, 0.4582205022893355)


def test_negative_slack_keeps_its_sign():
    text = (CASES / "flow_sta_negative.log").read_text()
    assert read_slack(text, "slow") == (-0.0412, 0.2309)


def test_slack_of_another_corner_fails():
    with pytest.raises(FlowError):
        read_slack((CASES / "flow_sta_fast.log").read_text(), "slow")


@pytest.mark.parametrize("name", ["flow_sta_unbounded.log", "flow_sta_garbled.log", "flow_sta_no_slack.log",
                                  "flow_sta_two_slacks.log"])
def test_unreadable_slack_fails(name):
    with pytest.raises(FlowError):
        read_slack((CASES / name).read_text(), "slow")


@pytest.mark.parametrize("slacks", [{"slow": (0.128, 0.458), "fast": (0.683, 0.191)},
                                    {"slow": (0.683, 0.191), "fast": (0.128, 0.458)}])
def test_worst_of_both_corners(slacks):
    assert figures(slacks, 0) == ["setup_slack_ns = 0.1280", "hold_slack_ns = 0.1910", "route_violations = 0"]


def test_negative_worst_slack():
    lines = figures({"slow": (-0.0412, 0.2309), "fast": (0.5, -0.0205)}, 2)
    assert lines == ["setup_slack_ns = -0.0412", "hold_slack_ns = -0.0205", "route_violations = 2"]


def test_missing_corner_fails():
    with pytest.raises(FlowError):
        figures({"slow": (0.128, 0.458)}, 0)
