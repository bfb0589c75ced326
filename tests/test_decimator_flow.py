"""Decimator flow report tests"""

import json

import pytest

from thimod import decimator_flow

DRC_REPORT = """violation type: Short
	srcs: net _0123_ net _0124_
	bbox = ( 10.1, 20.2 ) - ( 10.4, 20.3 ) on Layer met1
violation type: Metal Spacing
	srcs: net _0200_ obstruction
	bbox = ( 30.0, 40.0 ) - ( 30.2, 40.1 ) on Layer met2
"""

TIMING_TEXT = """section annotation
Found 51 unannotated drivers.
slack setup slow 1.2345
slack hold slow 0.2100
slack setup fast 5.0000
slack hold fast 0.1500
"""


def route_json(path, errors=2, nets=1, pins=0):
    path.write_text(json.dumps({"detailedroute__route__drc_errors": errors,
                                "detailedroute__antenna__violating__nets": nets,
                                "detailedroute__antenna__violating__pins": pins}))
    return path


def test_drc_report_is_counted(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text(DRC_REPORT)
    assert decimator_flow.drc_count(report) == 2


def test_empty_drc_report_is_zero(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    assert decimator_flow.drc_count(report) == 0


def test_missing_drc_report_fails(tmp_path):
    with pytest.raises(decimator_flow.FlowError, match="no detailed-routing DRC report"):
        decimator_flow.drc_count(tmp_path / "5_route_drc.rpt")


def test_garbled_drc_report_fails(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("Segmentation fault\n")
    with pytest.raises(decimator_flow.FlowError, match="lists no violation"):
        decimator_flow.drc_count(report)


def test_violations_add_router_and_antenna_counts(tmp_path):
    (tmp_path / "5_route_drc.rpt").write_text(DRC_REPORT)
    route_json(tmp_path / "5_2_route.json")
    assert decimator_flow.violations(tmp_path, tmp_path) == 3


def test_report_and_metrics_that_disagree_fail(tmp_path):
    (tmp_path / "5_route_drc.rpt").write_text("")
    route_json(tmp_path / "5_2_route.json", errors=4)
    with pytest.raises(decimator_flow.FlowError, match="lists 0 violations, the routing metrics 4"):
        decimator_flow.violations(tmp_path, tmp_path)


@pytest.mark.parametrize("content, message", [("{}", "no count detailedroute__route__drc_errors"),
                                              ("{not json", "is not JSON"),
                                              ('{"detailedroute__route__drc_errors": "0"}', "no count")])
def test_garbled_route_metrics_fail(tmp_path, content, message):
    path = tmp_path / "5_2_route.json"
    path.write_text(content)
    with pytest.raises(decimator_flow.FlowError, match=message):
        decimator_flow.route_metrics(path)


def test_missing_route_metrics_fail(tmp_path):
    with pytest.raises(decimator_flow.FlowError, match="no routing metrics"):
        decimator_flow.route_metrics(tmp_path / "5_2_route.json")


def test_slacks_are_read_at_both_corners():
    slacks = decimator_flow.parse_slacks(TIMING_TEXT)
    assert slacks[("setup", "slow")] == pytest.approx(1.2345)
    assert slacks[("hold", "fast")] == pytest.approx(0.15)


@pytest.mark.parametrize("text, message", [
    (TIMING_TEXT.replace("slack hold fast 0.1500\n", ""), "no slack for hold at fast"),
    (TIMING_TEXT.replace("5.0000", "abc"), "unreadable slack"),
    (TIMING_TEXT.replace("5.0000", "1e+30"), "no path was timed"),
    (TIMING_TEXT + "slack setup slow 0.1\n", "two setup slacks"),
    ("", "no slack for setup at slow"),
])
def test_garbled_timing_output_fails(text, message):
    with pytest.raises(decimator_flow.FlowError, match=message):
        decimator_flow.parse_slacks(text)


def test_missing_final_design_fails(tmp_path):
    with pytest.raises(decimator_flow.FlowError, match="6_final.odb"):
        decimator_flow.final_timing(tmp_path, (None, None), tmp_path / "timing.log")


def test_missing_flow_home_fails(monkeypatch, capsys):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert decimator_flow.main([]) == 1
    assert "FLOW_HOME is None" in capsys.readouterr().err


def test_work_folder_outside_build_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    monkeypatch.setattr(decimator_flow, "kit_libraries", lambda: (None, None))
    assert decimator_flow.main(["--work", str(tmp_path)]) == 1
    assert "must lie inside" in capsys.readouterr().err
    assert tmp_path.exists()
