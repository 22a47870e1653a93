import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import report  # noqa: E402

ROUTE_LOG = "[INFO DRT-0199]   Number of violations = 56.\n[INFO DRT-0199]   Number of violations = {final}.\nComplete detail routing.\n"


def sta_text(slow_hold, fast_hold):
    return (f"slack slow setup 797.1978\nslack slow hold {slow_hold}\n"
            f"slack fast setup 798.9289\nslack fast hold {fast_hold}\n")


# KNOWN ANSWERS

@pytest.mark.parametrize("slow_hold, fast_hold", [(0.8912, 0.1099), (0.1099, 0.8912)])
def test_worst_slack_over_corners_in_both_orders(slow_hold, fast_hold):
    slacks = report.worst_slacks(sta_text(slow_hold, fast_hold))
    assert slacks == {"setup": 797.1978, "hold": 0.1099}


def test_route_violations_take_the_final_count_and_the_report():
    assert report.route_violations("", ROUTE_LOG.format(final=0)) == 0
    drc = "violation type: Short\n    srcs: net1 net2\nviolation type: Short\n    srcs: net3 net4\n"
    assert report.route_violations(drc, ROUTE_LOG.format(final=1)) == 2


# BAD INPUTS

@pytest.mark.parametrize("text, phrase", [
    (sta_text(0.8912, 0.1099).replace("slack fast hold 0.1099\n", ""), "no slack for fast hold"),
    (sta_text(0.8912, "abc"), "unparsed slack value"),
    (sta_text(0.8912, 1e30), "no constrained path"),
    ("slack typical setup 1.0\n", "unparsed slack line"),
])
def test_garbled_sta_log_fails(text, phrase):
    with pytest.raises(report.ReportError, match=phrase):
        report.worst_slacks(text)


def test_route_log_without_a_final_count_fails():
    with pytest.raises(report.ReportError, match="no final violation count"):
        report.route_violations("", "[INFO DRT-0199]   Number of violations = 3.\n")


def test_missing_report_fails(tmp_path):
    with pytest.raises(report.ReportError, match="missing report"):
        report.read_text(tmp_path / "5_route_drc.rpt")
