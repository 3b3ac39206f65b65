import shutil
from pathlib import Path

import pytest

from kauvet import flowreport
from kauvet.flowreport import FlowReportError

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def lay_out_run(work):
    """A finished run's folders with the case reports in place."""
    reports = work / "reports" / flowreport.DESIGN
    logs = work / "logs" / flowreport.DESIGN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / "flow_finish.rpt", reports / "6_finish.rpt")
    shutil.copy(CASES / "flow_drc.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / "flow_antennas.log", reports / "drt_antennas.log")
    shutil.copy(CASES / "flow_report.json", logs / "6_report.json")
    shutil.copy(CASES / "flow_route.json", logs / "5_2_route.json")
    return reports, logs


def test_setup_slack_is_the_worse_path_listed_second():
    # recovery 2410.37 ns comes first, the output path's 1733.08 ns second
    assert flowreport.worst_slack(case("flow_finish.rpt"), "max") == pytest.approx(1733.08, abs=1e-9)


def test_hold_slack_is_the_worse_path_listed_first():
    # hold 0.21 ns comes first, removal 940.55 ns second
    assert flowreport.worst_slack(case("flow_finish.rpt"), "min") == pytest.approx(0.21, abs=1e-9)


def test_negative_slack_keeps_its_sign():
    text = case("flow_finish.rpt").replace("1733.08   slack (MET)", "-1.50   slack (VIOLATED)")
    assert flowreport.worst_slack(text, "max") == pytest.approx(-1.5, abs=1e-9)


def test_both_corners_are_named():
    assert flowreport.corners(case("flow_finish.rpt")) == {"slow", "fast"}


def test_garbled_slack_line_fails():
    text = case("flow_finish.rpt").replace("0.21   slack (MET)", "0.2l   slack (MET)")
    with pytest.raises(FlowReportError, match="unreadable slack"):
        flowreport.worst_slack(text, "min")


def test_verdict_against_sign_fails():
    text = case("flow_finish.rpt").replace("0.21   slack (MET)", "0.21   slack (VIOLATED)")
    with pytest.raises(FlowReportError, match="disagree"):
        flowreport.worst_slack(text, "min")


def test_missing_section_fails():
    text = case("flow_finish.rpt").replace("report_checks -path_delay min", "report_checks")
    with pytest.raises(FlowReportError, match="no section"):
        flowreport.worst_slack(text, "min")


def test_drc_violations_are_counted():
    assert flowreport.drc_violations(case("flow_drc.rpt")) == 3
    assert flowreport.drc_violations("") == 0


def test_garbled_drc_line_fails():
    with pytest.raises(FlowReportError, match="unreadable DRC"):
        flowreport.drc_violations(case("flow_drc_garbled.rpt"))


def test_only_violated_antenna_nets_count():
    assert flowreport.antenna_violations(case("flow_antennas.log")) == 1
    assert flowreport.antenna_violations("") == 0


def test_figures_of_a_run(tmp_path):
    lay_out_run(tmp_path)
    figures = flowreport.figures(tmp_path)
    assert figures["setup_slack_ns"] == pytest.approx(1733.08, abs=1e-9)
    assert figures["hold_slack_ns"] == pytest.approx(0.2131, abs=1e-9)
    assert figures["violations"] == 4


def test_missing_report_fails(tmp_path):
    reports, _ = lay_out_run(tmp_path)
    (reports / "drt_antennas.log").unlink()
    with pytest.raises(FlowReportError, match="missing"):
        flowreport.figures(tmp_path)


def test_missing_corner_fails(tmp_path):
    reports, _ = lay_out_run(tmp_path)
    text = case("flow_finish.rpt").replace("Corner: fast", "Corner: slow")
    (reports / "6_finish.rpt").write_text(text)
    with pytest.raises(FlowReportError, match="no corner fast"):
        flowreport.figures(tmp_path)


def test_report_and_metrics_must_agree(tmp_path):
    _, logs = lay_out_run(tmp_path)
    text = case("flow_report.json").replace("0.2131", "0.4262")
    (logs / "6_report.json").write_text(text)
    with pytest.raises(FlowReportError, match="hold slack"):
        flowreport.figures(tmp_path)
