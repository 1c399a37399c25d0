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

def shifted_nominal(shift=10e6):
    from model import params as parameter_set

    params = parameter_set.nominal()
    params["vco"]["bands"] = [[freq + shift for freq in table]
                              for table in params["vco"]["bands"]]
    return params


def test_preset_takes_the_band_nearest_vmid_and_its_crossing():
    # band 4 meets 4.8 GHz at 0.8 V, band 3 at 1.067 V
    preset = pll.preset_from_params(shifted_nominal())
    assert preset["band"] == 4
    assert preset["vctl_i_tuned"] == pytest.approx(0.8, abs=1e-6)
    assert preset["k_i_local"] == pytest.approx(-300e6, rel=1e-3)
    assert preset["k_p"] == pytest.approx(-200e6, rel=1e-3)
    # 500 uA x 200 MHz/V over 28 uA x 200 MHz/V
    assert preset["trim"] == 18


def test_preset_band_moves_with_the_tables():
    assert pll.preset_from_params(shifted_nominal(-30e6))["band"] == 3


@pytest.mark.parametrize("k_p, code", [(-200e6, 18), (200e6, 18), (-50e6, 31), (-2e9, 8)])
def test_trim_rounds_and_clips(k_p, code):
    assert pll.trim_for(k_p) == code


def test_trim_without_gain_fails():
    with pytest.raises(MeasureError):
        pll.trim_for(0.0)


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


def test_preset_reuses_a_pre_roll_already_made(monkeypatch):
    pre_roll, calls = linear_core(lock=0.8006, slope=-360e6)
    monkeypatch.setattr(pll, "pre_roll", pre_roll)
    setup = {"vctl_i_tuned": 0.7836, "k_i_local": -324e6}
    first = pre_roll(dict(setup, vctl_i_start=0.7836 + pll.START_OFFSET), "unused", "rail0")
    calls.clear()
    roll = pll.find_preset(setup, "unused", first=first)
    assert calls[0] != pytest.approx(0.7836 + pll.START_OFFSET)
    assert roll["f_vco"] - 4.8e9 == pytest.approx(-360e6 * pll.START_OFFSET, abs=pll.FREQ_TOLERANCE)
