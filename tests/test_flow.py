from pathlib import Path

import pytest

from meas import flow
from meas.waves import MeasureError

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_corner_figures():
    figures = flow.corner_figures(flow.corner_slacks(case("flow_corners.rpt")))
    assert figures == {
        "setup_slack_slow_ns": 3.6986,
        "hold_slack_slow_ns": 0.6396,
        "setup_slack_fast_ns": 4.5484,
        "hold_slack_fast_ns": 0.1537,
    }


def test_violated_slack_is_kept():
    text = case("flow_corners.rpt").replace("0.1537   slack (MET)", "-0.0420   slack (VIOLATED)")
    assert flow.corner_figures(flow.corner_slacks(text))["hold_slack_fast_ns"] == -0.042


def test_verdict_against_sign():
    text = case("flow_corners.rpt").replace("0.1537   slack (MET)", "-0.0420   slack (MET)")
    with pytest.raises(MeasureError, match="marked MET"):
        flow.corner_slacks(text)


def test_cut_corner_report():
    with pytest.raises(MeasureError, match="hold at fast"):
        flow.corner_slacks(case("flow_corners_cut.rpt"))


def test_missing_and_unknown_corners():
    text = case("flow_corners.rpt")
    with pytest.raises(MeasureError, match="no hold section for fast"):
        flow.corner_figures(flow.corner_slacks(text[:text.index("==== hold fast")]))
    with pytest.raises(MeasureError, match="unknown corners: nokit"):
        flow.corner_figures(flow.corner_slacks(text.replace("==== hold fast", "==== hold nokit")))
    with pytest.raises(MeasureError, match="no '==== CHECK CORNER' sections"):
        flow.corner_slacks("")


def test_finish_setup_slack():
    assert flow.finish_setup_slack(case("flow_finish.rpt")) == 3.70
    with pytest.raises(MeasureError):
        flow.finish_setup_slack(case("flow_finish.rpt").replace("worst slack max", "worst slack"))


def test_route_log():
    log = case("flow_route.log")
    assert flow.router_violations(log) == 0
    assert flow.antenna_violations(log) == 0


def test_cut_route_log():
    with pytest.raises(MeasureError, match="DRT-0199"):
        flow.router_violations(case("flow_route_cut.log"))
    with pytest.raises(MeasureError, match="ANT-0002"):
        flow.antenna_violations(case("flow_route_cut.log"))


def test_drc_report():
    assert flow.drc_violations(case("flow_drc_clean.lyrdb")) == 0
    assert flow.drc_violations(case("flow_drc_spacing.lyrdb")) == 1


def test_unsupported_drc_report():
    # what the flow writes in place of the database when the platform has no deck
    with pytest.raises(MeasureError, match="no KLayout report database"):
        flow.drc_violations("DRC not supported on this platform\n")


def test_derate():
    flow.check_derate(case("flow_final.sdc"))


@pytest.mark.parametrize("old, new, message", [
    ("-early 0.9500", "-early 0.9700", "early 0.97"),
    ("set_timing_derate -late 1.0500", "set_timing_derate -late -cell_delay 1.0500", "net delays"),
    ("-late 1.0500", "-late -rise 1.0500", "unread derate line"),
])
def test_weak_or_unread_derate(old, new, message):
    with pytest.raises(MeasureError, match=message):
        flow.check_derate(case("flow_final.sdc").replace(old, new))
