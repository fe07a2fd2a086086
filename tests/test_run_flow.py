"""Slack and violation readers of the flow script"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import run_flow  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# worst slack
def test_setup_and_hold_slack_of_a_known_report():
    text = case("flow_sta_known.log")
    assert run_flow.worst_slack(text, "max") == pytest.approx(2.7405, abs=1e-6)
    assert run_flow.worst_slack(text, "min") == pytest.approx(0.6210, abs=1e-6)


def test_negative_slack_keeps_its_sign():
    text = case("flow_sta_negative.log")
    assert run_flow.worst_slack(text, "max") == pytest.approx(-1.3125, abs=1e-6)
    assert run_flow.worst_slack(text, "min") == pytest.approx(-0.0420, abs=1e-6)


@pytest.mark.parametrize("side", ["max", "min"])
def test_garbled_slack_fails(side):
    with pytest.raises(run_flow.FlowError):
        run_flow.worst_slack(case("flow_sta_garbled.log"), side)


@pytest.mark.parametrize("side", ["max", "min"])
def test_truncated_report_fails(side):
    with pytest.raises(run_flow.FlowError):
        run_flow.worst_slack(case("flow_sta_truncated.log"), side)


def test_two_sessions_in_one_report_fail():
    with pytest.raises(run_flow.FlowError):
        run_flow.worst_slack(case("flow_sta_twice.log"), "max")


def test_empty_report_fails():
    with pytest.raises(run_flow.FlowError):
        run_flow.worst_slack("", "max")


# worst of the corners
def test_worst_corner_in_both_orders():
    assert run_flow.worst_of({"slow": 2.3741, "fast": 4.1769}) == ("slow", 2.3741)
    assert run_flow.worst_of({"fast": 4.1769, "slow": 2.3741}) == ("slow", 2.3741)
    assert run_flow.worst_of({"slow": 0.6339, "fast": 0.1537}) == ("fast", 0.1537)
    assert run_flow.worst_of({"fast": 0.1537, "slow": 0.6339}) == ("fast", 0.1537)


def test_worst_corner_takes_the_negative_slack():
    assert run_flow.worst_of({"slow": -0.3, "fast": 0.1}) == ("slow", -0.3)
    assert run_flow.worst_of({"slow": 0.1, "fast": -0.3}) == ("fast", -0.3)


def test_no_corner_fails():
    with pytest.raises(run_flow.FlowError):
        run_flow.worst_of({})


# router violations
def test_violations_after_the_last_iteration():
    assert run_flow.route_violations(case("flow_route_known.log")) == 2


def test_violations_of_a_clean_route():
    assert run_flow.route_violations(case("flow_route_clean.log")) == 0


def test_unfinished_route_fails():
    with pytest.raises(run_flow.FlowError):
        run_flow.route_violations(case("flow_route_unfinished.log"))


def test_garbled_violation_count_fails():
    with pytest.raises(run_flow.FlowError):
        run_flow.route_violations(case("flow_route_garbled.log"))


def test_route_log_without_count_fails():
    with pytest.raises(run_flow.FlowError):
        run_flow.route_violations(case("flow_sta_known.log"))


# parasitic annotation
def test_unannotated_driver_count():
    assert run_flow.unannotated_drivers(case("flow_sta_known.log")) == 0
    assert run_flow.unannotated_drivers(case("flow_sta_garbled.log")) == 2


def test_missing_annotation_summary_fails():
    with pytest.raises(run_flow.FlowError):
        run_flow.unannotated_drivers(case("flow_sta_twice.log"))
