# ---------------------------------------------------------------------------
# logic_cases.py : cocotb cases of pll_ctrl against the loop model
# ---------------------------------------------------------------------------

import json
import os
import pathlib

import cocotb
from cocotb.triggers import RisingEdge, Timer

from harness import reset, read_register, run_until, signal, write_register
from logic_results import (d_range, ever, first_off, first_time, lock_time_us, lock_window,
                           window_counts)

from model import params as parameter_set

CASES_DIR = pathlib.Path(os.environ.get("LOGIC_CASES_DIR",
                                        pathlib.Path(__file__).resolve().parent.parent
                                        / "tests" / "cases"))
RESULTS = os.environ.get("LOGIC_RESULTS", "logic_results.jsonl")

# Logic constants the checks use
TARGET_COUNT   = 128
BAND_ERROR     = 3
LOCK_ERROR     = 1
LOL_ERROR      = 2
LOCK_WINDOW    = 64
TRIM_WINDOW    = 192
TRIM_PRODUCT   = 155
CODE_MIN       = 8
CODE_MAX       = 31
LOCK_LIMIT_US  = 12.0
CYCLES_PER_US  = 100

# Register map
A_CONTROL      = 0x0
A_BAND_SET     = 0x1
A_TRIM_SET     = 0x2
A_LOOP_SET     = 0x3
A_STATUS       = 0x4
A_STATE        = 0x5
A_BAND         = 0x6
A_TRIM         = 0x7
A_BAND_COUNT   = 0x8

S_STARTUP      = 0
S_BAND_COUNT   = 2
S_LOCKED       = 9

# Output levels in reset
RESET_LEVELS   = {"band": 4, "trim": 16, "pfd_en": 0, "int_hold": 0, "int_preset": 1,
                  "cal_up": 0, "cal_dn": 0, "lock": 0, "lol": 0, "cal_fail": 0, "drift": 0}


def load_params(corner):
    return parameter_set.load(CASES_DIR / f"logic_params_{corner}.json")


def target_frequency(params):
    return params["f_ref"] * params["divide"]


def band_frequency(params, band, vctl_i=None, vctl_p=None):
    """VCO frequency of a band with the preset and mid taps applied."""
    return parameter_set.vco_frequency(params, band,
                                       params["vpre"] if vctl_i is None else vctl_i,
                                       params["vmid"] if vctl_p is None else vctl_p)


def expected_count(params, frequency, cycles):
    """fb_div2 edges (both) over clk cycles: one per fb period."""
    return frequency / params["divide"] * cycles * 2.0 / params["f_ref"]


def count_frequency(params, count, cycles):
    """VCO frequency whose fb_div2 edges over clk cycles number count."""
    return count * params["divide"] * params["f_ref"] / (2.0 * cycles)


def trim_rule(d_count):
    return min(range(CODE_MIN, CODE_MAX + 1), key=lambda code: abs(code * d_count - TRIM_PRODUCT))


class Case:
    def __init__(self, dut, name):
        self.dut = dut
        self.name = name
        self.checks = []
        self.figures = {}

    def check(self, name, ok, detail=""):
        self.checks.append({"name": name, "ok": bool(ok), "detail": detail})
        self.dut._log.info("%s %s: %s %s", self.name, "ok" if ok else "MISS", name, detail)

    def figure(self, name, value):
        self.figures[name] = value

    def save(self):
        with open(RESULTS, "a") as handle:
            handle.write(json.dumps({"case": self.name, "checks": self.checks,
                                     "figures": self.figures}) + "\n")


def recorded(function):
    """Run a case body and always write its record, a crash as a failed check."""
    async def wrapper(dut):
        case = Case(dut, function.__name__)
        try:
            await function(dut, case)
        except Exception as failure:
            case.check("ran to the end", False, f"{type(failure).__name__}: {failure}")
            raise
        finally:
            case.save()
    wrapper.__name__ = function.__name__
    wrapper.__qualname__ = function.__qualname__
    return cocotb.test()(wrapper)


async def lock_from_reset(dut, params, limit_us=30.0, **options):
    harness = await reset(dut, params, **options)
    await run_until(dut, lambda: signal(dut, "lock") or signal(dut, "cal_fail"),
                    int(limit_us * CYCLES_PER_US))
    return harness


# ---------------------------------------------------------------------------
# Normal lock at each corner's parameter set
# ---------------------------------------------------------------------------

async def normal_lock(dut, case, corner):
    params = load_params(corner)
    harness = await lock_from_reset(dut, params, vctl_i=0.0)
    events = harness.events
    release = harness.release_us * 1e-6

    locked = signal(dut, "lock") == 1
    case.check("lock rises", locked)
    case.check("cal_fail stays low", signal(dut, "cal_fail") == 0)
    if locked:
        lock_us = lock_time_us(events + [(harness.model.time, harness.read_outputs())], release)
        case.figure("lock_us", round(lock_us, 3))
        case.check("lock within 12 us of reset", lock_us <= LOCK_LIMIT_US, f"{lock_us:.2f} us")

    # Band: the nearest at the preset, within the counter's one count
    band = signal(dut, "band")
    counts = [expected_count(params, band_frequency(params, code), LOCK_WINDOW) for code in range(8)]
    best = min(abs(count - TARGET_COUNT) for count in counts)
    case.figure("band", band)
    case.figure("band_count", int(dut.u_seq.band_count.value))
    case.check("band nearest the target", abs(counts[band] - TARGET_COUNT) <= best + 1.0,
               f"band {band} expects {counts[band]:.2f}")

    # Trim: D within one count of the model's, code by the rule
    d_count = int(dut.u_seq.d_count.value.to_signed())
    d_model = (expected_count(params, band_frequency(params, band, vctl_p=params["vtap_lo"]), TRIM_WINDOW)
               - expected_count(params, band_frequency(params, band, vctl_p=params["vtap_hi"]), TRIM_WINDOW))
    trim = signal(dut, "trim")
    case.figure("d_count", d_count)
    case.figure("trim", trim)
    # Each of the two counts is off by less than one, so D by less than two
    case.check("D within two counts of the model", abs(d_count - d_model) < 2.0,
               f"D {d_count}, model {d_model:.2f}")
    case.check("trim code by the rule", trim == trim_rule(d_count), f"code {trim}")

    # Lock held, on frequency over the four windows
    edges, first = harness.fb_edges, harness.last_edge
    lost = await run_until(dut, lambda: not signal(dut, "lock") or signal(dut, "lol"),
                           4 * LOCK_WINDOW)
    case.check("lock held for four windows", not lost)
    mean = (harness.fb_edges - edges) * params["divide"] / (harness.last_edge - first)
    error = mean - target_frequency(params)
    case.check("mean VCO frequency within 1 MHz of the target", abs(error) < 1e6,
               f"{error / 1e6:+.4f} MHz")
    harness.stop()


@recorded
async def lock_tt(dut, case):
    await normal_lock(dut, case, "tt")


@recorded
async def lock_ss(dut, case):
    await normal_lock(dut, case, "ss")


@recorded
async def lock_ff(dut, case):
    await normal_lock(dut, case, "ff")


# ---------------------------------------------------------------------------
# Calibration failure: no band reaches the target
# ---------------------------------------------------------------------------

@recorded
async def no_band_reaches(dut, case):
    params = load_params("tt")
    target = target_frequency(params)

    # Too slow in every band, then too fast in every band
    shifts = {"slow": target - band_frequency(params, 0) - 300e6,
              "fast": target - band_frequency(params, 7) + 300e6}
    for label, shift in shifts.items():
        harness = await reset(dut, params)
        harness.model.frequency_shift = shift
        failed = await run_until(dut, lambda: signal(dut, "cal_fail"), 15 * CYCLES_PER_US)
        await run_until(dut, lambda: False, 5 * CYCLES_PER_US)
        events = harness.events + [(harness.model.time, harness.read_outputs())]
        case.check(f"cal_fail, all bands {label}", failed)
        case.check(f"lock never rises, all bands {label}", not ever(events, "lock", 1))
        edge_band = 0 if label == "slow" else 7
        case.check(f"band ends at {edge_band}", signal(dut, "band") == edge_band,
                   f"band {signal(dut, 'band')}")
        harness.stop()


# ---------------------------------------------------------------------------
# VCO railed 20 MHz short of the target
# ---------------------------------------------------------------------------

@recorded
async def railed_20mhz(dut, case):
    params = load_params("tt")
    target = target_frequency(params)

    # While the loop is closed the VCO is slowed until, with vctl_i at its
    # 0 V rail and vctl_p at vmid, it runs 20 MHz short. The proportional
    # path then holds the frequency with a static phase error, so the
    # windows read about 128 while vi_low is set.
    short = target - 20e6
    windows = []
    done_before = [0]

    def shift(harness):
        model = harness.model
        if not model.pfd_en:
            model.frequency_shift = 0.0
            if windows and windows[-1] is not None:
                windows.append(None)
            return
        model.frequency_shift = short - band_frequency(params, model.band, vctl_i=0.0)
        logic = harness.dut.u_seq
        done = int(logic.window_done.value)
        if done and not done_before[0]:
            windows.append((int(logic.window_result.value), model.vi_low))
        done_before[0] = done

    harness = await reset(dut, params)
    harness.hooks.append(shift)
    await run_until(dut, lambda: signal(dut, "cal_fail"), 60 * CYCLES_PER_US)
    events = harness.events + [(harness.model.time, harness.read_outputs())]

    closures = sum(1 for index in range(1, len(events))
                   if events[index][1]["pfd_en"] and not events[index - 1][1]["pfd_en"])
    case.figure("loop_closures", closures)
    # Pairs of windows that meet the count terms of the lock rule
    def meets(first, second):
        return (abs(first - TARGET_COUNT) <= 1 and abs(second - TARGET_COUNT) <= 1
                and abs(first + second - 2 * TARGET_COUNT) <= 1)

    pairs = [(first, second) for first, second in zip(windows, windows[1:])
             if first is not None and second is not None and first[1] and second[1]]
    passing = sum(1 for first, second in pairs if meets(first[0], second[0]))
    railed = [window[0] for window in windows if window is not None and window[1]]
    case.figure("windows_read_railed", " ".join(str(count) for count in sorted(set(railed))))
    case.figure("window_pairs_passing", passing)
    case.check("window pairs meet the count terms while railed", passing > 0,
               f"{passing} pairs")
    case.check("lock never rises", not ever(events, "lock", 1))
    case.check("drift rises", ever(events, "drift", 1))
    case.check("lol stays low", not ever(events, "lol", 1))
    case.check("cal_fail after three attempts", signal(dut, "cal_fail") == 1 and closures == 3,
               f"{closures} loop closures")
    harness.stop()


# ---------------------------------------------------------------------------
# Target evenly between two bands, swept fb_div2 phase
# ---------------------------------------------------------------------------

@recorded
async def straddle_phases(dut, case):
    params = load_params("tt")
    target = target_frequency(params)
    lower = min(max(parameter_set.lock_band(params), 0), 6)
    shift = target - 0.5 * (band_frequency(params, lower) + band_frequency(params, lower + 1))
    case.figure("bands", f"{lower} and {lower + 1}")

    for index in range(16):
        phase = index / 16.0
        harness = await reset(dut, params, phase=phase)
        harness.model.frequency_shift = shift
        await run_until(dut, lambda: signal(dut, "cal_up") or signal(dut, "cal_fail"),
                        8 * CYCLES_PER_US)
        band = signal(dut, "band")
        ok = signal(dut, "cal_fail") == 0 and signal(dut, "cal_up") == 1 and band in (lower, lower + 1)
        case.check(f"phase {index}/16", ok,
                   f"band {band}, count {int(dut.u_seq.band_count.value)}, cal_fail {signal(dut, 'cal_fail')}")
        harness.stop()


# ---------------------------------------------------------------------------
# Kept band count at the cal_fail boundary, swept fb_div2 phase
# ---------------------------------------------------------------------------

@recorded
async def half_count_phases(dut, case):
    params = load_params("tt")

    # Every band fast, the slowest counting half a count inside the
    # cal_fail limit, so the phase decides between the two readings.
    boundary = TARGET_COUNT + BAND_ERROR - 0.5
    shift = count_frequency(params, boundary, LOCK_WINDOW) - band_frequency(params, 7)
    case.figure("expected_count", round(expected_count(params, band_frequency(params, 7) + shift,
                                                       LOCK_WINDOW), 3))
    readings = set()

    for index in range(16):
        harness = await reset(dut, params, phase=index / 16.0)
        harness.model.frequency_shift = shift
        await run_until(dut, lambda: signal(dut, "cal_up") or signal(dut, "cal_fail"),
                        8 * CYCLES_PER_US)
        band = signal(dut, "band")
        count = int(dut.u_seq.band_count.value)
        readings.add(count)
        failed = signal(dut, "cal_fail")
        fails_by_rule = abs(count - TARGET_COUNT) >= BAND_ERROR
        ok = (band == 7 and count in (int(boundary), int(boundary) + 1)
              and failed == fails_by_rule and signal(dut, "cal_up") == (not fails_by_rule))
        case.check(f"phase {index}/16", ok, f"band {band}, count {count}, cal_fail {failed}")
        harness.stop()

    case.figure("readings", " ".join(str(count) for count in sorted(readings)))
    case.check("both readings met over the phases", len(readings) == 2)


# ---------------------------------------------------------------------------
# Count difference D at and beyond the ends of the trim range
# ---------------------------------------------------------------------------

@recorded
async def trim_range(dut, case):
    params = load_params("tt")
    low, high = d_range(TRIM_PRODUCT, CODE_MIN, CODE_MAX)
    case.figure("d_range", f"{low} to {high}")

    for d_set in (low - 1, low, high, high + 1):
        # Each tap held at a frequency that counts a whole number of edges
        count_hi = 3 * TARGET_COUNT - d_set // 2
        tap_frequency = {"hi": count_frequency(params, count_hi, TRIM_WINDOW),
                         "lo": count_frequency(params, count_hi + d_set, TRIM_WINDOW)}

        def hold(harness):
            model = harness.model
            tap = "hi" if model.cal_up else "lo" if model.cal_dn else None
            if tap is None:
                model.frequency_shift = 0.0
            else:
                vctl_p = params["vtap_" + tap]
                model.frequency_shift = (tap_frequency[tap]
                                         - band_frequency(params, model.band, vctl_p=vctl_p))

        harness = await reset(dut, params)
        harness.hooks.append(hold)
        await run_until(dut, lambda: signal(dut, "pfd_en") or signal(dut, "cal_fail"),
                        10 * CYCLES_PER_US)
        d_count = int(dut.u_seq.d_count.value.to_signed())
        outside = not low <= d_set <= high
        failed = signal(dut, "cal_fail")
        detail = f"D {d_count}, cal_fail {failed}, trim {signal(dut, 'trim')}"
        case.check(f"D {d_set} counted", d_count == d_set, detail)
        if outside:
            case.check(f"D {d_set} sets cal_fail", failed == 1 and signal(dut, "lock") == 0, detail)
        else:
            case.check(f"D {d_set} closes the loop at the rule's code",
                       failed == 0 and signal(dut, "pfd_en") == 1
                       and signal(dut, "trim") == trim_rule(d_set), detail)
        harness.stop()


# ---------------------------------------------------------------------------
# Asynchronous reset while locked
# ---------------------------------------------------------------------------

async def edges_to_release(dut, clock, released, limit=8):
    """Rising edges of clock until released() reads 1, checked 1 ns after each."""
    for edges in range(1, limit + 1):
        await RisingEdge(clock)
        await Timer(1, unit="ns")
        if released():
            return edges
    return None


@recorded
async def async_reset(dut, case):
    params = load_params("tt")
    harness = await lock_from_reset(dut, params)
    case.check("lock before the reset", signal(dut, "lock") == 1)

    # Asserted and released 3 ns after a clk rising edge
    await RisingEdge(dut.clk)
    await Timer(3, unit="ns")
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    levels = harness.read_outputs()
    case.check("outputs at reset levels before the next clk edge", levels == RESET_LEVELS,
               str({name: level for name, level in levels.items() if RESET_LEVELS[name] != level}))
    counter = dut.u_fb_counter
    cleared = int(counter.rise_binary.value) == 0 and int(counter.fall_binary.value) == 0
    case.check("fb_div2 counters cleared without a clock edge", cleared)

    await run_until(dut, lambda: False, 3)
    await Timer(3, unit="ns")
    dut.rst_n.value = 1
    fb_task = cocotb.start_soon(edges_to_release(dut, dut.fb_div2,
                                                 lambda: int(dut.fb_rst_n.value) == 1))
    clk_edges = await edges_to_release(dut, dut.clk, lambda: int(dut.clk_rst_n.value) == 1)
    fb_edges = await fb_task
    case.figure("release_clk_edges", clk_edges)
    case.figure("release_fb_div2_edges", fb_edges)
    case.check("clk domain released at the second clk edge", clk_edges == 2)
    case.check("fb_div2 domain released at the second fb_div2 edge", fb_edges == 2)

    relocked = await run_until(dut, lambda: signal(dut, "lock") or signal(dut, "cal_fail"),
                               15 * CYCLES_PER_US)
    case.check("lock after the reset", relocked and signal(dut, "lock") == 1)
    harness.stop()


# ---------------------------------------------------------------------------
# Terms of the lock rule, one window pair at a time
# ---------------------------------------------------------------------------

S_ACQUIRE = 8

# Readings wanted in the first three windows after the loop closes. The
# first is pulled three counts short so that no pair with it passes, and the
# next two test one term of the rule each. The edges added or withheld are
# taken from an undisturbed run, because the loop may still be one count
# from the target in those windows.
LOCK_PAIRS = {"each two off, sum on target": (-3, -2, +2),
              "each one off, sum two off":   (-3, +1, +1),
              "each one off, sum on target": (-3, -1, +1)}


async def acquire_windows(dut, params, changes):
    """Counts of the windows in acquisition with edges changed by changes,
    and whether lock rose."""
    windows = []
    closed = []

    # Edges changed in the middle of a window, far from its ends
    def disturb(harness):
        if not closed:
            if int(harness.dut.u_seq.state.value) == S_ACQUIRE:
                closed.append(harness.periods)
            return
        offset = harness.periods - closed[0] - LOCK_WINDOW
        if offset >= 0 and offset % (2 * LOCK_WINDOW) == 0:
            index = offset // (2 * LOCK_WINDOW)
            if index < len(changes):
                if changes[index] < 0:
                    harness.drop_edges = -changes[index]
                else:
                    harness.extra_edges = changes[index]

    harness = await reset(dut, params)
    harness.hooks.append(disturb)
    window_recorder(harness, windows)
    locked = await run_until(dut, lambda: signal(dut, "lock") or signal(dut, "cal_fail"),
                             15 * CYCLES_PER_US)
    locked = bool(locked) and signal(dut, "lock") == 1
    harness.stop()
    return [count for _, count, state in windows if state == S_ACQUIRE], locked


@recorded
async def lock_rule_terms(dut, case):
    params = load_params("tt")

    # Undisturbed windows 2 and 3 behind the same short first window
    first = LOCK_PAIRS["each two off, sum on target"][0]
    baseline, _ = await acquire_windows(dut, params, (first, 0, 0))
    case.check("undisturbed run reaches window 3 in acquisition", len(baseline) >= 3,
               f"windows {baseline}")
    if len(baseline) < 3:
        return

    for label, wanted in LOCK_PAIRS.items():
        targets = [TARGET_COUNT + change for change in wanted[1:]]
        changes = (wanted[0],) + tuple(target - count
                                       for target, count in zip(targets, baseline[1:3]))
        acquire, locked = await acquire_windows(dut, params, changes)
        by_rule = lock_window(acquire, TARGET_COUNT, LOCK_ERROR)
        detail = f"windows {acquire}, undisturbed {baseline}"
        case.check(f"{label}: windows 2 and 3 read {targets[0]} and {targets[1]}",
                   acquire[1:3] == targets, detail)
        case.check(f"{label}: lock at window {by_rule} by the rule",
                   locked and len(acquire) == by_rule, detail)


# ---------------------------------------------------------------------------
# Temperature ramp after lock
# ---------------------------------------------------------------------------

RAMP_HZ_PER_US = -20e6

# A window's count holds the edges up to three clk cycles before its
# window_done, which a hook first sees one toggle after the rising edge, so
# the model's edges are counted seven clk toggles back.
WINDOW_LATENCY = 7


def window_recorder(harness, windows):
    """Hook that records (toggle, count, state) at each window_done."""
    seen = [0]

    def record(harness):
        logic = harness.dut.u_seq
        done = int(logic.window_done.value)
        if done and not seen[0]:
            windows.append((harness.periods, int(logic.window_result.value),
                            int(logic.state.value)))
        seen[0] = done
    harness.hooks.append(record)


@recorded
async def temperature_ramp(dut, case):
    params = load_params("tt")
    harness = await lock_from_reset(dut, params)
    case.check("lock before the ramp", signal(dut, "lock") == 1)
    start = harness.model.time
    windows = []
    lol_toggle = []

    flag_toggle, drift_toggle = [], []

    def ramp(harness):
        harness.model.frequency_shift = RAMP_HZ_PER_US * (harness.model.time - start) * 1e6
        dut = harness.dut
        if not flag_toggle and (signal(dut, "vi_low") or signal(dut, "vi_high")):
            flag_toggle.append(harness.periods)
        if not drift_toggle and signal(dut, "drift"):
            drift_toggle.append(harness.periods)
        if not lol_toggle and signal(dut, "lol"):
            lol_toggle.append(harness.periods)

    harness.hooks.append(ramp)
    window_recorder(harness, windows)
    await run_until(dut, lambda: signal(dut, "lol"), 40 * CYCLES_PER_US)
    await run_until(dut, lambda: False, 4)
    events = harness.events + [(harness.model.time, harness.read_outputs())]

    drift = first_time(events, "drift", 1, after=start)
    lol = first_time(events, "lol", 1, after=start)
    case.check("drift rises", drift is not None)
    case.check("lol rises", lol is not None)
    if lol is not None:
        case.figure("lol_after_ramp_us", round((lol - start) * 1e6, 2))
    if drift is not None:
        case.figure("drift_after_ramp_us", round((drift - start) * 1e6, 2))
        locked_then = [levels["lock"] for time, levels in events if time <= drift][-1]
        case.check("lock high when drift rises", locked_then == 1)
        stop = lol if lol is not None else events[-1][0]
        case.check("no recalibration from drift",
                   not ever(events, "int_preset", 1, start=drift, stop=stop)
                   and not ever(events, "pfd_en", 0, start=drift, stop=stop))
        margin = (stop - drift) * 1e6
        case.figure("lol_after_drift_us", round(margin, 2) if lol is not None else "none")
        case.check("drift 2 us or more before lol", lol is not None and margin >= 2.0,
                   f"{margin:.2f} us")

    # Two synchroniser flops and the output register between flag and drift
    if flag_toggle and drift_toggle:
        delay = drift_toggle[0] - flag_toggle[0]
        case.figure("drift_after_flag_toggles", delay)
        case.check("drift 2 to 3 clk cycles after the window flag", 4 <= delay <= 7,
                   f"{delay} clk toggles")
    else:
        case.check("drift 2 to 3 clk cycles after the window flag", False, "flag or drift missing")

    # Locked windows, as the logic read them and as the model's edges count
    locked = [window for window in windows if window[2] == S_LOCKED]
    ends = [window[0] for window in locked]
    read = [window[1] for window in locked]
    model = window_counts(harness.delivered_at, ends, 2 * LOCK_WINDOW, WINDOW_LATENCY)
    disagree = sum(1 for first, second in zip(read, model) if first != second)
    case.check("locked windows read the model's edge counts", bool(locked) and disagree == 0,
               f"{disagree} of {len(locked)} differ")

    # lol from the first window that the model's edges put two counts off
    predicted = first_off(model, TARGET_COUNT, LOL_ERROR)
    if predicted is None:
        case.check("lol at the window the model predicts", False, "no window off by two")
    else:
        window = ends[predicted]
        case.figure("lol_window_model", model[predicted])
        case.figure("predicted_window_end_us", round((window / params["f_ref"] - start) * 1e6, 2))
        delay = lol_toggle[0] - window if lol_toggle else None
        case.check("lol at the window the model predicts",
                   delay is not None and 0 <= delay <= 4,
                   f"lol {delay} clk toggles after window {predicted + 1} of lock" if delay is not None
                   else "no lol")
    harness.stop()


# ---------------------------------------------------------------------------
# Preset from reset with the slow corner's source resistance
# ---------------------------------------------------------------------------

@recorded
async def preset_ss(dut, case):
    params = load_params("ss")
    harness = await reset(dut, params, vctl_i=0.0)
    first = harness.events[0][1]
    case.check("int_preset asserted in reset", first["int_preset"] == 1 and first["pfd_en"] == 0)

    started = await run_until(dut, lambda: int(dut.u_seq.state.value) == S_BAND_COUNT,
                              5 * CYCLES_PER_US)
    case.check("first count starts", started)
    events = harness.events
    case.check("int_preset held to the first count", not ever(events, "int_preset", 0))
    error = harness.model.vctl_i - params["vpre"]
    settle_us = params["r_preset"] * params["c_vctl_i"] * 4.605 * 1e6
    case.figure("first_count_us", round(harness.model.time * 1e6, 3))
    case.figure("vpre_1pct_us", round(settle_us, 3))
    case.figure("vctl_i_error_mv", round(error * 1e3, 3))
    case.check("vctl_i within 1% of vpre at the first count",
               abs(error) <= 0.01 * params["vpre"], f"{error * 1e3:+.2f} mV")
    harness.stop()


# ---------------------------------------------------------------------------
# Loss of lock and recovery
# ---------------------------------------------------------------------------

@recorded
async def lol_recovery(dut, case):
    params = load_params("tt")
    harness = await lock_from_reset(dut, params)
    case.check("lock before the disturbance", signal(dut, "lock") == 1)

    # Three fb_div2 edges withheld from the counter read as one window two
    # to four counts short.
    await run_until(dut, lambda: False, LOCK_WINDOW)
    harness.drop_edges = 3
    lost = await run_until(dut, lambda: signal(dut, "lol"), 3 * LOCK_WINDOW)
    case.check("lol rises", lost)
    case.check("lock falls with lol", signal(dut, "lock") == 0)
    case.figure("window_at_lol", int(dut.u_seq.window_count.value))

    relocked = await run_until(dut, lambda: signal(dut, "lock"), 30 * CYCLES_PER_US)
    case.check("lock returns after search and trim", relocked)
    case.check("lol stays set", signal(dut, "lol") == 1)

    await write_register(dut, A_CONTROL, 0x40)
    await run_until(dut, lambda: False, 4)
    case.check("lol cleared by register", signal(dut, "lol") == 0 and signal(dut, "lock") == 1)
    harness.stop()


# ---------------------------------------------------------------------------
# Register overrides and readback
# ---------------------------------------------------------------------------

@recorded
async def registers(dut, case):
    params = load_params("tt")
    harness = await reset(dut, params)

    # The port leaves reset at the second clk edge after rst_n rises, so it
    # takes writes from the third.
    for _ in range(2):
        await write_register(dut, A_BAND_SET, 6)
    case.check("writes at the first two clk edges after release ignored",
               await read_register(dut, A_BAND_SET) == 4)
    await write_register(dut, A_BAND_SET, 5)
    await write_register(dut, A_TRIM_SET, 20)
    await write_register(dut, A_CONTROL, 0x03)
    readback = [await read_register(dut, address) for address in (A_CONTROL, A_BAND_SET, A_TRIM_SET)]
    case.check("override readback", readback == [0x03, 5, 20], str(readback))

    closed = await run_until(dut, lambda: signal(dut, "pfd_en"), 5 * CYCLES_PER_US)
    case.check("loop closes with band and trim overridden", closed)
    case.check("band and trim pins follow overrides",
               signal(dut, "band") == 5 and signal(dut, "trim") == 20)
    pins = [await read_register(dut, address) for address in (A_BAND, A_TRIM)]
    case.check("band and trim readback", pins == [5, 20], str(pins))
    band_count = await read_register(dut, A_BAND_COUNT)
    case.check("band count readback", band_count == min(int(dut.u_seq.band_count.value), 255),
               str(band_count))

    # Loop controls forced: int_hold and cal_up only
    await write_register(dut, A_LOOP_SET, 0b01010)
    await write_register(dut, A_CONTROL, 0x07)
    await run_until(dut, lambda: False, 2)
    forced = [signal(dut, name) for name in ("pfd_en", "int_hold", "int_preset", "cal_up", "cal_dn")]
    case.check("loop control override", forced == [0, 1, 0, 1, 0], str(forced))

    status = await read_register(dut, A_STATUS)
    flags = [signal(dut, name) for name in ("lock", "lol", "cal_fail", "drift")]
    case.check("status readback", [(status >> bit) & 1 for bit in range(4)] == flags,
               f"status {status:#04x}, pins {flags}")
    case.check("unmapped address reads zero", await read_register(dut, 0xF) == 0)

    # Recalibration command, overrides released
    await write_register(dut, A_CONTROL, 0x80)
    await run_until(dut, lambda: False, 2)
    state = await read_register(dut, A_STATE)
    case.check("recalibration restarts the sequencer",
               state == S_STARTUP and signal(dut, "int_preset") == 1 and signal(dut, "pfd_en") == 0,
               f"state {state}")
    case.check("recalibrate bit reads zero", await read_register(dut, A_CONTROL) == 0)
    locked = await run_until(dut, lambda: signal(dut, "lock"), 30 * CYCLES_PER_US)
    case.check("lock after the command", locked)
    harness.stop()
