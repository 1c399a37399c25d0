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
