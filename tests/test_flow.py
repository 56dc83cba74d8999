# -----------------------------------------------------------------------------
# test_flow.py             Slack and DRC figures from known reports
# -----------------------------------------------------------------------------

import json

import pytest

from ns_sar.timing import (ReportError, log_count, corner_slacks, read_route_violations,
                           route_violations, worst)

CORNER_LOG = """\
[INFO RCX-0443] 350 nets finished
corner fast
Startpoint: rst_n (input port clocked by clk)
Endpoint: cycle[1]$_DFF_PN0_ (removal check against rising-edge clock clk)
Path Group: asynchronous
Path Type: min
                                 0.0785   slack (MET)
worst slack max 60.3265
worst slack min 0.0785
cells 351
electrical 0
"""

DRC_REPORT = """\
violation type: Short
\tsrcs: net:_071_ net:_072_
\tbbox = (87.7400, 66.2600) - (87.9150, 66.4600) on Layer Metal2
violation type: Short
\tsrcs: net:_124_ net:net83
\tbbox = (79.1000, 55.7600) - (79.3000, 56.2150) on Layer Metal2
"""

#---- Static timing ------------------------------------------------------------
def test_known_log_gives_its_slacks():
    assert corner_slacks(CORNER_LOG) == {"setup": 60.3265, "hold": 0.0785}
    assert log_count(CORNER_LOG, "cells") == 351
    assert log_count(CORNER_LOG, "electrical") == 0


def test_negative_slack_keeps_its_sign():
    log = CORNER_LOG.replace("min 0.0785", "min -0.0312")
    assert corner_slacks(log)["hold"] == -0.0312


@pytest.mark.parametrize("first, second", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_is_picked_in_either_order(first, second):
    corners = {first: {"setup": 59.6, "hold": 0.31}, second: {"setup": 60.3, "hold": 0.08}}
    assert worst(corners) == {"setup": 59.6, "hold": 0.08}
    corners = {first: {"setup": 60.3, "hold": 0.08}, second: {"setup": 59.6, "hold": 0.31}}
    assert worst(corners) == {"setup": 59.6, "hold": 0.08}


def test_no_corner_fails():
    with pytest.raises(ReportError):
        worst({})


@pytest.mark.parametrize("log", [
    "",
    CORNER_LOG.replace("worst slack min 0.0785\n", ""),
    CORNER_LOG.replace("worst slack max 60.3265\n", ""),
    CORNER_LOG.replace("60.3265", "INF"),
    CORNER_LOG.replace("0.0785\ncells", "1e+30\ncells"),
    CORNER_LOG.replace("60.3265", "60.3x"),
    CORNER_LOG + "worst slack min 0.5\n",
    CORNER_LOG + "No paths found.\n",
    CORNER_LOG + "Warning: There is 1 unconstrained endpoint.\n",
])
def test_garbled_timing_log_fails(log):
    with pytest.raises(ReportError):
        corner_slacks(log)


@pytest.mark.parametrize("log", [CORNER_LOG.replace("cells 351\n", ""),
                                 CORNER_LOG.replace("cells 351", "cells 35l"),
                                 CORNER_LOG + "cells 352\n"])
def test_missing_or_doubled_count_fails(log):
    with pytest.raises(ReportError):
        log_count(log, "cells")


#---- Detailed routing ---------------------------------------------------------
def test_known_report_gives_its_count():
    assert route_violations(DRC_REPORT, {"detailedroute__route__drc_errors": 2}) == 2


def test_clean_route_has_an_empty_report():
    assert route_violations("", {"detailedroute__route__drc_errors": 0}) == 0


@pytest.mark.parametrize("report, metrics", [
    (DRC_REPORT, {"detailedroute__route__drc_errors": 0}),
    ("", {"detailedroute__route__drc_errors": 3}),
    (DRC_REPORT, {}),
    (DRC_REPORT, {"detailedroute__route__drc_errors": "2"}),
    (DRC_REPORT + "truncated at\n", {"detailedroute__route__drc_errors": 2}),
])
def test_garbled_or_disagreeing_drc_fails(report, metrics):
    with pytest.raises(ReportError):
        route_violations(report, metrics)


def test_missing_drc_files_fail(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    metrics = tmp_path / "5_2_route.json"
    with pytest.raises(ReportError):
        read_route_violations(report, metrics)

    report.write_text(DRC_REPORT)
    with pytest.raises(ReportError):
        read_route_violations(report, metrics)

    metrics.write_text("{\"detailedroute__route__drc_errors\": ")
    with pytest.raises(ReportError):
        read_route_violations(report, metrics)

    metrics.write_text(json.dumps({"detailedroute__route__drc_errors": 2}))
    assert read_route_violations(report, metrics) == 2
