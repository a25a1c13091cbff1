"""Tests of the reports read from the cs_ctrl flow."""

import sys
from pathlib import Path

import pytest

FLOW = Path(__file__).resolve().parents[2] / "flow"
sys.path.insert(0, str(FLOW))

from ctrl_flow import FIRST_STAGES, FlowError, route_violations, slacks  # noqa: E402

ROUTE_LOG = """[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with 2 violations.
[INFO DRT-0199]   Number of violations = 2.
[INFO DRT-0195] Start 2nd optimization iteration.
    Completing 100% with 0 violations.
[INFO DRT-0199]   Number of violations = {final}.
"""

DRC_REPORT = """violation type: Short
\tsrcs: net12 net14
\tbbox = ( 30.24, 40.11 ) - ( 30.44, 40.31 ) on Layer Metal2
violation type: Metal2.a
\tsrcs: net7
\tbbox = ( 12.00, 9.10 ) - ( 12.20, 9.30 ) on Layer Metal2
"""

STA_LOG = """worst slack max 228.216
Warning: There are 3 unconstrained endpoints.
  en_sync[0]$_DFF_NN0_/D
  fast_sync[0]$_DFF_NN0_/D
  range_sync[0]$_DFF_NN0_/D
setup_slack_ns = 228.253
hold_slack_ns = 0.123
"""


def test_clean_route():
    print("detailed routing that ends clean, with an empty report")
    assert route_violations("", ROUTE_LOG.format(final=0)) == 0


def test_route_with_violations():
    print("two violations left, in the report and the log")
    assert route_violations(DRC_REPORT, ROUTE_LOG.format(final=2)) == 2


def test_route_report_and_log_disagree():
    print("a report cut short")
    with pytest.raises(FlowError):
        route_violations(DRC_REPORT.split("violation type: Metal2.a")[0], ROUTE_LOG.format(final=2))


def test_route_log_without_count():
    print("a routing log that never finished")
    with pytest.raises(FlowError):
        route_violations("", "[INFO DRT-0195] Start 1st optimization iteration.\n")


def test_known_slacks():
    print("slow corner report with the three synchroniser inputs untimed")
    setup, hold, untimed = slacks(STA_LOG)
    assert setup == pytest.approx(228.253)
    assert hold == pytest.approx(0.123)
    assert untimed == ["en_sync[0]$_DFF_NN0_/D", "fast_sync[0]$_DFF_NN0_/D", "range_sync[0]$_DFF_NN0_/D"]
    assert all(FIRST_STAGES.match(name) for name in untimed)


def test_other_untimed_endpoints_are_seen():
    print("an output port left untimed")
    log = STA_LOG.replace("There are 3", "There are 4").replace("  range_sync", "  valid\n  range_sync")
    _, _, untimed = slacks(log)
    assert [name for name in untimed if not FIRST_STAGES.match(name)] == ["valid"]


def test_missing_or_garbled_slack_fails():
    print("a timing report without hold slack, and one with no timed path")
    with pytest.raises(FlowError):
        slacks(STA_LOG.replace("hold_slack_ns = 0.123\n", ""))
    with pytest.raises(FlowError):
        slacks(STA_LOG.replace("0.123", "INF"))
    with pytest.raises(FlowError):
        slacks(STA_LOG.replace("0.123", "1e+30"))
