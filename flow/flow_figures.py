# ---------------------------------------------------------------------------
# flow_figures.py : route and slack figures from the flow's reports
# ---------------------------------------------------------------------------

import json
import math
import re

CORNERS = ("slow", "fast")
ROUTE_METRIC = "detailedroute__route__drc_errors"

SLACK_LINE = re.compile(r"^corner\s+(\S+)\s+(setup_slack_ns|hold_slack_ns)\s+(\S+)\s*$")
VIOLATION_LINE = re.compile(r"^\s*violation type:")


class FlowError(Exception):
    pass


# ---------------------------------------------------------------------------
# Detailed routing
# ---------------------------------------------------------------------------

def route_violations(metrics_text, drc_text):
    """Violations left by the router, from its metrics and its DRC report."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict) or ROUTE_METRIC not in metrics:
        raise FlowError(f"route metrics hold no {ROUTE_METRIC}")

    count = metrics[ROUTE_METRIC]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FlowError(f"{ROUTE_METRIC} is not a count: {count!r}")

    # The DRC report lists each violation left, so it must agree with the
    # metric. An empty report means none.
    lines = [line for line in drc_text.splitlines() if line.strip()]
    if lines and not VIOLATION_LINE.match(lines[0]):
        raise FlowError(f"DRC report does not start with a violation: {lines[0]!r}")
    listed = sum(1 for line in lines if VIOLATION_LINE.match(line))
    if listed != count:
        raise FlowError(f"route metrics give {count} violations, the DRC report lists {listed}")
    return count


# ---------------------------------------------------------------------------
# Timing at each corner
# ---------------------------------------------------------------------------

def corner_slacks(text, corner):
    """Worst setup and hold slack in ns that one corner's timing run printed."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("corner"):
            continue
        match = SLACK_LINE.match(line)
        if not match:
            raise FlowError(f"unreadable slack line: {line!r}")
        name, figure, value = match.groups()
        if name != corner:
            raise FlowError(f"the {corner} timing run printed corner {name}")
        if figure in found:
            raise FlowError(f"{figure} printed twice at {corner}")
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"{figure} at {corner} is not a number: {value!r}") from None
        if not math.isfinite(number):
            raise FlowError(f"{figure} at {corner} is {value}")
        found[figure] = number

    for figure in ("setup_slack_ns", "hold_slack_ns"):
        if figure not in found:
            raise FlowError(f"no {figure} at {corner}")
    return found["setup_slack_ns"], found["hold_slack_ns"]


def worst_slacks(reports):
    """Worst setup and hold slack over every corner, from {corner: report text}."""
    missing = [corner for corner in CORNERS if corner not in reports]
    if missing:
        raise FlowError(f"no timing report at {', '.join(missing)}")
    extra = sorted(set(reports) - set(CORNERS))
    if extra:
        raise FlowError(f"timing report of unknown corner {', '.join(extra)}")

    slacks = {corner: corner_slacks(reports[corner], corner) for corner in CORNERS}
    setup = min(setup for setup, _ in slacks.values())
    hold = min(hold for _, hold in slacks.values())
    return setup, hold, slacks
