import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))

import run_flow as flow  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "flow")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# slack report

def test_known_slacks():
    worst = flow.parse_slack_report(case("slack_met.rpt"))
    assert worst[("slow", "setup")] == pytest.approx(0.0774)
    assert worst[("slow", "hold")] == pytest.approx(0.3186)
    assert worst[("fast", "setup")] == pytest.approx(0.4077)
    assert worst[("fast", "hold")] == pytest.approx(0.2610)
    assert flow.worst_over_corners(worst, "setup") == pytest.approx(0.0774)
    assert flow.worst_over_corners(worst, "hold") == pytest.approx(0.2610)


def test_negative_slack_keeps_its_sign():
    worst = flow.parse_slack_report(case("slack_setup_negative.rpt"))
    assert flow.worst_over_corners(worst, "setup") == pytest.approx(-0.1267)


def test_worst_corner_slow_setup_fast_hold():
    worst = flow.parse_slack_report(case("slack_slow_setup_fast_hold.rpt"))
    assert flow.worst_over_corners(worst, "setup") == pytest.approx(0.12)
    assert flow.worst_over_corners(worst, "hold") == pytest.approx(0.05)


def test_worst_corner_fast_setup_slow_hold():
    worst = flow.parse_slack_report(case("slack_fast_setup_slow_hold.rpt"))
    assert flow.worst_over_corners(worst, "setup") == pytest.approx(0.20)
    assert flow.worst_over_corners(worst, "hold") == pytest.approx(0.04)


@pytest.mark.parametrize("name", ["slack_missing_section.rpt", "slack_garbled.rpt",
                                  "slack_no_paths.rpt"])
def test_bad_slack_report_fails(name):
    with pytest.raises(flow.FlowError):
        flow.parse_slack_report(case(name))


def test_empty_slack_report_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_slack_report("")


# route violations

def test_clean_route():
    assert flow.parse_route(case("drc_clean.rpt"), case("route_clean.log")) == 0


def test_three_violations():
    assert flow.parse_route(case("drc_three.rpt"), case("route_three.log")) == 3


def test_report_and_log_disagree():
    with pytest.raises(flow.FlowError):
        flow.parse_route(case("drc_clean.rpt"), case("route_three.log"))
    with pytest.raises(flow.FlowError):
        flow.parse_route(case("drc_three.rpt"), case("route_clean.log"))


def test_log_without_count_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_route(case("drc_clean.rpt"), case("route_no_count.log"))


def test_garbled_drc_report_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_route(case("drc_garbled.rpt"), case("route_three.log"))


def test_garbled_count_fails():
    log = case("route_clean.log").replace("= 0.", "= none.")
    with pytest.raises(flow.FlowError):
        flow.parse_route(case("drc_clean.rpt"), log)


# missing reports and a failing flow

def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read(str(tmp_path / "5_route_drc.rpt"))


def test_failing_command_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.run(["false"], str(tmp_path / "step.log"), dict(os.environ), str(tmp_path))


def test_missing_flow_exits_nonzero(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    assert flow.main(["--work", str(tmp_path / "work")]) != 0
