# ---------------------------------------------------------------------------
# test_loop_bench.py : known answers of the loop bench's own helpers
# ---------------------------------------------------------------------------

import numpy as np
import pytest

import pll
from measure import (MeasureError, correction, edge_errors, judge_lock, judge_lock_phase,
                     step_agreement)

F_TARGET = 4.8e9
T_REF = 5e-9


# ---------------------------------------------------------------------------
# Preset from the corner's parameter set
# ---------------------------------------------------------------------------

def shifted_nominal(shift=10e6, band=4):
    from model import params as parameter_set

    params = parameter_set.nominal()
    params["vco"]["bands"] = [[freq + shift for freq in table]
                              for table in params["vco"]["bands"]]
    params["vco"]["p_band"] = band
    return params


def test_preset_takes_the_measured_band_and_its_crossing():
    # band 4 meets 4.8 GHz at 0.8 V, band 3 at 1.067 V
    preset = pll.preset_from_params(shifted_nominal(), LOGIC)
    assert preset["band"] == 4
    assert preset["vctl_i_tuned"] == pytest.approx(0.8, abs=1e-6)
    assert preset["k_i_local"] == pytest.approx(-300e6, rel=1e-3)
    assert preset["k_p"] == pytest.approx(-200e6, rel=1e-3)
    # 0.8 V of taps at 200 MHz/V is 6.67 MHz at fb, 12.8 counts in 384
    # reference periods, so 12 whole edges apart
    assert preset["d_count"] == 12


LOGIC = {"TRIM_PRODUCT": 165, "CODE_MIN": 8, "CODE_MAX": 31, "TRIM_WINDOW": 192,
         "SETTLE_CYCLES": 8}


@pytest.mark.parametrize("product, code", [(165, 14), (150, 12), (162, 13), (375, 31),
                                           (92, 8)])
def test_trim_follows_the_logic_rule(product, code):
    # D = 12: the code nearest product / 12, the lower one on a tie
    logic = dict(LOGIC, TRIM_PRODUCT=product)
    assert pll.preset_from_params(shifted_nominal(), logic)["trim"] == code


def test_trim_outside_the_dac_fails():
    with pytest.raises(MeasureError):
        pll.logic_trim(shifted_nominal(), 4, dict(LOGIC, TRIM_PRODUCT=12 * 40))


def test_preset_band_is_the_one_the_model_counts_in():
    # the band nearer vmid would be 4, but the tables were measured in 3
    preset = pll.preset_from_params(shifted_nominal(band=3), LOGIC)
    assert preset["band"] == 3
    assert preset["vctl_i_tuned"] == pytest.approx(0.9 + 50e6 / 300e6, abs=1e-6)


# ---------------------------------------------------------------------------
# Edge pairing with slips counted
# ---------------------------------------------------------------------------

def test_edge_errors_sign_and_value():
    ref = np.arange(10) * T_REF + 1e-9
    errors, slips = edge_errors(ref, ref + 120e-12)
    assert errors == pytest.approx(np.full(10, 120e-12), abs=0.01e-12)
    assert slips == 0
    errors, slips = edge_errors(ref, ref - 80e-12)
    assert errors == pytest.approx(np.full(10, -80e-12), abs=0.01e-12)
    assert slips == 0


def test_edge_errors_count_a_slip():
    ref = np.arange(10) * T_REF + 1e-9
    fb = np.delete(ref + 10e-12, 5)
    _, slips = edge_errors(ref, fb)
    assert slips == 1


# ---------------------------------------------------------------------------
# Lock judgement on synthetic waves
# ---------------------------------------------------------------------------

STEP = 4e-12
CYCLES = 60
ENABLE = 2.5e-9


def clock(t, frequency, delay):
    """Square wave between 0 and 1.8 V whose rising edges sit at delay(t)
    after the reference grid."""
    return 0.9 + 0.9 * np.tanh(8.0 * np.sin(2 * np.pi * frequency * (t - delay(t))))


def waves(fb_delay, vco_delay=None, ratio=24, vco_frequency=None, fb=None):
    t = np.arange(0.0, (CYCLES + 0.3) * T_REF, STEP)
    vco_delay = vco_delay or fb_delay
    vco_frequency = vco_frequency or ratio / T_REF
    phase = 2 * np.pi * vco_frequency * (t - vco_delay(t))
    ref = clock(t, 1 / T_REF, lambda time: 0.0)
    fb_wave = clock(t, 1 / T_REF, fb_delay) if fb is None else fb(t, ref)
    return t, ref, fb_wave, 0.3 * np.sin(phase), -0.3 * np.sin(phase)


def judge(t, ref, fb, vco_p, vco_n, cycles=50):
    return judge_lock(t, ref, fb, vco_p, vco_n, 0.9, T_REF, 24, start=ENABLE,
                      cycles=cycles)


def constant(value):
    return lambda t: np.full_like(t, value)


def test_correct_lock_gives_offset_spread_and_worst():
    def delay(t):
        return 20e-12 + 3e-12 * np.sin(2 * np.pi * t / (7 * T_REF))
    result = judge(*waves(delay))
    edges = np.arange(CYCLES) * T_REF
    expected = delay(edges[-50:])
    assert result["ok"] == 1
    assert result["slips"] == 0
    assert result["offset"] == pytest.approx(np.mean(expected), abs=0.1e-12)
    assert result["spread"] == pytest.approx(np.ptp(expected), abs=0.1e-12)
    assert result["worst"] == pytest.approx(np.max(expected), abs=0.1e-12)
    steps = np.diff(delay(edges[-51:]))
    assert result["count_error"] == pytest.approx(np.max(np.abs(steps)) * 24 / T_REF, abs=0.001)


def test_offset_beyond_the_limit_fails_and_inside_passes():
    assert judge(*waves(constant(55e-12)))["ok"] == 0
    assert judge(*waves(constant(-55e-12)))["ok"] == 0
    result = judge(*waves(constant(-45e-12)))
    assert result["ok"] == 1
    assert result["offset"] == pytest.approx(-45e-12, abs=0.1e-12)


def test_spread_of_ten_picoseconds_fails():
    def ramp(t):
        return 10.5e-12 * t / ((CYCLES - 1) * T_REF)
    assert judge(*waves(ramp), cycles=CYCLES - 2)["ok"] == 0


def test_worst_error_keeps_its_sign_in_both_orders():
    def late(t):
        return 30e-12 * (np.abs(t - 40 * T_REF) < T_REF / 2) - 12e-12 * (np.abs(t - 45 * T_REF) < T_REF / 2)
    def early(t):
        return -30e-12 * (np.abs(t - 40 * T_REF) < T_REF / 2) + 12e-12 * (np.abs(t - 45 * T_REF) < T_REF / 2)
    assert judge(*waves(late, constant(0.0)))["worst"] == pytest.approx(30e-12, abs=0.1e-12)
    assert judge(*waves(early, constant(0.0)))["worst"] == pytest.approx(-30e-12, abs=0.1e-12)


def test_ratio_of_18_fails():
    result = judge(*waves(constant(5e-12), ratio=18))
    assert result["ok"] == 0
    assert result["count_error"] == pytest.approx(6.0, abs=0.01)


def test_ref_against_ref_with_a_free_running_vco_fails():
    # fb read from the ref node shows no phase error, but the VCO runs 2 % slow
    result = judge(*waves(constant(0.0), vco_frequency=0.98 * 24 / T_REF,
                          fb=lambda t, ref: ref))
    assert result["offset"] == pytest.approx(0.0, abs=0.01e-12)
    assert result["count_error"] == pytest.approx(0.48, abs=0.01)
    assert result["ok"] == 0


def missing_edge(cycle):
    def fb(t, ref):
        wave = clock(t, 1 / T_REF, constant(8e-12))
        hole = (t > (cycle - 0.25) * T_REF) & (t < (cycle + 0.75) * T_REF)
        return np.where(hole, 0.0, wave)
    return fb


def test_slip_inside_the_window_fails():
    result = judge(*waves(constant(8e-12), fb=missing_edge(CYCLES - 20)))
    assert result["slips"] >= 1
    assert result["ok"] == 0


def test_slip_before_the_window_is_allowed():
    result = judge(*waves(constant(8e-12), fb=missing_edge(4)))
    assert result["slips"] == 0
    assert result["ok"] == 1
    assert result["offset"] == pytest.approx(8e-12, abs=0.1e-12)


def test_judgement_without_enough_input_fails():
    t, ref, fb, vco_p, vco_n = waves(constant(0.0))
    with pytest.raises(MeasureError):
        judge(t, ref, np.zeros_like(fb), vco_p, vco_n)
    with pytest.raises(MeasureError):
        judge(t, ref, fb, vco_p, vco_n, cycles=CYCLES + 5)
    with pytest.raises(MeasureError):
        judge(t, ref, fb[:-1], vco_p, vco_n)
    fb = fb.copy()
    fb[100] = np.nan
    with pytest.raises(MeasureError):
        judge(t, ref, fb, vco_p, vco_n)


# ---------------------------------------------------------------------------
# Lock judgement of a behavioural oscillator given by its phase
# ---------------------------------------------------------------------------

def phase_waves(fb_delay, ratio=24, vco_frequency=None):
    t, ref, fb, _, _ = waves(fb_delay, ratio=ratio, vco_frequency=vco_frequency)
    vco_frequency = vco_frequency or ratio / T_REF
    return t, ref, fb, vco_frequency * (t - fb_delay(t))


def judge_phase(t, ref, fb, phase, cycles=50):
    return judge_lock_phase(t, ref, fb, phase, 0.9, T_REF, 24, start=ENABLE, cycles=cycles)


def test_phase_judgement_gives_offset_and_spread():
    def delay(t):
        return -15e-12 + 2e-12 * np.sin(2 * np.pi * t / (9 * T_REF))
    result = judge_phase(*phase_waves(delay))
    expected = delay(np.arange(CYCLES)[-50:] * T_REF)
    assert result["ok"] == 1
    assert result["offset"] == pytest.approx(np.mean(expected), abs=0.1e-12)
    assert result["spread"] == pytest.approx(np.ptp(expected), abs=0.1e-12)
    assert result["worst"] == pytest.approx(np.min(expected), abs=0.1e-12)


def test_phase_judgement_counts_the_division():
    result = judge_phase(*phase_waves(constant(5e-12), ratio=12))
    assert result["count_error"] == pytest.approx(12.0, abs=0.01)
    assert result["ok"] == 0
    result = judge_phase(*phase_waves(constant(5e-12), vco_frequency=1.01 * 24 / T_REF))
    assert result["count_error"] == pytest.approx(0.24, abs=0.005)
    assert result["ok"] == 0


def test_phase_judgement_fails_on_backward_or_short_phase():
    t, ref, fb, phase = phase_waves(constant(0.0))
    with pytest.raises(MeasureError):
        judge_phase(t, ref, fb, phase[::-1])
    with pytest.raises(MeasureError):
        judge_phase(t, ref, fb, phase[:-1])


# ---------------------------------------------------------------------------
# Correction of a short run
# ---------------------------------------------------------------------------

def test_correction_towards_the_offset_in_both_signs():
    late = 100e-12 * np.exp(-np.arange(10) / 8.0)
    moved, largest = correction(late)
    assert moved == pytest.approx(late[0] - late[-1], abs=1e-15)
    assert largest == pytest.approx(late[0] - late[1], abs=1e-15)
    moved, _ = correction(-late)
    assert moved == pytest.approx(late[0] - late[-1], abs=1e-15)


def test_correction_of_the_wrong_sign_is_negative():
    growing = 50e-12 * np.exp(np.arange(10) / 8.0)
    assert correction(growing)[0] < -40e-12
    assert correction(-growing)[0] < -40e-12


def test_correction_needs_a_start_off_its_offset():
    with pytest.raises(MeasureError):
        correction(np.full(10, 20e-12), offset=20e-12)
    with pytest.raises(MeasureError):
        correction([1e-12, 2e-12])


# ---------------------------------------------------------------------------
# Agreement of two step responses
# ---------------------------------------------------------------------------

def decay(count, start, offset, tau=20.0):
    return offset + start * np.exp(-np.arange(count) / tau)


def test_agreement_removes_each_offset():
    measured = decay(200, 160e-12, 35e-12)
    modelled = decay(200, 160e-12, -4e-12)
    assert step_agreement(measured, modelled) == pytest.approx(0.0, abs=1e-6)


def test_agreement_is_the_largest_gap_in_either_order():
    measured = decay(200, 160e-12, 10e-12)
    modelled = measured.copy()
    modelled[30] += 24e-12
    modelled[60] -= 8e-12
    assert step_agreement(measured, modelled) == pytest.approx(15.0, abs=0.1)
    modelled = measured.copy()
    modelled[30] -= 24e-12
    modelled[60] += 8e-12
    assert step_agreement(measured, modelled) == pytest.approx(15.0, abs=0.1)


def test_agreement_is_a_share_of_the_measured_step():
    measured = decay(200, 80e-12, 0.0)
    modelled = decay(200, 120e-12, 0.0)
    assert step_agreement(measured, modelled) == pytest.approx(50.0, abs=0.1)
    assert step_agreement(modelled, measured) == pytest.approx(100.0 / 3, abs=0.1)


def test_agreement_without_matching_input_fails():
    with pytest.raises(MeasureError):
        step_agreement(decay(200, 1e-10, 0.0), decay(199, 1e-10, 0.0))
    with pytest.raises(MeasureError):
        step_agreement(decay(20, 1e-10, 0.0), decay(20, 1e-10, 0.0))
    with pytest.raises(MeasureError):
        step_agreement(np.zeros(200), decay(200, 1e-10, 0.0))


# ---------------------------------------------------------------------------
# Start from the preset
# ---------------------------------------------------------------------------

def test_start_within_a_millivolt_and_the_start_tolerance_passes():
    pll.check_start(0.8312, 0.8305, 4.7893e9, 4.7890e9)
    pll.check_start(0.8298, 0.8305, 4.7887e9, 4.7890e9)


@pytest.mark.parametrize("vctl_i", [0.8320, 0.8290])
def test_start_off_its_preset_fails(vctl_i):
    with pytest.raises(MeasureError):
        pll.check_start(vctl_i, 0.8305, 4.7890e9, 4.7890e9)


@pytest.mark.parametrize("frequency", [4.7897e9, 4.7883e9])
def test_start_frequency_off_the_intended_one_fails(frequency):
    with pytest.raises(MeasureError):
        pll.check_start(0.8305, 0.8305, frequency, 4.7890e9)


# ---------------------------------------------------------------------------
# Transient in pieces through the ngspice pipe
# ---------------------------------------------------------------------------

RC_DECK = """* rc in pieces
v1 a 0 pulse(0 1 0 1n 1n 5n 10n)
r1 a b 1k
c1 b 0 1p
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(b)
.endc
.end
"""


def test_piped_run_stops_and_resumes_from_its_own_state(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text(RC_DECK)
    run = pll.PipedRun(str(deck), str(tmp_path / "rc.log"), str(tmp_path))
    try:
        run.command("stop when time > 4e-9", "tran 10p 20n 0 10p")
        run.command(f"wrdata {tmp_path / 'first.txt'} v(b)")
        run.command("delete all", "resume")
        run.command(f"wrdata {tmp_path / 'second.txt'} v(b)")
    finally:
        assert run.close() == 0
    first = pll.read_wrdata(str(tmp_path / "first.txt"), ["time", "v(b)"])
    second = pll.read_wrdata(str(tmp_path / "second.txt"), ["time", "v(b)"])
    assert 4e-9 < first["time"][-1] < 4.1e-9
    assert second["time"][-1] == pytest.approx(20e-9, abs=1e-13)
    # the resumed run continues the first one point for point
    shared = first["time"].size
    assert second["time"][:shared] == pytest.approx(first["time"], abs=1e-15)
    # 1 V for 5 ns through 1 ns of RC, then 5 ns of decay
    at_6ns = np.interp(6e-9, second["time"], second["v(b)"])
    assert at_6ns == pytest.approx(1 - np.exp(-5.0), abs=0.01)


def test_piped_run_fails_on_an_ngspice_error(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text(RC_DECK)
    run = pll.PipedRun(str(deck), str(tmp_path / "rc.log"), str(tmp_path))
    try:
        with pytest.raises(MeasureError):
            run.command("tran 10p 20n 0 10p", f"wrdata {tmp_path / 'bad.txt'} v(nowhere)")
    finally:
        run.close()


# ---------------------------------------------------------------------------
# Preset search on the whole core
# ---------------------------------------------------------------------------

def linear_core(lock, slope, kick=-0.007):
    """Pre-roll of a core whose frequency falls linearly with vctl_i and whose
    vctl_i drops by kick when the oscillator starts."""
    calls = []

    def pre_roll(setup, workdir, tag):
        calls.append(setup["vctl_i_start"])
        vctl_i = setup["vctl_i_start"] + kick
        return {"fb_edge": 27e-9, "enable": 24.5e-9, "ref_buf_delay": 0.3e-9,
                "f_vco": 4.8e9 + slope * (vctl_i - lock), "vctl_i": vctl_i}
    return pre_roll, calls


def test_preset_reaches_the_intended_start_on_the_core(monkeypatch):
    pre_roll, calls = linear_core(lock=0.8006, slope=-360e6)
    monkeypatch.setattr(pll, "pre_roll", pre_roll)
    # the VCO bench's guess is 17 mV low and its gain 10 % small
    setup = {"vctl_i_tuned": 0.7836, "k_i_local": -324e6}
    roll = pll.find_preset(setup, "unused")
    assert len(calls) <= pll.PRESET_STEPS
    assert roll["f_vco"] - 4.8e9 == pytest.approx(-360e6 * pll.START_OFFSET, abs=pll.FREQ_TOLERANCE)
    assert setup["vctl_i_preset"] == pytest.approx(0.8006 + pll.START_OFFSET, abs=2e-3)
    assert setup["vctl_i_lock"] == pytest.approx(0.8006, abs=0.2e-3)


def test_preset_search_that_cannot_converge_fails(monkeypatch):
    pre_roll, _ = linear_core(lock=0.8006, slope=-360e6)

    def wandering(setup, workdir, tag):
        roll = pre_roll(setup, workdir, tag)
        roll["f_vco"] += 5e6 * (1 if tag.endswith(("0", "2")) else -1)
        return roll
    monkeypatch.setattr(pll, "pre_roll", wandering)
    with pytest.raises(MeasureError):
        pll.find_preset({"vctl_i_tuned": 0.7836, "k_i_local": -324e6}, "unused")


def test_preset_keeps_the_model_slope_over_small_steps(monkeypatch):
    # the guess is 3 mV off and each pre-roll reads 0.2 MHz high or low, so a
    # secant over the 3 mV correction would give a slope about 30 % off
    pre_roll, calls = linear_core(lock=0.8006, slope=-400e6, kick=0.0)

    def noisy(setup, workdir, tag):
        roll = pre_roll(setup, workdir, tag)
        roll["f_vco"] += 0.2e6 * (1 if len(calls) % 2 else -1)
        return roll
    monkeypatch.setattr(pll, "pre_roll", noisy)
    setup = {"vctl_i_tuned": 0.8036, "k_i_local": -400e6}
    roll = pll.find_preset(setup, "unused")
    assert setup["k_i_core"] == -400e6
    assert roll["intended"] - 4.8e9 == pytest.approx(-400e6 * pll.START_OFFSET)


def test_preset_reuses_a_pre_roll_already_made(monkeypatch):
    pre_roll, calls = linear_core(lock=0.8006, slope=-360e6)
    monkeypatch.setattr(pll, "pre_roll", pre_roll)
    setup = {"vctl_i_tuned": 0.7836, "k_i_local": -324e6}
    first = pre_roll(dict(setup, vctl_i_start=0.7836 + pll.START_OFFSET), "unused", "rail0")
    calls.clear()
    roll = pll.find_preset(setup, "unused", first=first)
    assert calls[0] != pytest.approx(0.7836 + pll.START_OFFSET)
    assert roll["f_vco"] - 4.8e9 == pytest.approx(-360e6 * pll.START_OFFSET, abs=pll.FREQ_TOLERANCE)


def test_preset_search_stops_when_told(monkeypatch):
    pre_roll, calls = linear_core(lock=0.8006, slope=-360e6)
    monkeypatch.setattr(pll, "pre_roll", pre_roll)
    with pytest.raises(pll.Halted):
        pll.find_preset({"vctl_i_tuned": 0.7836, "k_i_local": -324e6}, "unused",
                        halted=lambda: len(calls) >= 1)
    assert len(calls) == 1


# ---------------------------------------------------------------------------
# Settling run beside the ten cycles' pre-rolls
# ---------------------------------------------------------------------------

class FakeBlocks:
    """Stands in for the characterisation module that both_runs imports."""

    @staticmethod
    def Setup(*arguments):
        return None

    @staticmethod
    def lock_band_common(setup):
        return 0.61


def runs_beside(monkeypatch, tmp_path, settled_figures, fail_settle_early=False):
    """both_runs with its ngspice stages replaced; returns its result and the
    stages that ran, in order."""
    import sys
    import threading

    monkeypatch.setitem(sys.modules, "characterise", FakeBlocks)
    monkeypatch.setattr(pll, "varactor_loads", lambda setup, params: (0.8e-12, 0.4e-12))
    order = []
    settle_done = threading.Event()

    def settle_run(setup, params, workdir, found):
        order.append("settle preset")
        if fail_settle_early:
            raise MeasureError("no preset")
        setup["vgate_op"] = 0.9
        found.set()
        settle_done.wait(5)
        order.append("settle end")
        return (settled_figures, None, None, None, None, None)

    def short_preset(setup, workdir, halted):
        order.append("short preset")
        assert setup["running"]["vgate"] == 0.9
        settle_done.set()
        for _ in range(100):
            if halted():
                raise pll.Halted()
            threading.Event().wait(0.01)
        return 83e-9

    def short_run(setup, workdir, enable):
        order.append("short pair")
        assert "settle end" in order
        return ("figures", enable)

    monkeypatch.setattr(pll, "settle_run", settle_run)
    monkeypatch.setattr(pll, "short_preset", short_preset)
    monkeypatch.setattr(pll, "short_run", short_run)
    setup = {"workdir": str(tmp_path), "header": "h", "netlist": "n", "vdd": 1.8,
             "corner": "tt"}
    return pll.both_runs(setup, {"vmid": 0.9}), order


def test_ten_cycles_follow_a_settling_run_that_locks(monkeypatch, tmp_path):
    (settled, short, _), order = runs_beside(monkeypatch, tmp_path,
                                             {"settled_offset_ps": 7.9})
    assert short == ("figures", 83e-9)
    assert order[0] == "settle preset" and order[-1] == "short pair"


def test_no_ten_cycles_after_a_failed_settling_run(monkeypatch, tmp_path):
    (settled, short, _), order = runs_beside(monkeypatch, tmp_path, {"settle_lock_ok": 0})
    assert short is None
    assert "short pair" not in order


def test_settling_failure_before_its_preset_is_raised(monkeypatch, tmp_path):
    with pytest.raises(MeasureError):
        runs_beside(monkeypatch, tmp_path, {}, fail_settle_early=True)


# ---------------------------------------------------------------------------
# Ten cycles against their PFD-off twin
# ---------------------------------------------------------------------------

def test_edges_per_period_counts_each_reference_period():
    ref = np.arange(1, 11) * T_REF
    edges = ref + 130e-12
    assert list(pll.edges_per_period(ref, edges, T_REF)) == [1] * 10
    doubled = np.sort(np.append(edges, ref[3] + 2.4e-9))
    assert list(pll.edges_per_period(ref, doubled, T_REF)) == [1, 1, 1, 2] + [1] * 6
    missing = np.delete(edges, 6)
    assert list(pll.edges_per_period(ref, missing, T_REF)) == [1] * 6 + [0] + [1] * 3
    # an edge 0.6 periods after ref belongs to the next period
    late = ref + 0.6 * T_REF
    assert list(pll.edges_per_period(ref, late, T_REF)) == [0] + [1] * 9


def test_edges_per_period_needs_reference_edges():
    with pytest.raises(MeasureError):
        pll.edges_per_period([], [1e-9], T_REF)


def test_window_frequency_of_a_known_tone():
    time = np.arange(0.0, 20e-9, 2e-12)
    tone = np.sin(2 * np.pi * 4.81e9 * time)
    found = pll.window_frequency(time, tone, -tone, 5e-9, 15e-9)
    assert found == pytest.approx(4.81e9, rel=1e-4)
    chirp = np.sin(2 * np.pi * (4.7e9 * time + 0.5 * 1e19 * time ** 2))
    # the window's own mean frequency, not the run's
    assert pll.window_frequency(time, chirp, 0 * chirp, 15e-9, 20e-9) == pytest.approx(
        4.7e9 + 1e19 * 17.5e-9, rel=1e-3)
    with pytest.raises(MeasureError):
        pll.window_frequency(time, tone, -tone, 5e-9, 5.3e-9)


def ramp(start, step, count=10):
    return start + step * np.arange(count)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_twin_agreement_removes_both_drifts(sign):
    # 6 ps a cycle on transistors with 1 ps of it drift, 6.5 in the model
    closed = sign * ramp(100e-12, -6e-12)
    twin = sign * ramp(100e-12, -1e-12)
    model = sign * ramp(100e-12, -6.5e-12)
    drift = sign * ramp(100e-12, -1e-12)
    moved, model_moved, gap = pll.twin_agreement(closed, twin, model, drift)
    assert moved == pytest.approx(45e-12)
    assert model_moved == pytest.approx(49.5e-12)
    assert gap == pytest.approx(100.0 / 11, rel=1e-6)


def test_twin_agreement_takes_the_largest_gap_in_either_order():
    closed = ramp(100e-12, -5e-12)
    twin = np.full(10, 100e-12)
    model = closed.copy()
    model[3] += 9e-12
    model[6] -= 4.5e-12
    assert pll.twin_agreement(closed, twin, model, twin)[2] == pytest.approx(20.0)
    model = closed.copy()
    model[3] -= 9e-12
    model[6] += 4.5e-12
    assert pll.twin_agreement(closed, twin, model, twin)[2] == pytest.approx(20.0)


def test_twin_agreement_with_a_correction_of_the_wrong_sign():
    # a pump that drives the error away from zero
    closed = ramp(100e-12, 4e-12)
    twin = np.full(10, 100e-12)
    model = ramp(100e-12, -5e-12)
    moved, model_moved, gap = pll.twin_agreement(closed, twin, model, twin)
    assert moved == pytest.approx(-36e-12)
    assert gap == pytest.approx(100.0 * 81 / 45)


def test_twin_agreement_needs_whole_matching_input():
    run = ramp(100e-12, -5e-12)
    with pytest.raises(MeasureError):
        pll.twin_agreement(run, run[:9], run, run)
    with pytest.raises(MeasureError):
        pll.twin_agreement(run, run, run[:9], run[:9])
    with pytest.raises(MeasureError):
        pll.twin_agreement(run - 100e-12, run, run, run)
    with pytest.raises(MeasureError):
        pll.twin_agreement(run, np.full(10, 100e-12), np.full(10, 100e-12),
                           np.full(10, 100e-12))


def test_window_mean_of_a_ramp_and_an_empty_window():
    time = np.linspace(0.0, 10e-9, 1001)
    values = 0.06 + 1e6 * time
    assert pll.window_mean(time, values, 2e-9, 6e-9) == pytest.approx(0.064, rel=1e-3)
    with pytest.raises(MeasureError):
        pll.window_mean(time, values, 11e-9, 12e-9)


def square(time, first, period, high=1.4):
    phase = ((time - first) % period) / period
    return np.where((time >= first) & (phase < 0.5), high, 0.0)


@pytest.mark.parametrize("fb_period, shift", [
    # fb edges at 2.0 + k 5 ns: the one after pfd_en at 100.5 ns is 102.0,
    # so the reference moves from 100.7 to 101.9 ns
    (5e-9, 1.2e-9),
    # 20 fb edges of 5.01 ns from 2.0 ns end at 97.19 ns, the next at 102.2
    (5.01e-9, 1.4e-9),
])
def test_reference_shift_leads_the_coming_fb_edge(fb_period, shift):
    time = np.arange(0.0, 99e-9, 1e-12)
    ref = square(time, 0.7e-9, T_REF)
    fb = square(time, 2.0e-9, fb_period)
    found = pll.reference_shift(time, ref, fb, 0.7, 100.5e-9)
    assert found == pytest.approx(shift, abs=2e-12)


def test_reference_shift_needs_edges():
    time = np.arange(0.0, 99e-9, 1e-12)
    with pytest.raises(MeasureError):
        pll.reference_shift(time, square(time, 0.7e-9, T_REF), np.zeros_like(time), 0.7,
                            100.5e-9)


# ---------------------------------------------------------------------------
# Settled start of the ten cycles
# ---------------------------------------------------------------------------

def test_running_levels_of_a_known_pre_roll():
    time = np.arange(0.0, 31.5e-9, 2e-12)
    swing = 0.6 * np.sin(2 * np.pi * 4.8e9 * time)
    wave = {"time": time,
            "v(xcore.tank_p)": 0.583 + swing, "v(xcore.tank_n)": 0.583 - swing,
            "v(xcore.vctl_p)": 0.9 - 1e6 * time,
            "v(xcore.vgate)": np.where(time > 0.0, 0.172, 0.167)}
    levels = pll.running_levels(wave, time[-1])
    assert levels["tank_common"] == pytest.approx(0.583, abs=1e-6)
    # mean of the ramp over the last two reference periods
    assert levels["vctl_p"] == pytest.approx(0.9 - 1e6 * (time[-1] - T_REF), abs=1e-5)
    assert levels["vgate"] == pytest.approx(0.167)


def test_core_start_from_running_levels():
    setup = {"vctl_i_start": 1.0082, "vdd": 1.8,
             "running": {"tank_common": 0.5784, "vctl_p": 0.8675, "vgate": 0.1669}}
    text = pll.core_initial(setup)
    assert "v(xcore.tank_p)=0.59840 v(xcore.tank_n)=0.55840" in text
    assert "v(xcore.vctl_p)=0.867500 v(xcore.vctl_i)=1.008200" in text
    # each gate carries the kick of its own tank side
    assert "v(xcore.xvco.gi_p)=0.18690 v(xcore.xvco.gp_p)=0.18690" in text
    assert "v(xcore.xvco.gi_n)=0.14690 v(xcore.xvco.gp_n)=0.14690" in text


def test_first_core_start_has_no_gate_levels():
    text = pll.core_initial({"vctl_i_start": 0.97, "vdd": 1.8})
    assert f"v(xcore.tank_p)={pll.TANK_COMMON + pll.TANK_KICK:.5f}" in text
    assert f"v(xcore.vctl_p)={pll.VCTL_MID:.6f}" in text
    assert "xvco" not in text


def test_preset_carries_the_running_levels_to_the_next_pre_roll(monkeypatch):
    pre_roll, calls = linear_core(lock=0.8006, slope=-360e6)
    seen = []

    def with_levels(setup, workdir, tag):
        seen.append(setup.get("running"))
        roll = pre_roll(setup, workdir, tag)
        roll["running"] = {"tank_common": 0.60 + 0.01 * len(calls), "vctl_p": 0.89,
                           "vgate": 0.06}
        return roll
    monkeypatch.setattr(pll, "pre_roll", with_levels)
    setup = {"vctl_i_tuned": 0.7836, "k_i_local": -324e6, "start_offset": 0.0}
    pll.find_preset(setup, "unused")
    assert seen[0] is None
    assert seen[1]["tank_common"] == pytest.approx(0.61)
    assert setup["running"]["tank_common"] == pytest.approx(0.60 + 0.01 * len(calls))


# ---------------------------------------------------------------------------
# Plain failure of the settling run
# ---------------------------------------------------------------------------

def settling_wave(errors, enable=20e-9, extra=()):
    """ref and fb of a settling run whose fb edge follows each ref edge by
    the given errors after enable, and by the first error before it, with
    extra fb pulses of 1 ns at the given times."""
    time = np.arange(0.0, enable + (len(errors) + 1) * T_REF, 2e-12)
    ref_edges = 1.5e-9 + T_REF * np.arange(int(time[-1] / T_REF) + 1)
    delays = np.interp(ref_edges, enable + T_REF * np.arange(len(errors)) + 1.5e-9,
                       errors)

    def pulses(edges, width):
        level = np.zeros_like(time)
        for edge in edges:
            level[(time >= edge) & (time < edge + width)] = 1.4
        return level
    fb = np.maximum(pulses(ref_edges + delays, 1e-9), pulses(extra, 1e-9))
    return {"time": time, "v(xcore.ref)": pulses(ref_edges, T_REF / 2),
            "v(xcore.fb)": fb, "v(xcore.vdd_clk)": np.full_like(time, 1.4)}


def test_settling_run_that_corrects_its_error_goes_on():
    errors = 200e-12 * np.exp(-np.arange(20) / 8.0)
    assert not pll.escape(settling_wave(errors), 20e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_run_whose_error_grows_stops(sign):
    # 390 ps after eight cycles, 429 ps after nine, twice the 200 ps start
    errors = sign * 200e-12 * 1.1 ** np.arange(9)
    assert pll.escape(settling_wave(errors), 20e-9)
    assert not pll.escape(settling_wave(errors[:8]), 20e-9)


def test_settling_run_that_slips_a_cycle_stops():
    # one more fb edge half a period after the ref edge of cycle 5
    errors = np.full(12, 100e-12)
    assert not pll.escape(settling_wave(errors), 20e-9)
    assert pll.escape(settling_wave(errors, extra=[20e-9 + 1.5e-9 + 5.5 * T_REF]), 20e-9)


def test_settling_run_without_edges_fails():
    wave = settling_wave(np.full(10, 100e-12))
    wave["v(xcore.fb)"] = np.zeros_like(wave["time"])
    with pytest.raises(MeasureError):
        pll.escape(wave, 20e-9)


def test_no_secant_across_a_pre_roll_from_estimated_levels(monkeypatch):
    # the first pre-roll reads 3 MHz high from its estimated start; a secant
    # across it would give -660 MHz/V instead of the core's -360 MHz/V
    pre_roll, calls = linear_core(lock=0.8006, slope=-360e6, kick=0.0)

    def biased(setup, workdir, tag):
        roll = pre_roll(setup, workdir, tag)
        if setup["running"].get("estimated"):
            roll["f_vco"] += 3e6
        roll["running"] = {"tank_common": 0.60, "vctl_p": 0.89, "vgate": 0.06}
        return roll
    monkeypatch.setattr(pll, "pre_roll", biased)
    setup = {"vctl_i_tuned": 0.7836, "k_i_local": -360e6, "start_offset": 0.0,
             "running": {"tank_common": 0.61, "vctl_p": 0.9, "vgate": 0.06,
                         "estimated": True}}
    roll = pll.find_preset(setup, "unused")
    assert setup["k_i_core"] == -360e6
    assert abs(roll["f_vco"] - 4.8e9) <= pll.FREQ_TOLERANCE
    assert len(calls) == 3


def write_lock_band_point(folder, common, start_common):
    import characterise

    time = np.arange(0.0, characterise.VCO_STOP, 1e-12)
    swing = 0.6 * np.sin(2 * np.pi * 4.8e9 * time)
    level = np.where(time < characterise.VCO_START, start_common, common)
    index = characterise.VCTL_P_GRID.index(characterise.VCTL_REF)
    path = folder / f"vco_lock_band_{index:03d}.txt"
    with open(path, "w") as handle:
        handle.write(" time v(tank_p) v(tank_n)\n")
        for row in zip(time, level + swing, level - swing):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def test_tank_level_of_the_oscillator_deck(tmp_path):
    import characterise

    # the start-up before VCO_START sits 50 mV away and must not count
    write_lock_band_point(tmp_path, 0.607, 0.657)
    setup = characterise.Setup("h", "n", str(tmp_path), 1.8, "tt")
    assert characterise.lock_band_common(setup) == pytest.approx(0.607, abs=0.2e-3)


def test_tank_level_without_the_oscillator_deck_fails(tmp_path):
    import characterise

    with pytest.raises(MeasureError):
        characterise.lock_band_common(characterise.Setup("h", "n", str(tmp_path), 1.8, "tt"))


def test_netlist_kind_names_the_extracted_divider(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("* cml_div2, extracted by Magic\n.subckt cml_div2 a b\nm1 a b b b nfet\n.ends\n"
                     ".subckt vco a b\nm1 a b b b pfet\n.ends\n")
    assert pll.netlist_kind(str(cells)) == "schematic with the extracted cml_div2"


def test_netlist_kind_schematic_without_extraction(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt vco a b\nm1 a b b b pfet\n.ends\n")
    assert pll.netlist_kind(str(cells)) == "schematic"
