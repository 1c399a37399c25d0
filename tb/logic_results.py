# ---------------------------------------------------------------------------
# logic_results.py : figures from the logic bench's runs
# ---------------------------------------------------------------------------

import json
import re


class ResultError(Exception):
    """A log or trace that does not hold the figure asked for."""


# ---------------------------------------------------------------------------
# Reset test log
# ---------------------------------------------------------------------------

RESET_LINE = re.compile(r"^reset_unknowns = (\S+)\s*$", re.MULTILINE)
SAMPLES_LINE = re.compile(r"^reset_samples = (\S+)\s*$", re.MULTILINE)


def _count(pattern, text, name):
    found = pattern.findall(text)
    if len(found) != 1:
        raise ResultError(f"{name}: expected one line, found {len(found)}")
    if not re.fullmatch(r"\d+", found[0]):
        raise ResultError(f"{name}: not a count: {found[0]!r}")
    return int(found[0])


def reset_unknowns(text, least_samples):
    """Unknown output bits counted by the Icarus reset test. A log with too
    few samples means the test stopped early and cannot pass."""
    samples = _count(SAMPLES_LINE, text, "reset_samples")
    if samples < least_samples:
        raise ResultError(f"reset test sampled {samples} clk edges, expected {least_samples}")
    return _count(RESET_LINE, text, "reset_unknowns")


CROSSING_LINE = re.compile(r"^cdc_errors = (\S+)\s*$", re.MULTILINE)
CROSSING_SAMPLES = re.compile(r"^cdc_samples = (\S+)\s*$", re.MULTILINE)


def crossing_errors(text, least_samples):
    """Samples of the crossing test whose total lies more than one count from
    the edges it should hold, and the number of samples."""
    samples = _count(CROSSING_SAMPLES, text, "cdc_samples")
    if samples < least_samples:
        raise ResultError(f"crossing test took {samples} samples, expected {least_samples}")
    return _count(CROSSING_LINE, text, "cdc_errors"), samples


# ---------------------------------------------------------------------------
# Output traces: lists of (model time in s, {output: level})
# ---------------------------------------------------------------------------

def first_time(events, name, level, after=0.0):
    """First time at or after `after` at which output name reads level."""
    previous = None
    for time, levels in events:
        if name not in levels:
            raise ResultError(f"trace holds no output {name}")
        if previous is not None and time < previous:
            raise ResultError("trace times go backwards")
        previous = time
        if time >= after and levels[name] == level:
            return time
    return None


def lock_time_us(events, release_s):
    """Time from reset release to the first rise of lock, in microseconds."""
    time = first_time(events, "lock", 1, after=release_s)
    if time is None:
        raise ResultError("lock never rose")
    return (time - release_s) * 1e6


def ever(events, name, level, start=0.0, stop=float("inf")):
    """True if output name read level at any time in [start, stop)."""
    return any(start <= time < stop and levels[name] == level for time, levels in events)


# ---------------------------------------------------------------------------
# Rules and counts the cases predict
# ---------------------------------------------------------------------------

def d_range(product, code_min, code_max):
    """Least and greatest count difference D for which a code of code_min to
    code_max meets product within half a code."""
    if not (isinstance(product, int) and isinstance(code_min, int) and isinstance(code_max, int)):
        raise ValueError("product and codes must be integers")
    if product <= 0 or code_min < 1 or code_max < code_min:
        raise ValueError(f"no code range {code_min} to {code_max} for product {product}")
    low = -(-2 * product // (2 * code_max + 1))
    high = 2 * product // (2 * code_min - 1)
    return low, high


def window_counts(delivered_at, ends, length, latency):
    """Edges delivered over windows of length clk toggles that end at the
    toggle numbers in ends, moved back by the logic's latency in toggles.
    delivered_at[n] holds the edges delivered before toggle n + 1."""
    if length <= 0 or latency < 0:
        raise ValueError("window length and latency must be positive")
    counts = []
    for end in ends:
        last = end - latency - 1
        first = last - length
        if first < 0 or last >= len(delivered_at):
            raise ResultError(f"window ending at toggle {end} lies outside the record")
        counts.append(delivered_at[last] - delivered_at[first])
    return counts


def lock_window(counts, target, error):
    """Window, counted from 1, at whose end the lock rule first holds: it and
    the window before each within error of target, their sum within error
    of twice the target. None if no pair passes."""
    for index in range(1, len(counts)):
        first, second = counts[index - 1], counts[index]
        if (abs(first - target) <= error and abs(second - target) <= error
                and abs(first + second - 2 * target) <= error):
            return index + 1
    return None


def first_off(counts, target, error):
    """Index of the first count error or more from target, or None."""
    for index, count in enumerate(counts):
        if abs(count - target) >= error:
            return index
    return None


# ---------------------------------------------------------------------------
# Case records
# ---------------------------------------------------------------------------

def read_records(path):
    """One JSON record a line, each {case, checks: [{name, ok, detail}], figures}."""
    records = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            try:
                record = json.loads(line)
            except ValueError as failure:
                raise ResultError(f"{path}:{number}: {failure}") from failure
            if (not isinstance(record, dict) or not isinstance(record.get("case"), str)
                    or not isinstance(record.get("checks"), list)):
                raise ResultError(f"{path}:{number}: not a case record")
            for check in record["checks"]:
                if not isinstance(check, dict) or not isinstance(check.get("ok"), bool):
                    raise ResultError(f"{path}:{number}: garbled check {check!r}")
            records.append(record)
    return records


def count_failures(records, cases):
    """Failed checks over the expected cases. A case with no record or no
    check did not run, and counts as one failure."""
    by_case = {}
    for record in records:
        if record["case"] in by_case:
            raise ResultError(f"case {record['case']} recorded twice")
        if record["case"] not in cases:
            raise ResultError(f"unexpected case {record['case']}")
        by_case[record["case"]] = record
    failures = 0
    lines = []
    for case in cases:
        record = by_case.get(case)
        if record is None or not record["checks"]:
            failures += 1
            lines.append(f"{case:24s} FAIL  did not run")
            continue
        failed = [check for check in record["checks"] if not check["ok"]]
        failures += len(failed)
        verdict = "pass" if not failed else f"FAIL  {len(failed)} of {len(record['checks'])}"
        lines.append(f"{case:24s} {verdict}")
        for check in record["checks"]:
            mark = "ok  " if check["ok"] else "MISS"
            lines.append(f"    {mark} {check['name']}  {check.get('detail', '')}".rstrip())
        for name, value in sorted(record.get("figures", {}).items()):
            lines.append(f"    {name}: {value}")
    return failures, lines
