import pytest

from ifc import flow

REPORT = """[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.
cells = 74
cell_area_um2 = 907.12
die_area_um2 = 3600.00
worst slack max 8.9215
worst slack min 0.6010
"""

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 4.
[INFO DRT-0199]   Number of violations = 2.
[INFO DRT-0199]   Number of violations = {final}.
"""

DRC_ENTRY = """violation type: Short
\tsrcs: net:net3 net:net4
\tbbox = (25.9200, 49.7400) - (26.0600, 49.8800) on Layer met1
"""


def test_good_report_parses():
    assert flow.worst_slacks(REPORT) == (8.9215, 0.6010)
    assert flow.antenna_violations(REPORT) == 0
    assert flow.cell_usage(REPORT) == {"cells": 74, "cell_area_um2": 907.12, "die_area_um2": 3600.0}


def test_repeated_slack_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(REPORT + "worst slack max 1.0\n")


@pytest.mark.parametrize("report", ["", "worst slack max 1.0\n", "worst slack max 1.0\nworst slack min INF?\n"])
def test_missing_or_garbled_slack_fails(report):
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(report)


def test_route_count_agrees_with_drc_report():
    assert flow.route_violations(ROUTE_LOG.format(final=0), "") == 0
    assert flow.route_violations(ROUTE_LOG.format(final=2), DRC_ENTRY * 2) == 2


@pytest.mark.parametrize("log, drc", [(ROUTE_LOG.format(final=0), DRC_ENTRY),
                                      ("detailed_route ended\n", "")])
def test_route_count_disagreeing_or_missing_fails(log, drc):
    with pytest.raises(flow.FlowError):
        flow.route_violations(log, drc)


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read(tmp_path / "5_route_drc.rpt")


def test_run_folder_needs_signoff_dir(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(flow.FlowError):
        flow.run_folder(None)


@pytest.mark.parametrize("command, seconds", [(["false"], 10), (["sleep", "5"], 0.2)])
def test_failed_or_stalled_tool_fails(tmp_path, command, seconds):
    with pytest.raises(flow.FlowError):
        flow.run(command, tmp_path / "tool.log", seconds)
