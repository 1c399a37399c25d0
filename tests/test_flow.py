# ---------------------------------------------------------------------------
# test_flow.py : known answers of the flow bench's figures
# ---------------------------------------------------------------------------

import pathlib
import sys

import pytest

FLOW = pathlib.Path(__file__).resolve().parent.parent / "flow"
if str(FLOW) not in sys.path:
    sys.path.insert(0, str(FLOW))

from flow_figures import FlowError, corner_slacks, route_violations, worst_slacks  # noqa: E402
from run_flow import read  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"

# Slack that the recorded timing runs printed, in ns
SLOW_SETUP, SLOW_HOLD = 0.4965, 0.2731
FAST_SETUP, FAST_HOLD = 2.8511, 0.1391


def case(name):
    return (CASES / name).read_text()


# ---------------------------------------------------------------------------
# Timing runs
# ---------------------------------------------------------------------------

def test_slow_corner_reads_as_printed():
    assert corner_slacks(case("flow_sta_slow.log"), "slow") == (SLOW_SETUP, SLOW_HOLD)


def test_fast_corner_reads_as_printed():
    assert corner_slacks(case("flow_sta_fast.log"), "fast") == (FAST_SETUP, FAST_HOLD)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_both_corners_in_either_order(order):
    logs = {"slow": case("flow_sta_slow.log"), "fast": case("flow_sta_fast.log")}
    setup, hold, slacks = worst_slacks({corner: logs[corner] for corner in order})
    assert setup == SLOW_SETUP
    assert hold == FAST_HOLD
    assert slacks == {"slow": (SLOW_SETUP, SLOW_HOLD), "fast": (FAST_SETUP, FAST_HOLD)}


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_follows_the_corner_that_misses(order):
    # Setup is worst at fast and hold at slow here, the other way round
    # from the recorded runs, and both are negative.
    logs = {"slow": case("flow_sta_slow_hold_miss.log"), "fast": case("flow_sta_fast_setup_miss.log")}
    setup, hold, _ = worst_slacks({corner: logs[corner] for corner in order})
    assert setup == -0.3125
    assert hold == -0.0450


def test_missing_corner_fails():
    with pytest.raises(FlowError, match="no timing report at fast"):
        worst_slacks({"slow": case("flow_sta_slow.log")})


def test_unknown_corner_fails():
    with pytest.raises(FlowError, match="unknown corner"):
        worst_slacks({"slow": case("flow_sta_slow.log"), "fast": case("flow_sta_fast.log"),
                      "nokit": case("flow_sta_slow.log")})


def test_log_of_the_other_corner_fails():
    with pytest.raises(FlowError, match="printed corner slow"):
        corner_slacks(case("flow_sta_slow.log"), "fast")


@pytest.mark.parametrize("name, message", [
    ("flow_sta_cut.log", "no hold_slack_ns at slow"),
    ("flow_sta_garbled.log", "not a number"),
    ("flow_sta_nan.log", "setup_slack_ns at slow is nan"),
    ("flow_sta_twice.log", "printed twice"),
    ("flow_sta_split.log", "unreadable slack line"),
    ("empty.txt", "no setup_slack_ns at slow"),
])
def test_garbled_timing_run_fails(name, message):
    with pytest.raises(FlowError, match=message):
        corner_slacks(case(name), "slow")


# ---------------------------------------------------------------------------
# Detailed routing
# ---------------------------------------------------------------------------

def test_clean_route_reads_zero():
    assert route_violations(case("flow_route_metrics.json"), case("empty.txt")) == 0


def test_route_violations_counted():
    assert route_violations(case("flow_route_metrics_two.json"), case("flow_route_drc_two.rpt")) == 2


@pytest.mark.parametrize("metrics, report, message", [
    ("flow_route_metrics.json", "flow_route_drc_two.rpt", "give 0 violations, the DRC report lists 2"),
    ("flow_route_metrics_two.json", "empty.txt", "give 2 violations, the DRC report lists 0"),
    ("flow_route_metrics_cut.json", "empty.txt", "not JSON"),
    ("flow_route_metrics_no_count.json", "empty.txt", "no detailedroute__route__drc_errors"),
    ("flow_route_metrics_text.json", "empty.txt", "not a count"),
    ("flow_route_metrics.json", "flow_route_drc_garbled.rpt", "does not start with a violation"),
])
def test_garbled_route_reports_fail(metrics, report, message):
    with pytest.raises(FlowError, match=message):
        route_violations(case(metrics), case(report))


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="missing report"):
        read(tmp_path / "5_route_drc.rpt")
