import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
from run_flow import FlowError, antenna_count, route_drc_count, route_log_count, worst_slacks  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def text(case, name):
    return (CASES / case / name).read_text()


def test_clean_route():
    assert route_drc_count(text("flow_clean", "5_route_drc.rpt")) == 0
    # an early iteration left one violation, the last none
    assert route_log_count(text("flow_clean", "5_2_route.log")) == 0


def test_route_violations_are_counted():
    assert route_drc_count(text("flow_drc", "5_route_drc.rpt")) == 2
    assert route_log_count(text("flow_drc", "5_2_route.log")) == 2


def test_garbled_drc_report_fails():
    with pytest.raises(FlowError, match="no violation entries"):
        route_drc_count(text("flow_garbled", "5_route_drc.rpt"))


def test_route_log_without_count_fails():
    with pytest.raises(FlowError, match="DRT-0199"):
        route_log_count(text("flow_cut", "5_2_route.log"))


def test_slacks_and_antennas():
    report = text("flow_clean", "report_slow.log")
    assert worst_slacks(report) == (999.772, 0.845)
    assert antenna_count(report) == 0


def test_garbled_slack_fails():
    with pytest.raises(FlowError, match="unreadable worst slack max: nan"):
        worst_slacks(text("flow_garbled", "report_slow.log"))


def test_missing_hold_slack_fails():
    with pytest.raises(FlowError, match="0 lines of worst slack min"):
        worst_slacks(text("flow_cut", "report_slow.log"))


def test_missing_antenna_count_fails():
    with pytest.raises(FlowError, match="0 counts of pin antenna"):
        antenna_count(text("flow_cut", "report_slow.log"))


def test_antenna_violations_add_up():
    report = "[INFO ANT-0002] Found 3 net violations.\n[INFO ANT-0001] Found 4 pin violations.\n"
    assert antenna_count(report) == 7
