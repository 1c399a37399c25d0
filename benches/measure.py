# ---------------------------------------------------------------------------
# measure.py : waveform measurements for the dilcpll benches
# ---------------------------------------------------------------------------

import math
import os
import re

import numpy as np


class MeasureError(Exception):
    """A measurement that cannot be made from the data given."""


# ---------------------------------------------------------------------------
# Argument checks
# ---------------------------------------------------------------------------

def _vector(values, label):
    array = np.asarray(values, dtype=float).ravel()
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{label} holds a non-finite value")
    return array


def _pair(t, v, label="v"):
    t = _vector(t, "t")
    v = _vector(v, label)
    if t.size != v.size:
        raise MeasureError(f"t has {t.size} samples but {label} has {v.size}")
    if t.size < 2:
        raise MeasureError(f"need at least 2 samples, got {t.size}")
    if np.any(np.diff(t) <= 0.0):
        raise MeasureError("t is not strictly increasing")
    return t, v


def _window(errors, cycles):
    errors = _vector(errors, "errors")
    if int(cycles) != cycles or cycles < 1:
        raise MeasureError(f"cycles must be a positive integer, got {cycles}")
    cycles = int(cycles)
    if errors.size < cycles:
        raise MeasureError(f"need {cycles} errors, got {errors.size}")
    return errors[-cycles:]


# ---------------------------------------------------------------------------
# Waveform files
# ---------------------------------------------------------------------------

def _aliases(name):
    """Other spellings ngspice uses for the same vector."""
    name = name.lower()
    found = [name]
    voltage = re.fullmatch(r"v\(([^,()]+)\)", name)
    current = re.fullmatch(r"i\(([^,()]+)\)", name)
    if voltage:
        found.append(voltage.group(1))
    elif current:
        found.append(current.group(1) + "#branch")
    elif name.endswith("#branch"):
        found.append("i(" + name[:-len("#branch")] + ")")
    else:
        found.append("v(" + name + ")")
    return found


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _find_bad_row(path, lines, width):
    for number, line in enumerate(lines[1:], start=2):
        cells = line.split()
        if len(cells) != width:
            raise MeasureError(f"{path}:{number}: {len(cells)} values, header has {width}")
        if not all(_is_number(cell) for cell in cells):
            raise MeasureError(f"{path}:{number}: non-numeric value")
    raise MeasureError(f"{path}: unreadable data rows")


def read_wrdata(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if isinstance(names, str):
        names = [names]
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path, "r", errors="replace") as handle:
        lines = [line for line in handle.read().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    header = lines[0].split()
    if _is_number(header[0]):
        raise MeasureError(f"{path}: first line is data, not vector names")
    if len(lines) < 2:
        raise MeasureError(f"{path}: header only, no data rows")

    try:
        data = np.loadtxt(lines[1:], dtype=float, ndmin=2, comments=None)
    except ValueError:
        data = None
    if data is None or data.shape[1] != len(header):
        _find_bad_row(path, lines, len(header))
    bad = np.nonzero(~np.all(np.isfinite(data), axis=1))[0]
    if bad.size:
        raise MeasureError(f"{path}:{bad[0] + 2}: non-finite value")

    # ngspice prints 8 digits by default, which can merge two time points
    # late in a long run; set numdgt=12 in the deck to avoid it
    repeat = np.nonzero(np.diff(data[:, 0]) <= 0.0)[0]
    if repeat.size:
        raise MeasureError(
            f"{path}:{repeat[0] + 3}: {header[0]} not increasing "
            f"(raise numdgt if the values repeat)")

    # exact spelling first, then ngspice's other forms of the same vector
    columns = {}
    for index, label in enumerate(header):
        columns.setdefault(label.lower(), index)
    result = {}
    for name in names:
        if name == "time":
            result[name] = data[:, 0].copy()
            continue
        index = next((columns[alias] for alias in _aliases(name)
                      if alias in columns), None)
        if index is None:
            raise MeasureError(
                f"{path}: no vector {name} (have {' '.join(header)})")
        result[name] = data[:, index].copy()
    return result


def ngspice_failed(log_text):
    """True when an ngspice batch log shows a fatal error."""
    patterns = (
        r"\bError\b",
        r"\bERROR\b",
        r"error:",
        r"fatal",
        r"singular matrix",
        r"timestep too small",
        r"no such vector",
        r"simulation\(s\) aborted",
    )
    for pattern in patterns:
        flags = 0 if pattern in (r"\bError\b", r"\bERROR\b") else re.IGNORECASE
        if re.search(pattern, log_text, flags):
            return True
    return False


# ---------------------------------------------------------------------------
# Edges and frequency
# ---------------------------------------------------------------------------

def crossings(t, v, level, direction="rise"):
    """Linearly interpolated times where v crosses level."""
    t, v = _pair(t, v)
    if direction not in ("rise", "fall", "both"):
        raise MeasureError(f"direction must be rise, fall or both, not {direction}")

    # a sample exactly at level counts as above, so a touch is one edge
    above = v >= level
    rise = ~above[:-1] & above[1:]
    fall = above[:-1] & ~above[1:]
    if direction == "rise":
        picked = rise
    elif direction == "fall":
        picked = fall
    else:
        picked = rise | fall
    index = np.nonzero(picked)[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def frequency(t, v, level, start=0.0):
    """Frequency in Hz from the mean period of rising crossings after start."""
    edges = crossings(t, v, level, "rise")
    edges = edges[edges >= start]
    if edges.size < 3:
        raise MeasureError(f"need 3 rising crossings after {start}, got {edges.size}")
    return (edges.size - 1) / (edges[-1] - edges[0])


def diff_frequency(t, vp, vn, start=0.0):
    """Frequency in Hz of a differential signal from zero crossings."""
    vp = _vector(vp, "vp")
    vn = _vector(vn, "vn")
    if vp.size != vn.size:
        raise MeasureError(f"vp has {vp.size} samples but vn has {vn.size}")
    return frequency(t, vp - vn, 0.0, start)


# ---------------------------------------------------------------------------
# Phase error and lock
# ---------------------------------------------------------------------------

def phase_errors(ref_edges, fb_edges, period):
    """Feedback edge minus reference edge, positive when fb lags."""
    ref_edges = _vector(ref_edges, "ref_edges")
    fb_edges = _vector(fb_edges, "fb_edges")
    if not period > 0.0:
        raise MeasureError(f"period must be positive, got {period}")
    if ref_edges.size == 0:
        raise MeasureError("no reference edges")
    if fb_edges.size == 0:
        raise MeasureError("no feedback edges")
    for label, edges in (("ref_edges", ref_edges), ("fb_edges", fb_edges)):
        if np.any(np.diff(edges) <= 0.0):
            raise MeasureError(f"{label} not increasing")

    after = np.searchsorted(fb_edges, ref_edges)
    before = np.clip(after - 1, 0, fb_edges.size - 1)
    after = np.clip(after, 0, fb_edges.size - 1)
    late = fb_edges[after] - ref_edges
    early = fb_edges[before] - ref_edges
    errors = np.where(np.abs(late) < np.abs(early), late, early)

    slipped = np.nonzero(np.abs(errors) >= period / 2.0)[0]
    if slipped.size:
        first = slipped[0]
        raise MeasureError(
            f"reference edge {first} at {ref_edges[first]:.6e} s has no feedback "
            f"edge within half a period (cycle slip or missing edge)")

    # a fast feedback clock always finds a near edge, so also require
    # exactly one feedback edge per reference cycle
    chosen = np.where(np.abs(late) < np.abs(early), after, before)
    skipped = np.nonzero(np.diff(chosen) != 1)[0]
    if skipped.size:
        first = skipped[0]
        raise MeasureError(
            f"reference edges {first} and {first + 1} enclose "
            f"{chosen[first + 1] - chosen[first]} feedback edges (cycle slip)")
    return errors


def settled_offset(errors, cycles=50):
    """Mean and spread of the last cycles errors."""
    window = _window(errors, cycles)
    return float(np.mean(window)), float(np.max(window) - np.min(window))


def lock_ok(errors, cycles=50, limit=50e-12, spread=10e-12):
    """Lock flag, settled offset and spread over the last cycles errors."""
    window = _window(errors, cycles)
    offset = float(np.mean(window))
    width = float(np.max(window) - np.min(window))
    ok = int(bool(np.all(np.abs(window) <= limit)) and width < spread)
    return ok, offset, width


# ---------------------------------------------------------------------------
# Loop judgement
# ---------------------------------------------------------------------------

def edge_errors(ref_edges, fb_edges):
    """Nearest fb edge minus each ref edge, and the number of reference
    cycles that did not hold exactly one fb edge."""
    ref_edges = _vector(ref_edges, "ref_edges")
    fb_edges = _vector(fb_edges, "fb_edges")
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise MeasureError("no reference or no feedback edges")
    after = np.clip(np.searchsorted(fb_edges, ref_edges), 0, fb_edges.size - 1)
    before = np.clip(after - 1, 0, fb_edges.size - 1)
    late = fb_edges[after] - ref_edges
    early = fb_edges[before] - ref_edges
    nearest = np.abs(late) < np.abs(early)
    chosen = np.where(nearest, after, before)
    return np.where(nearest, late, early), int(np.count_nonzero(np.diff(chosen) != 1))


def vco_counts(ref_edges, vco_edges):
    """VCO periods in each reference period, interpolated between VCO edges."""
    ref_edges = _vector(ref_edges, "ref_edges")
    vco_edges = _vector(vco_edges, "vco_edges")
    if vco_edges.size < 2 or ref_edges.size < 2:
        raise MeasureError("need at least 2 reference and 2 VCO edges")
    if ref_edges[0] < vco_edges[0] or ref_edges[-1] >= vco_edges[-1]:
        raise MeasureError("reference edges reach outside the VCO edges")
    index = np.searchsorted(vco_edges, ref_edges, side="right") - 1
    phase = index + (ref_edges - vco_edges[index]) / (vco_edges[index + 1] - vco_edges[index])
    return np.diff(phase)


def _lock_window(t, ref, fb, level, period, start, cycles):
    """The last cycles + 1 reference edges after start, and every fb edge."""
    ref_edges = crossings(t, ref, level)
    ref_edges = ref_edges[(ref_edges > start) & (ref_edges < t[-1] - period / 2)]
    if ref_edges.size < cycles + 1:
        raise MeasureError(f"need {cycles + 1} reference edges after {start}, "
                           f"got {ref_edges.size}")
    fb_edges = crossings(t, fb, level)
    if fb_edges.size == 0:
        raise MeasureError("no feedback edges")
    return ref_edges[-(cycles + 1):], fb_edges


def _judge_window(window, fb_edges, counts, period, divide, limit, spread):
    errors, slips = edge_errors(window, fb_edges)
    inside = fb_edges[(fb_edges >= window[0] - period / 2) & (fb_edges < window[-1] + period / 2)]
    slips = max(slips, abs(inside.size - window.size))
    count_error = float(np.max(np.abs(counts - divide)))

    errors = errors[1:]
    worst = float(errors[np.argmax(np.abs(errors))])
    width = float(np.max(errors) - np.min(errors))
    ok = (slips == 0 and abs(worst) <= limit and width < spread
          and count_error * period / divide < spread)
    return {"ok": int(ok), "offset": float(np.mean(errors)), "spread": width,
            "worst": worst, "slips": slips, "count_error": count_error,
            "end": float(window[-1])}


def _check_division(period, divide):
    if not period > 0.0 or int(divide) != divide or divide < 1:
        raise MeasureError(f"bad period {period} or divide {divide}")


def judge_lock(t, ref, fb, vco_p, vco_n, level, period, divide, start=0.0,
               cycles=50, limit=50e-12, spread=10e-12):
    """Lock over the last cycles reference periods after start.

    Every fb minus ref edge difference must lie within limit, their spread
    under spread, fb must keep one edge a reference period, and the VCO
    (vco_p minus vco_n) must make exactly divide periods in each reference
    period, to within a drift of spread a period."""
    t, ref = _pair(t, ref, "ref")
    fb = _pair(t, fb, "fb")[1]
    vco = _pair(t, vco_p, "vco_p")[1] - _pair(t, vco_n, "vco_n")[1]
    _check_division(period, divide)
    window, fb_edges = _lock_window(t, ref, fb, level, period, start, cycles)
    counts = vco_counts(window, crossings(t, vco, 0.0))
    return _judge_window(window, fb_edges, counts, period, divide, limit, spread)


def judge_lock_phase(t, ref, fb, vco_phase, level, period, divide, start=0.0,
                     cycles=50, limit=50e-12, spread=10e-12):
    """judge_lock for an oscillator given as its phase in cycles, as a
    behavioural oscillator gives it, instead of as a waveform."""
    t, ref = _pair(t, ref, "ref")
    fb = _pair(t, fb, "fb")[1]
    phase = _pair(t, vco_phase, "vco_phase")[1]
    _check_division(period, divide)
    if np.any(np.diff(phase) < 0.0):
        raise MeasureError("the oscillator phase runs backwards")
    window, fb_edges = _lock_window(t, ref, fb, level, period, start, cycles)
    counts = np.diff(np.interp(window, t, phase))
    return _judge_window(window, fb_edges, counts, period, divide, limit, spread)


def correction(errors, offset=0.0):
    """How far a short run's PFD error moved towards offset from its first
    edge to its last (s), positive for a correction of the right sign, and
    the largest step between two errors."""
    errors = _vector(errors, "errors")
    if errors.size < 3:
        raise MeasureError(f"need 3 errors or more, got {errors.size}")
    first = errors[0] - offset
    if first == 0.0:
        raise MeasureError("the run starts at its offset, so no correction can show")
    moved = float(np.sign(first) * (errors[0] - errors[-1]))
    return moved, float(np.max(np.abs(np.diff(errors))))


def step_agreement(measured, modelled, settle=50):
    """Largest gap between two PFD error sequences, each less the mean of its
    own last settle errors, in percent of the measured initial step (its
    first error less its settled offset)."""
    measured = _vector(measured, "measured")
    modelled = _vector(modelled, "modelled")
    if measured.size != modelled.size:
        raise MeasureError(f"measured has {measured.size} errors, modelled {modelled.size}")
    _window(measured, settle)
    measured = measured - np.mean(measured[-settle:])
    modelled = modelled - np.mean(modelled[-settle:])
    step = abs(measured[0])
    if step == 0.0:
        raise MeasureError("the measured sequence starts settled, no step to compare")
    return float(100.0 * np.max(np.abs(measured - modelled)) / step)


# ---------------------------------------------------------------------------
# Supply power
# ---------------------------------------------------------------------------

def _integral(t, v):
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)))


def average_power(t, current, vdd, start, stop):
    """Mean power in W drawn from a supply over [start, stop]."""
    t, current = _pair(t, current, "current")
    if not stop > start:
        raise MeasureError(f"stop {stop} is not after start {start}")
    if start < t[0] or stop > t[-1]:
        raise MeasureError(
            f"window {start}..{stop} lies outside the data {t[0]}..{t[-1]}")

    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(times, t, current)
    mean = _integral(times, values) / (stop - start)

    # ngspice counts current into the source's plus node, so a supply
    # delivering power reads negative
    if mean > 0.0:
        raise MeasureError(
            f"mean supply current is positive ({mean:.3e} A), probe reversed")
    return -mean * vdd


# ---------------------------------------------------------------------------
# Oscillator tuning
# ---------------------------------------------------------------------------

def band_overlap_pct(ranges):
    """Least overlap of adjacent bands in percent of the narrower band."""
    bands = [(float(low), float(high)) for low, high in ranges]
    if len(bands) < 2:
        raise MeasureError(f"need at least 2 bands, got {len(bands)}")
    for code, (low, high) in enumerate(bands):
        if not (math.isfinite(low) and math.isfinite(high)) or high <= low:
            raise MeasureError(f"band {code} range ({low}, {high}) is empty")

    worst = None
    for (low_a, high_a), (low_b, high_b) in zip(bands, bands[1:]):
        shared = max(0.0, min(high_a, high_b) - max(low_a, low_b))
        narrower = min(high_a - low_a, high_b - low_b)
        overlap = 100.0 * shared / narrower
        worst = overlap if worst is None else min(worst, overlap)
    return worst


def _sweep(v, f):
    v = _vector(v, "v")
    f = _vector(f, "f")
    if v.size != f.size:
        raise MeasureError(f"v has {v.size} samples but f has {f.size}")
    if v.size < 2:
        raise MeasureError(f"need at least 2 samples, got {v.size}")
    step = np.diff(v)
    if not (np.all(step > 0.0) or np.all(step < 0.0)):
        raise MeasureError("v is not strictly monotonic")
    return v, f


def tuning_gain(v, f):
    """Slopes df/dv in Hz/V at the midpoints of the sweep."""
    v, f = _sweep(v, f)
    return np.diff(f) / np.diff(v)


def chord_over_local(v, f, v_lo=0.5, v_hi=1.3, v_mid=0.9):
    """Chord gain from v_lo to v_hi over the local gain at v_mid."""
    v, f = _sweep(v, f)
    if v[0] > v[-1]:
        v, f = v[::-1], f[::-1]
    for label, point in (("v_lo", v_lo), ("v_hi", v_hi), ("v_mid", v_mid)):
        if point < v[0] or point > v[-1]:
            raise MeasureError(f"{label} = {point} outside the sweep {v[0]}..{v[-1]}")
    if not v_hi > v_lo:
        raise MeasureError(f"v_hi {v_hi} is not above v_lo {v_lo}")

    chord = (np.interp(v_hi, v, f) - np.interp(v_lo, v, f)) / (v_hi - v_lo)

    # on a sample use its two neighbours, else the two samples around v_mid
    hit = np.nonzero(np.isclose(v, v_mid, rtol=0.0, atol=1e-9))[0]
    if hit.size and 0 < hit[0] < v.size - 1:
        lower, upper = hit[0] - 1, hit[0] + 1
    else:
        upper = int(np.clip(np.searchsorted(v, v_mid, side="right"), 1, v.size - 1))
        lower = upper - 1
    local = (f[upper] - f[lower]) / (v[upper] - v[lower])
    if local == 0.0:
        raise MeasureError(f"local gain at {v_mid} V is zero")
    return float(chord / local)
