# ----------------------------------------------------------------------------
# test_flow_report.py  slack and routing figures from the flow's reports
# ----------------------------------------------------------------------------
import os

import pytest

from rangecdc import flow_report
from rangecdc.flow_report import FlowReportError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
CORNERS = ["slow", "fast"]


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def corner_sections(text):
    """The report split where each corner's paths begin."""
    cut = text.index("Startpoint:", text.index("Corner: fast") - 200)
    return text[:cut], text[cut:]


# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------
def test_slack_of_each_corner():
    slacks = flow_report.corner_slacks(case("flow_corner_slack.rpt"), CORNERS)
    assert slacks["slow"] == pytest.approx((29997.3184, 0.5347), abs=1e-4)
    assert slacks["fast"] == pytest.approx((29998.9961, 0.1248), abs=1e-4)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_is_taken_over_both_corners_in_either_order(reverse):
    # setup is worst at slow and hold at fast
    slow, fast = corner_sections(case("flow_corner_slack.rpt"))
    text = fast + slow if reverse else slow + fast
    slacks = flow_report.corner_slacks(text, CORNERS)
    assert flow_report.worst_slacks(slacks) == pytest.approx((29997.3184, 0.1248),
                                                             abs=1e-4)


@pytest.mark.parametrize("reverse", [False, True])
def test_violated_hold_reads_negative(reverse):
    slow, fast = corner_sections(case("flow_corner_slack_violated.rpt"))
    text = fast + slow if reverse else slow + fast
    slacks = flow_report.corner_slacks(text, CORNERS)
    assert flow_report.worst_slacks(slacks)[1] == pytest.approx(-0.0752, abs=1e-4)


def test_violation_that_rounds_to_zero_stays_negative():
    text = (case("flow_corner_slack_violated.rpt")
            .replace("0.4221   data required time", "0.3469   data required time")
            .replace("-0.0752   slack (VIOLATED)", "-0.0000   slack (VIOLATED)"))
    slacks = flow_report.corner_slacks(text, CORNERS)
    assert slacks["fast"][1] < 0


def test_report_cut_inside_a_path_fails():
    text = case("flow_corner_slack.rpt")
    with pytest.raises(FlowReportError, match="incomplete path"):
        flow_report.corner_slacks(text[:text.rindex("data arrival time")], CORNERS)


def test_report_cut_between_paths_fails():
    # the fast corner's last path is its worst setup path, of group clk
    text = case("flow_corner_slack.rpt")
    cut = text.rindex("Startpoint:")
    with pytest.raises(FlowReportError, match="max paths at corner fast"):
        flow_report.corner_slacks(text[:cut], CORNERS)


def test_report_cut_between_setup_and_hold_fails():
    text = case("flow_corner_slack.rpt")
    cut = text.index("Startpoint:", text.rindex("Path Type: min"))
    with pytest.raises(FlowReportError, match="no max path at corner fast"):
        flow_report.corner_slacks(text[:cut], CORNERS)


def test_empty_report_fails():
    with pytest.raises(FlowReportError, match="no max path at corner slow"):
        flow_report.corner_slacks("", CORNERS)


def test_garbled_slack_fails():
    text = case("flow_corner_slack.rpt").replace("29997.3184   slack",
                                                 "14998.6592   slack")
    with pytest.raises(FlowReportError, match="against 29997"):
        flow_report.corner_slacks(text, CORNERS)


def test_slack_with_its_sign_swapped_fails():
    text = case("flow_corner_slack.rpt").replace("0.1248   slack (MET)",
                                                 "-0.1248   slack (MET)")
    with pytest.raises(FlowReportError, match="marked MET"):
        flow_report.corner_slacks(text, CORNERS)


def test_missing_corner_fails():
    with pytest.raises(FlowReportError, match="corner typical"):
        flow_report.corner_slacks(case("flow_corner_slack.rpt"),
                                  CORNERS + ["typical"])


def test_unlisted_corner_fails():
    with pytest.raises(FlowReportError, match="unlisted corners"):
        flow_report.corner_slacks(case("flow_corner_slack.rpt"), ["slow"])


# ----------------------------------------------------------------------------
# Routing violations
# ----------------------------------------------------------------------------
def test_violations_of_a_short_route():
    count = flow_report.route_violations(case("flow_route_iter0.log"),
                                         case("flow_route_iter0_drc.rpt"))
    assert count == 56


def test_clean_route_with_empty_report():
    assert flow_report.route_violations(case("flow_route_clean.log"), "") == 0


def test_drc_report_cut_between_entries_fails():
    lines = case("flow_route_iter0_drc.rpt").splitlines(keepends=True)
    with pytest.raises(FlowReportError, match="lists 28"):
        flow_report.route_violations(case("flow_route_iter0.log"),
                                     "".join(lines[:84]))


def test_drc_report_cut_inside_an_entry_fails():
    lines = case("flow_route_iter0_drc.rpt").splitlines(keepends=True)
    with pytest.raises(FlowReportError, match="56 entries and 55 boxes"):
        flow_report.route_violations(case("flow_route_iter0.log"),
                                     "".join(lines[:-1]))


def test_route_log_without_completed_routing_fails():
    log = case("flow_route_clean.log")
    log = log[:log.rindex("[INFO DRT-0198]")]
    with pytest.raises(FlowReportError, match="no completed detailed routing"):
        flow_report.route_violations(log, "")


def test_clean_log_against_a_report_with_violations_fails():
    with pytest.raises(FlowReportError, match="counts 0 violations"):
        flow_report.route_violations(case("flow_route_clean.log"),
                                     case("flow_route_iter0_drc.rpt"))


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def arguments(slack, log, drc):
    return ["--slack", os.path.join(CASES, slack),
            "--route-log", os.path.join(CASES, log),
            "--drc", drc, "--corners"] + CORNERS


def test_figures_printed(tmp_path, capsys):
    drc = tmp_path / "5_route_drc.rpt"
    drc.write_text("")
    assert flow_report.main(arguments("flow_corner_slack.rpt",
                                      "flow_route_clean.log", str(drc))) == 0
    out = capsys.readouterr().out.splitlines()
    assert "setup_slack_ns = 29997.31840" in out
    assert "hold_slack_ns = 0.12480" in out
    assert "route_violations = 0" in out


def test_missing_drc_report_fails(tmp_path, capsys):
    assert flow_report.main(arguments("flow_corner_slack.rpt",
                                      "flow_route_clean.log",
                                      str(tmp_path / "absent.rpt"))) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "absent.rpt" in captured.err
