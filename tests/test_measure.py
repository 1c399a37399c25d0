# ---------------------------------------------------------------------------
# test_measure.py : known-answer tests of the bench measurements
# ---------------------------------------------------------------------------

import math
import pathlib

import numpy as np
import pytest

import measure
from measure import MeasureError

CASES = pathlib.Path(__file__).resolve().parent / "cases"
TAU = 1e-9
STEP = 1e-9


def uneven_times(stop, count, seed=7):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5, 1.5, count)
    times = np.concatenate(([0.0], np.cumsum(steps)))
    return times * stop / times[-1]


def square(t, period, rise_at, high_for, edge=10e-12):
    """Trapezoid square wave between 0 and 1 with its first rise at rise_at."""
    phase = np.mod(t - rise_at + edge / 2, period)
    up = np.clip(phase / edge, 0.0, 1.0)
    down = np.clip((phase - high_for) / edge, 0.0, 1.0)
    return up - down


# ---------------------------------------------------------------------------
# read_wrdata
# ---------------------------------------------------------------------------

def test_wrdata_rc_step_matches_analytic():
    data = measure.read_wrdata(CASES / "rc_step.txt",
                               ["time", "v(in)", "v(out)", "v(xrc.mid)", "i(vdd)"])
    t = data["time"]
    assert t[0] == 0.0 and t[-1] == pytest.approx(6e-9)
    assert len(t) == 141

    out_at_2ns = np.interp(2e-9, t, data["v(out)"])
    mid_at_2ns = np.interp(2e-9, t, data["v(xrc.mid)"])
    assert out_at_2ns == pytest.approx(1.0 - math.exp(-1.0), abs=5e-3)
    assert mid_at_2ns == pytest.approx((1.0 + out_at_2ns) / 2.0, abs=5e-3)
    assert np.all(data["i(vdd)"] == pytest.approx(-180e-6))

    edge = measure.crossings(t, data["v(out)"], 0.5, "rise")
    assert edge.size == 1
    assert edge[0] == pytest.approx(STEP + TAU * math.log(2.0), abs=2e-12)


def test_wrdata_aliases_and_case():
    # the deck writes out bare and the other vectors as v() and i()
    data = measure.read_wrdata(CASES / "rc_step.txt",
                               ["out", "XRC.MID", "vdd#branch", "in"])
    full = measure.read_wrdata(CASES / "rc_step.txt",
                               ["v(out)", "v(xrc.mid)", "i(vdd)", "v(in)"])
    assert np.array_equal(data["out"], full["v(out)"])
    assert np.array_equal(data["XRC.MID"], full["v(xrc.mid)"])
    assert np.array_equal(data["vdd#branch"], full["i(vdd)"])
    assert np.array_equal(data["in"], full["v(in)"])


def test_wrdata_single_name_string():
    data = measure.read_wrdata(CASES / "rc_step.txt", "v(out)")
    assert list(data) == ["v(out)"]


def test_wrdata_missing_name():
    with pytest.raises(MeasureError, match="no vector"):
        measure.read_wrdata(CASES / "rc_step.txt", ["time", "v(nowhere)"])


def test_wrdata_current_is_not_voltage():
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / "rc_step.txt", ["v(vdd)"])


def test_wrdata_missing_file():
    with pytest.raises(MeasureError, match="no such file"):
        measure.read_wrdata(CASES / "absent.txt", ["time"])


@pytest.mark.parametrize("name, reason", [
    ("empty.txt",         "empty"),
    ("header_only.txt",   "no data"),
    ("no_header.txt",     "not vector names"),
    ("truncated_row.txt", "2 values"),
    ("short_header.txt",  "3 values, header has 2"),
    ("nan_value.txt",     "non-finite"),
    ("inf_value.txt",     "non-finite"),
    ("text_cell.txt",     "non-numeric"),
    ("repeated_time.txt", "not increasing"),
])
def test_wrdata_garbled(name, reason):
    with pytest.raises(MeasureError, match=reason):
        measure.read_wrdata(CASES / name, ["time", "v(out)"])


# ---------------------------------------------------------------------------
# ngspice_failed
# ---------------------------------------------------------------------------

def test_clean_log_passes():
    assert not measure.ngspice_failed((CASES / "rc_step.log").read_text())


def test_figures_named_error_pass():
    log = "phase_error_ps = 1.25\nmax_error_ps = 3.0\nlock_ok = 1\n"
    assert not measure.ngspice_failed(log)


@pytest.mark.parametrize("line", [
    "Error: no such vector xsub.b",
    "  in term: v(xsub.b)\nError on line 12 :",
    "ERROR: (internal)  This cannot happen",
    "Fatal error in the simulator",
    "doAnalyses: TRAN:  Timestep too small; time = 2.1e-08, timestep = 1.25e-22",
    "Warning: singular matrix:  check nodes vctl_i and vctl_i",
    "run simulation(s) aborted",
    "meas tran tper trig v(out) val=0.5 rise=1 targ ...: no such vector",
    "stopped: error: circuit not parsed.",
    "Error: measure  tpd  trig(TARG) : out of interval\n"
    " meas tran tpd trig v(in) val=0.9 rise=1 targ v(out) val=0.9 fall=9 failed!",
])
def test_fatal_logs_fail(line):
    log = "Circuit: * bench\n\nNo. of Data Rows : 12\n" + line + "\n"
    assert measure.ngspice_failed(log)


# ---------------------------------------------------------------------------
# crossings
# ---------------------------------------------------------------------------

def test_crossings_square_edges():
    t = np.linspace(0.0, 20e-9, 20001)
    v = square(t, 5e-9, rise_at=1.3e-9, high_for=2e-9)
    rise = measure.crossings(t, v, 0.5, "rise")
    fall = measure.crossings(t, v, 0.5, "fall")
    both = measure.crossings(t, v, 0.5, "both")
    assert rise == pytest.approx([1.3e-9, 6.3e-9, 11.3e-9, 16.3e-9], abs=1e-14)
    assert fall == pytest.approx([3.3e-9, 8.3e-9, 13.3e-9, 18.3e-9], abs=1e-14)
    assert both == pytest.approx(np.sort(np.concatenate((rise, fall))), abs=1e-14)


def test_crossings_interpolate_between_samples():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 0.2, 1.0, 0.0])
    assert measure.crossings(t, v, 0.6, "rise") == pytest.approx([1.5])
    assert measure.crossings(t, v, 0.6, "fall") == pytest.approx([2.4])


def test_crossings_sample_on_level_counts_once():
    t = np.arange(5.0)
    v = np.array([0.0, 0.5, 1.0, 0.5, 0.0])
    assert measure.crossings(t, v, 0.5, "rise") == pytest.approx([1.0])
    assert measure.crossings(t, v, 0.5, "fall") == pytest.approx([3.0])


def test_crossings_bad_input():
    with pytest.raises(MeasureError):
        measure.crossings([0.0, 1.0, 2.0], [0.0, 1.0], 0.5)
    with pytest.raises(MeasureError):
        measure.crossings([0.0], [0.0], 0.5)
    with pytest.raises(MeasureError):
        measure.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "up")
    with pytest.raises(MeasureError):
        measure.crossings([0.0, 1.0], [0.0, float("nan")], 0.5)
    with pytest.raises(MeasureError, match="increasing"):
        measure.crossings([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5)


# ---------------------------------------------------------------------------
# frequency
# ---------------------------------------------------------------------------

def test_frequency_uneven_sine():
    t = uneven_times(10e-9, 4000)
    v = 0.9 + 0.4 * np.sin(2 * np.pi * 4.8e9 * t + 0.3)
    assert measure.frequency(t, v, 0.9) == pytest.approx(4.8e9, rel=1e-4)


def test_frequency_after_start():
    t = np.linspace(0.0, 20e-9, 40001)
    slow = np.sin(2 * np.pi * 2.0e9 * t)
    fast = np.sin(2 * np.pi * 4.8e9 * t)
    v = np.where(t < 8e-9, slow, fast)
    assert measure.frequency(t, v, 0.0, start=8.1e-9) == pytest.approx(4.8e9, rel=1e-4)
    assert measure.frequency(t, v, 0.0) < 4.0e9


def test_frequency_is_mean_of_every_period():
    # periods alternate 400 and 440 ps, so the first period alone reads 2.5 GHz
    periods = np.tile([400e-12, 440e-12], 5)
    rises = 0.1e-9 + np.concatenate(([0.0], np.cumsum(periods)))
    t = np.linspace(0.0, rises[-1] + 0.3e-9, 40001)
    v = np.zeros_like(t)
    for rise in rises:
        v += square(t, 1.0, rise, 150e-12, edge=2e-12) * (t < rise + 0.5)
    assert measure.crossings(t, v, 0.5, "rise") == pytest.approx(rises, abs=0.05e-12)
    assert measure.frequency(t, v, 0.5) == pytest.approx(10 / 4.2e-9, rel=1e-5)


def test_frequency_needs_three_edges():
    t = np.linspace(0.0, 1.9e-9, 1901)
    v = np.sin(2 * np.pi * 1e9 * t - 0.1)
    with pytest.raises(MeasureError, match="3 rising"):
        measure.frequency(t, v, 0.0)


def test_diff_frequency_ignores_common_mode():
    t = uneven_times(5e-9, 3000)
    swing = 0.3 * np.sin(2 * np.pi * 2.4e9 * t)
    vp = 1.2 + swing
    vn = 1.2 - swing
    assert measure.diff_frequency(t, vp, vn) == pytest.approx(2.4e9, rel=1e-4)
    with pytest.raises(MeasureError):
        measure.frequency(t, vp, 0.0)
    with pytest.raises(MeasureError):
        measure.diff_frequency(t, vp, vn[:-1])


# ---------------------------------------------------------------------------
# phase_errors
# ---------------------------------------------------------------------------

def test_phase_errors_fb_lagging_is_positive():
    t = np.linspace(0.0, 60e-9, 120001)
    ref = measure.crossings(t, square(t, 5e-9, 1.0e-9, 2.5e-9), 0.5)
    fb = measure.crossings(t, square(t, 5e-9, 1.02e-9, 2.5e-9), 0.5)
    errors = measure.phase_errors(ref, fb, 5e-9)
    assert errors.size == ref.size == 12
    assert errors == pytest.approx(np.full(12, 20e-12), abs=1e-14)


def test_phase_errors_fb_leading_is_negative():
    ref = 1e-9 + 5e-9 * np.arange(10)
    fb = ref - 30e-12
    assert measure.phase_errors(ref, fb, 5e-9) == pytest.approx(np.full(10, -30e-12))


def test_phase_errors_nearest_edge_and_extra_fb_edges():
    ref = 5e-9 * np.arange(1, 9)
    fb = np.concatenate(([0.0], ref + np.linspace(-1e-9, 1e-9, 8), [50e-9]))
    assert measure.phase_errors(ref, fb, 5e-9) == pytest.approx(
        np.linspace(-1e-9, 1e-9, 8), abs=1e-18)


def test_phase_errors_late_edge_is_a_slip():
    # one fb edge 2.6 ns late still leaves one fb edge a reference period,
    # so only the half-period check sees it
    ref = 5e-9 * np.arange(1, 11)
    fb = ref + 10e-12
    fb[5] = ref[5] + 2.6e-9
    with pytest.raises(MeasureError, match="half a period"):
        measure.phase_errors(ref, fb, 5e-9)
    fb[5] = ref[5] + 2.4e-9
    errors = measure.phase_errors(ref, fb, 5e-9)
    assert errors[5] == pytest.approx(2.4e-9, abs=0.01e-12)
    assert errors[4] == pytest.approx(10e-12, abs=0.01e-12)


def test_phase_errors_extra_edge_is_a_slip():
    # an extra fb edge mid-period leaves every error at 10 ps, so only the
    # one-edge-a-period check sees it
    ref = 5e-9 * np.arange(1, 11)
    fb = np.sort(np.append(ref + 10e-12, ref[4] + 2.0e-9))
    with pytest.raises(MeasureError, match="enclose 2 feedback edges"):
        measure.phase_errors(ref, fb, 5e-9)


def test_phase_errors_each_edge_its_own_value():
    ref = 5e-9 * np.arange(1, 7)
    offsets = np.array([-40e-12, 25e-12, 0.0, 13e-12, -7e-12, 90e-12])
    errors = measure.phase_errors(ref, ref + offsets, 5e-9)
    assert errors == pytest.approx(offsets, abs=0.01e-12)
    errors = measure.phase_errors(ref, ref - offsets, 5e-9)
    assert errors == pytest.approx(-offsets, abs=0.01e-12)


def test_phase_errors_cycle_slip_raises():
    ref = 5e-9 * np.arange(1, 11)
    fb = np.delete(ref + 10e-12, 4)
    with pytest.raises(MeasureError, match="cycle slip"):
        measure.phase_errors(ref, fb, 5e-9)


@pytest.mark.parametrize("fb_period", [4.9e-9, 5.1e-9])
def test_phase_errors_frequency_offset_raises(fb_period):
    ref = 5e-9 * np.arange(1, 80)
    fb = 5e-9 + fb_period * np.arange(0, 80)
    with pytest.raises(MeasureError, match="cycle slip"):
        measure.phase_errors(ref, fb, 5e-9)


def test_phase_errors_wrapped_offset_is_not_a_slip():
    ref = 5e-9 * np.arange(1, 11)
    fb = np.concatenate(([2.6e-9], ref + 2.6e-9))
    assert measure.phase_errors(ref, fb, 5e-9) == pytest.approx(np.full(10, -2.4e-9))


def test_phase_errors_bad_input():
    with pytest.raises(MeasureError):
        measure.phase_errors([], [1e-9], 5e-9)
    with pytest.raises(MeasureError):
        measure.phase_errors([1e-9], [], 5e-9)
    with pytest.raises(MeasureError):
        measure.phase_errors([1e-9], [1e-9], 0.0)
    with pytest.raises(MeasureError):
        measure.phase_errors([6e-9, 1e-9], [1e-9, 6e-9], 5e-9)


# ---------------------------------------------------------------------------
# lock_ok and settled_offset
# ---------------------------------------------------------------------------

def settled_errors():
    """200 ps decaying to a 12 ps offset with a 4 ps ripple."""
    cycles = np.arange(120)
    ripple = 2e-12 * np.where(cycles % 2, 1.0, -1.0)
    return 12e-12 + 188e-12 * np.exp(-cycles / 8.0) + ripple


def test_lock_ok_settled():
    ok, offset, spread = measure.lock_ok(settled_errors())
    assert ok == 1
    assert offset == pytest.approx(12e-12, abs=0.1e-12)
    assert spread == pytest.approx(4e-12, abs=0.1e-12)


def test_lock_ok_only_judges_window():
    errors = settled_errors()
    errors[69] = 300e-12
    assert measure.lock_ok(errors)[0] == 1


@pytest.mark.parametrize("index", [-50, -1])
def test_lock_ok_bad_edge_early_or_late(index):
    errors = settled_errors()
    errors[index] = 60e-12
    ok, _, spread = measure.lock_ok(errors)
    assert ok == 0
    assert spread > 40e-12


@pytest.mark.parametrize("index", [-50, -1])
def test_lock_ok_limit_alone_early_or_late(index):
    errors = np.full(80, 45e-12)
    errors[index] = 52e-12
    ok, offset, spread = measure.lock_ok(errors)
    assert ok == 0
    assert spread == pytest.approx(7e-12)
    errors[index] = -52e-12
    assert measure.lock_ok(errors, spread=100e-12)[0] == 0


@pytest.mark.parametrize("index", [-50, -1])
def test_lock_ok_spread_early_or_late(index):
    errors = settled_errors()
    errors[index] = 25e-12
    ok, offset, spread = measure.lock_ok(errors)
    assert ok == 0
    assert spread == pytest.approx(15e-12, abs=0.1e-12)


def test_lock_ok_negative_offset_beyond_limit():
    errors = np.full(60, -55e-12)
    ok, offset, spread = measure.lock_ok(errors)
    assert (ok, spread) == (0, 0.0)
    assert offset == pytest.approx(-55e-12)
    assert measure.lock_ok(-errors * 40 / 55)[0] == 1


def test_lock_ok_limits_are_arguments():
    errors = np.full(20, 30e-12)
    assert measure.lock_ok(errors, cycles=20)[0] == 1
    assert measure.lock_ok(errors, cycles=20, limit=25e-12)[0] == 0
    errors[-1] = 36e-12
    assert measure.lock_ok(errors, cycles=20, spread=5e-12)[0] == 0


def test_lock_ok_spread_at_limit_fails():
    errors = np.tile([0.0, 10e-12], 25)
    ok, offset, spread = measure.lock_ok(errors)
    assert spread == 10e-12
    assert ok == 0
    assert offset == pytest.approx(5e-12, abs=0.01e-12)
    assert measure.lock_ok(errors * 0.99)[0] == 1


def test_lock_ok_too_few_errors():
    with pytest.raises(MeasureError, match="need 50"):
        measure.lock_ok(np.zeros(49))


def test_settled_offset():
    errors = np.concatenate((np.full(10, 1e-9), np.linspace(-3e-12, 5e-12, 40)))
    offset, spread = measure.settled_offset(errors, cycles=40)
    assert offset == pytest.approx(1e-12)
    assert spread == pytest.approx(8e-12)
    with pytest.raises(MeasureError):
        measure.settled_offset(errors, cycles=51)


def test_settled_offset_is_a_mean():
    offset, spread = measure.settled_offset([5e-12, 0.0, 0.0, 0.0, 9e-12], cycles=4)
    assert offset == pytest.approx(2.25e-12, abs=0.001e-12)
    assert spread == pytest.approx(9e-12, abs=0.001e-12)


# ---------------------------------------------------------------------------
# average_power
# ---------------------------------------------------------------------------

def test_power_constant_current():
    t = uneven_times(100e-9, 500)
    current = np.full(t.size, -1e-3)
    assert measure.average_power(t, current, 1.8, 10e-9, 90e-9) == pytest.approx(1.8e-3)


def test_power_takes_mean_before_magnitude():
    t = np.linspace(0.0, 40e-9, 4001)
    current = np.where(np.mod(t, 10e-9) < 5e-9, -3e-3, 1e-3)
    power = measure.average_power(t, current, 1.8, 0.0, 40e-9)
    assert power == pytest.approx(1.8e-3, rel=2e-3)


def test_power_window_between_samples():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    current = np.array([0.0, -2.0, -2.0, 0.0])
    # trapezoid of the interpolated ramp from 0.5 to 1, flat to 2, ramp to 2.5
    expected = (0.5 * (1.0 + 2.0) / 2 + 1.0 * 2.0 + 0.5 * (2.0 + 1.0) / 2) / 2.0
    assert measure.average_power(t, current, 1.0, 0.5, 2.5) == pytest.approx(expected)


def test_power_of_a_ramp_is_its_trapezoid():
    # current ramps from 0 to -4 mA on five samples; rectangles would read
    # 2.4 or 1.6 mA against the true mean of 2 mA
    t = np.linspace(0.0, 4e-9, 5)
    current = np.linspace(0.0, -4e-3, 5)
    assert measure.average_power(t, current, 1.5, 0.0, 4e-9) == pytest.approx(3e-3, rel=1e-9)
    assert measure.average_power(t[::1], current[::-1], 1.5, 0.0, 4e-9) == \
        pytest.approx(3e-3, rel=1e-9)


def test_power_scales_with_supply():
    t = np.linspace(0.0, 10e-9, 11)
    current = np.full(11, -2e-3)
    assert measure.average_power(t, current, 1.71, 0.0, 10e-9) == pytest.approx(3.42e-3)
    assert measure.average_power(t, current, 1.89, 0.0, 10e-9) == pytest.approx(3.78e-3)


def test_power_from_ngspice_file():
    data = measure.read_wrdata(CASES / "rc_step.txt", ["time", "i(vdd)"])
    power = measure.average_power(data["time"], data["i(vdd)"], 1.8, 1e-9, 5e-9)
    assert power == pytest.approx(324e-6, rel=1e-6)


def test_power_reversed_probe_raises():
    t = np.linspace(0.0, 1e-6, 11)
    with pytest.raises(MeasureError, match="reversed"):
        measure.average_power(t, np.full(11, 1e-3), 1.8, 0.0, 1e-6)


def test_power_bad_window():
    t = np.linspace(0.0, 1e-6, 11)
    current = np.full(11, -1e-3)
    with pytest.raises(MeasureError):
        measure.average_power(t, current, 1.8, 0.5e-6, 0.5e-6)
    with pytest.raises(MeasureError):
        measure.average_power(t, current, 1.8, 0.5e-6, 1.5e-6)


# ---------------------------------------------------------------------------
# band_overlap_pct
# ---------------------------------------------------------------------------

GHZ = 1e9


def test_overlap_hand_computed():
    bands = [(4.68 * GHZ, 4.93 * GHZ), (4.60 * GHZ, 4.85 * GHZ)]
    assert measure.band_overlap_pct(bands) == pytest.approx(68.0)


@pytest.mark.parametrize("order", ["worst_first", "worst_last"])
def test_overlap_picks_worst_pair(order):
    good = [(4.84 * GHZ, 5.10 * GHZ), (4.76 * GHZ, 5.02 * GHZ)]
    worst = [(4.62 * GHZ, 4.84 * GHZ)]
    bands = good + worst if order == "worst_last" else worst[::-1] + good[::-1]
    # 4.76 to 4.84 shared, narrower band 0.22 GHz
    assert measure.band_overlap_pct(bands) == pytest.approx(100 * 0.08 / 0.22)


def test_overlap_narrower_band_sets_scale():
    bands = [(4.60 * GHZ, 5.00 * GHZ), (4.70 * GHZ, 4.80 * GHZ)]
    assert measure.band_overlap_pct(bands) == pytest.approx(100.0)


def test_overlap_gap_is_zero():
    bands = [(4.90 * GHZ, 5.10 * GHZ), (4.60 * GHZ, 4.85 * GHZ), (4.50 * GHZ, 4.70 * GHZ)]
    assert measure.band_overlap_pct(bands) == 0.0


def test_overlap_adjacent_codes_only():
    # codes 0 and 2 would overlap, but codes 0 and 1 do not touch
    bands = [(4.60 * GHZ, 4.80 * GHZ), (4.90 * GHZ, 5.10 * GHZ), (4.62 * GHZ, 4.95 * GHZ)]
    assert measure.band_overlap_pct(bands) == 0.0


def test_overlap_bad_input():
    with pytest.raises(MeasureError):
        measure.band_overlap_pct([(4.6 * GHZ, 4.8 * GHZ)])
    with pytest.raises(MeasureError):
        measure.band_overlap_pct([(4.6 * GHZ, 4.8 * GHZ), (4.9 * GHZ, 4.7 * GHZ)])
    with pytest.raises(MeasureError):
        measure.band_overlap_pct([(4.6 * GHZ, 4.8 * GHZ), (float("nan"), 4.7 * GHZ)])


# ---------------------------------------------------------------------------
# tuning_gain and chord_over_local
# ---------------------------------------------------------------------------

def varactor_curve(v, slope=-300e6, cubic=-400e6):
    return 4.8e9 + slope * (v - 0.9) + cubic * (v - 0.9) ** 3


def test_tuning_gain_sign_and_value():
    v = np.linspace(0.45, 1.35, 10)
    gains = measure.tuning_gain(v, varactor_curve(v, cubic=0.0))
    assert gains.size == 9
    assert gains == pytest.approx(np.full(9, -300e6))


def test_tuning_gain_midpoints():
    v = np.array([0.0, 1.0, 3.0])
    f = v ** 2
    assert measure.tuning_gain(v, f) == pytest.approx([1.0, 4.0])
    assert measure.tuning_gain(v[::-1], f[::-1]) == pytest.approx([4.0, 1.0])


def test_tuning_gain_bad_input():
    with pytest.raises(MeasureError):
        measure.tuning_gain([0.5, 0.5, 0.6], [1.0, 2.0, 3.0])
    with pytest.raises(MeasureError):
        measure.tuning_gain([0.5, 0.6], [1.0])


def test_chord_over_local_straight_line_is_one():
    v = np.linspace(0.45, 1.35, 19)
    assert measure.chord_over_local(v, varactor_curve(v, cubic=0.0)) == pytest.approx(1.0)


def test_chord_over_local_cubic():
    v = np.round(np.linspace(0.45, 1.35, 19), 12)
    a, b = -300e6, -400e6
    chord = a + b * 0.16
    local = a + b * 0.0025
    expected = chord / local
    assert measure.chord_over_local(v, varactor_curve(v, a, b)) == pytest.approx(expected)
    assert measure.chord_over_local(v[::-1], varactor_curve(v[::-1], a, b)) == \
        pytest.approx(expected)


def test_chord_over_local_misplaced_midpoint():
    # gain rises towards 1.5 V, so the chord reads several times the slope at 0.9 V
    v = np.linspace(0.4, 1.4, 11)
    f = 4.8e9 - 1e8 * np.exp((v - 1.5) / 0.1)
    ratio = measure.chord_over_local(v, f)
    local = (f[6] - f[4]) / 0.2
    chord = (f[9] - f[1]) / 0.8
    assert ratio == pytest.approx(chord / local)
    assert ratio > 3.0


def test_chord_over_local_between_samples():
    v = np.array([0.4, 0.8, 1.0, 1.4])
    f = np.array([10.0, 8.0, 4.0, 0.0])
    # f(0.5) = 9.5, f(1.3) = 1.0, slope between 0.8 and 1.0 is -20 per volt
    assert measure.chord_over_local(v, f) == pytest.approx((-8.5 / 0.8) / -20.0)


def test_chord_over_local_range():
    v = np.linspace(0.6, 1.35, 16)
    with pytest.raises(MeasureError, match="v_lo"):
        measure.chord_over_local(v, varactor_curve(v))
    with pytest.raises(MeasureError, match="zero"):
        measure.chord_over_local(np.linspace(0.4, 1.4, 11), np.full(11, 4.8e9))
