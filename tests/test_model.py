# ---------------------------------------------------------------------------
# test_model.py : loop model, its transfer and its parameter set
# ---------------------------------------------------------------------------

import copy
import json
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import analysis, calibrate, response, supply  # noqa: E402
from model import params as parameter_set  # noqa: E402
from model.loop import LoopModel  # noqa: E402

F_REF = 200e6
T_REF = 1.0 / F_REF


def textbook(zeta, f_n=1e6):
    """Continuous type-II loop: no ripple pole, no delay, fast sampling."""
    omega_n = 2 * math.pi * f_n
    return {"omega_p": 2 * zeta * omega_n, "omega_n": omega_n, "tau_ripple": 0.0,
            "delay": 0.0, "period": 1e-12}


def locked(params=None):
    params = params or parameter_set.nominal()
    band = parameter_set.lock_band(params)
    return params, band, parameter_set.lock_voltage(params, band)


# ---------------------------------------------------------------------------
# Small-signal transfer
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("zeta, bandwidth, peaking", [
    # w_3dB = w_n sqrt(1 + 2z^2 + sqrt((1 + 2z^2)^2 + 1)); peak at
    # x^2 = (sqrt(1 + 8z^2) - 1) / 4z^2 of (1 + 4z^2x^2) / ((1 - x^2)^2 + 4z^2x^2)
    (1.0, 2.4824e6, 1.2494),
    (1 / math.sqrt(2), 2.0582e6, 2.0898),
])
def test_textbook_bandwidth_and_peaking(zeta, bandwidth, peaking):
    found_bw, found_peaking = analysis.bandwidth_and_peaking(textbook(zeta))
    assert found_bw == pytest.approx(bandwidth, rel=2e-3)
    assert found_peaking == pytest.approx(peaking, abs=0.01)


def test_ripple_pole_and_delay_raise_peaking():
    base = textbook(1.0)
    slow = dict(base, tau_ripple=40e-9, delay=2e-12, period=5e-9)
    assert analysis.bandwidth_and_peaking(slow)[1] > analysis.bandwidth_and_peaking(base)[1] + 0.1


def test_sampled_gain_matches_continuous_at_low_frequency():
    constants = dict(textbook(1.4, 0.5e6), tau_ripple=7e-9, delay=0.6e-9, period=T_REF)
    continuous, sampled = analysis.open_loop(constants, [1e5, 3e5])
    assert np.abs(sampled / continuous - 1.0) == pytest.approx([0.0, 0.0], abs=0.01)


def test_loop_constants_use_hertz_per_volt():
    # lock where the band meets 4.8 GHz, so the K_p scale factor is exactly 1
    params, band, _ = locked()
    constants = analysis.loop_constants(params, 18, band)
    i_p, k_p, k_i = 18 * 28e-6, 200e6, 300e6
    assert constants["k_p"] == pytest.approx(k_p, rel=1e-6)
    assert constants["omega_p"] == pytest.approx(i_p * 5e3 * k_p / 24, rel=1e-6)
    assert constants["omega_n"] == pytest.approx(
        math.sqrt(i_p / 12 * k_i / (24 * 10e-12)), rel=1e-6)
    assert constants["tau_ripple"] == pytest.approx(5e3 * 1.35e-12)


def test_analysis_rejects_bad_constants():
    with pytest.raises(analysis.AnalysisError):
        analysis.bandwidth_and_peaking(dict(textbook(1.0), delay=2e-12))
    with pytest.raises(analysis.AnalysisError):
        analysis.bandwidth_and_peaking({"omega_p": 1e6})


# ---------------------------------------------------------------------------
# Time-domain model
# ---------------------------------------------------------------------------

def test_step_response_fits_the_analysis():
    params, band, vctl = locked()
    constants = analysis.loop_constants(params, 18, band)
    frequency = parameter_set.vco_frequency(params, band, vctl, params["vmid"])
    errors = response.step_errors(params, band, 18, vctl, params["vmid"], frequency,
                                  200e-12, 200)
    assert errors[0] == pytest.approx(200e-12, abs=1e-12)
    omega_p, omega_n, residual = response.fit_crossover(
        errors, T_REF, constants["tau_ripple"], constants["delay"])
    assert omega_p == pytest.approx(constants["omega_p"], rel=0.01)
    assert omega_n == pytest.approx(constants["omega_n"], rel=0.01)
    assert residual < 0.1e-12


def test_step_without_the_pfd_drifts_at_the_start_frequency():
    # 1 MHz above lock moves each fb edge 5 ns x 1e6 / 4.8e9 earlier a cycle
    params, band, vctl = locked()
    frequency = parameter_set.vco_frequency(params, band, vctl, params["vmid"]) + 1e6
    errors = response.step_errors(params, band, 18, vctl, params["vmid"], frequency,
                                  100e-12, 10, enabled=False)
    assert errors[0] == pytest.approx(100e-12, abs=1e-15)
    assert np.diff(errors) == pytest.approx(np.full(9, -T_REF * 1e6 / frequency), rel=1e-3)
    closed = response.step_errors(params, band, 18, vctl, params["vmid"], frequency,
                                  100e-12, 10)
    assert closed[-1] < errors[-1] - 20e-12


def test_step_response_on_curved_tables():
    params = parameter_set.nominal()
    grid = params["vco"]["vctl_p"]
    params["vco"]["f_p"] = [4.8e9 - 200e6 * (v - 0.9) - 60e6 * (v - 0.9) ** 2 for v in grid]
    params["vmid"] = 0.85
    band = parameter_set.lock_band(params)
    vctl = parameter_set.lock_voltage(params, band)
    constants = analysis.loop_constants(params, 18, band)
    frequency = parameter_set.vco_frequency(params, band, vctl, params["vmid"])
    errors = response.step_errors(params, band, 18, vctl, params["vmid"], frequency,
                                  100e-12, 200)
    omega_p, _, _ = response.fit_crossover(errors, T_REF, constants["tau_ripple"],
                                           constants["delay"])
    assert omega_p == pytest.approx(constants["omega_p"], rel=0.02)


def test_curve_passes_through_its_table_without_overshoot():
    grid, values = [0.3, 0.5, 0.7, 0.9, 1.1], [5.0, 4.9, 4.5, 4.45, 4.0]
    curve = parameter_set.Curve(grid, values)
    assert [curve(x) for x in grid] == pytest.approx(values)
    samples = [curve(x) for x in np.linspace(0.3, 1.1, 161)]
    assert np.all(np.diff(samples) <= 1e-12)
    assert curve(1.3) == pytest.approx(4.0 - 2.25 * 0.2, rel=1e-9)


def test_fit_rejects_short_or_broken_sequences():
    with pytest.raises(response.ResponseError):
        response.fit_crossover([1e-12] * 5, T_REF)
    with pytest.raises(response.ResponseError):
        response.fit_crossover([1e-12] * 20 + [float("nan")], T_REF)


def test_count_of_a_known_frequency():
    params = parameter_set.nominal()
    model = LoopModel(params, band=4, vctl_i=0.9, vctl_p=0.9, phase=0.5)
    model.frequency_shift = 24 * F_REF * 130 / 128 - model.vco_frequency
    edges = [edge for _ in range(128) for edge in model.step()]
    assert len(edges) == 130
    assert edges[0] == pytest.approx(0.5 * 128 / 130 * T_REF, rel=1e-9)
    assert np.diff(edges) == pytest.approx(128 / 130 * T_REF, rel=1e-9)
    assert model.time == pytest.approx(128 * T_REF)


def test_reference_lead_discharges_both_nodes():
    params, band, vctl = locked()
    model = LoopModel(params, band=band, trim=18, vctl_i=vctl, phase=-0.05)
    start = model.vco_frequency
    model.pfd_en = True
    model.step()
    model.step()
    assert model.vctl_p < params["vmid"] - 0.01
    assert model.vctl_i < vctl
    assert model.vco_frequency > start


def test_feedback_lead_charges_both_nodes():
    params, band, vctl = locked()
    model = LoopModel(params, band=band, trim=18, vctl_i=vctl, phase=0.05)
    model.pfd_en = True
    model.step()
    model.step()
    assert model.vctl_p > params["vmid"] + 0.01
    assert model.vctl_i > vctl


def transfer_step(transfer):
    params, band, vctl = locked()
    params["pfd"]["gain"] = 1.0
    if transfer is not None:
        params["pfd"]["transfer"] = transfer
    model = LoopModel(params, band=band, trim=18, vctl_i=vctl, phase=-0.05)
    model.pfd_en = True
    model.step()
    model.step()
    return model.vctl_i - vctl


def test_measured_transfer_sets_the_pump_charge():
    # about 250 ps of reference lead, on a transfer 0.8 times the offset
    plain = transfer_step(None)
    bent = transfer_step({"offset": [50e-12, 400e-12], "width": [40e-12, 320e-12]})
    assert plain < 0.0
    assert bent / plain == pytest.approx(0.8, abs=0.01)


def even_step(charge_p=0.0, charge_i=0.0, hold=False):
    params, band, vctl = locked()
    params["pfd"]["even_charge_p"] = charge_p
    params["pfd"]["even_charge_i"] = charge_i
    model = LoopModel(params, band=band, trim=18, vctl_i=vctl, phase=-0.05)
    model.pfd_en = True
    model.int_hold = hold
    model.step()
    model.step()
    return model


@pytest.mark.parametrize("charge", [2e-15, -2e-15])
def test_even_charge_steps_the_integral_node_once_a_cycle(charge):
    # one cycle with both flip-flops set: 2 fC on 10 pF is 0.2 mV
    plain, kicked = even_step(), even_step(charge_i=charge)
    assert kicked.vctl_i - plain.vctl_i == pytest.approx(charge / 10e-12, rel=0.01)
    assert kicked.vctl_p == pytest.approx(plain.vctl_p, abs=1e-6)
    held = even_step(charge_i=charge, hold=True)
    assert held.vctl_i == pytest.approx(even_step(hold=True).vctl_i, abs=1e-9)


def test_even_charge_of_the_proportional_pump_decays_through_r_p():
    params = parameter_set.nominal()
    plain, kicked = even_step(), even_step(charge_p=20e-15)
    step = kicked.vctl_p - plain.vctl_p
    tau = (params["r_p"] + params["r_tap"]) * params["c_vctl_p"]
    # the kick lands at the second reference edge's reset, less than a
    # period before the end of the second step
    assert 0.0 < step < 20e-15 / params["c_vctl_p"]
    assert step > 20e-15 / params["c_vctl_p"] * math.exp(-T_REF / tau)


def test_transfer_width_inside_and_past_the_table():
    params, band, vctl = locked()
    params["pfd"]["transfer"] = {"offset": [50e-12, 200e-12], "width": [60e-12, 180e-12]}
    model = LoopModel(params, band=band, trim=18, vctl_i=vctl)
    assert model._width(25e-12) == pytest.approx(30e-12, abs=1e-16)
    assert model._width(100e-12) == pytest.approx(100e-12, abs=1e-16)
    assert model._width(300e-12) == pytest.approx(280e-12, abs=1e-16)


@pytest.mark.parametrize("transfer", [
    {"offset": [50e-12, 200e-12], "width": [60e-12, 50e-12]},
    {"offset": [200e-12, 50e-12], "width": [60e-12, 180e-12]},
    {"offset": [50e-12, 200e-12], "width": [60e-12]},
    {"offset": [0.0, 200e-12], "width": [0.0, 180e-12]},
])
def test_transfer_that_falls_or_is_short_fails(transfer):
    params = parameter_set.nominal()
    params["pfd"]["transfer"] = transfer
    with pytest.raises(parameter_set.ParamsError):
        parameter_set.check(params)


def test_preset_relaxes_with_its_time_constant():
    params = parameter_set.nominal()
    model = LoopModel(params, band=4, vctl_i=0.5)
    model.int_preset = True
    tau = params["r_preset"] * params["c_vctl_i"]
    for _ in range(int(round(tau / T_REF))):
        model.step()
    assert (model.vctl_i - 0.9) / (0.5 - 0.9) == pytest.approx(math.exp(-1), abs=0.01)


def test_pump_compliance_stops_the_integral_node():
    params = parameter_set.nominal()
    params["pump"]["compliance"] = {"v": [0.4, 0.5, 1.3, 1.4],
                                    "prop_up": [1, 1, 1, 1], "prop_dn": [1, 1, 1, 1],
                                    "int_up": [0, 1, 1, 1], "int_dn": [1, 1, 1, 0]}
    parameter_set.check(params)
    for stopped in (True, False):
        if not stopped:
            del params["pump"]["compliance"]
        model = LoopModel(params, band=4, trim=31, vctl_i=0.9)
        model.frequency_shift = -300e6
        model.pfd_en = True
        for _ in range(1500):
            model.step()
        if stopped:
            assert 0.4 < model.vctl_i < 0.5
        else:
            assert model.vctl_i < 0.05


def test_compliance_table_must_be_whole():
    params = parameter_set.nominal()
    params["pump"]["compliance"] = {"v": [0.4, 0.5], "prop_up": [1, 1], "prop_dn": [1, 1],
                                    "int_up": [0, 1]}
    with pytest.raises(parameter_set.ParamsError):
        parameter_set.check(params)


def test_taps_and_window_flags():
    params = parameter_set.nominal()
    model = LoopModel(params, band=4, vctl_i=0.5)
    model.cal_up = True
    for _ in range(20):
        model.step()
    assert model.vctl_p == pytest.approx(1.3, abs=1e-4)
    assert model.vi_low and not model.vi_high
    model.cal_up, model.cal_dn = False, True
    for _ in range(20):
        model.step()
    assert model.vctl_p == pytest.approx(0.5, abs=1e-4)
    high = LoopModel(params, band=4, vctl_i=1.3)
    assert high.vi_high and not high.vi_low


LOGIC = {"TRIM_PRODUCT": 230, "CODE_MIN": 8, "CODE_MAX": 31, "TRIM_WINDOW": 192,
         "SETTLE_CYCLES": 8}


def test_gain_count():
    params = parameter_set.nominal()
    count_high, count_low, d_count = calibrate.gain_count(params, 4, LOGIC)
    # 0.8 V of tap swing at 200 MHz/V, divided by 24, over 1.92 us
    assert d_count == pytest.approx(0.8 * 200e6 / 24 * 1.92e-6, abs=1.0)
    assert count_low > count_high


@pytest.mark.parametrize("d_count, code", [
    (12, 19), (13, 18), (29, 8), (20, 11), (7, None), (31, None), (0, None)])
def test_trim_code(d_count, code):
    assert calibrate.trim_code(d_count, LOGIC) == code


def test_logic_parameters_from_rtl(tmp_path):
    path = tmp_path / "pll_seq.sv"
    path.write_text("module pll_seq #(\n    parameter int TRIM_WINDOW = 192,\n"
                    "    parameter int SETTLE_CYCLES = 8,\n"
                    "    parameter int TRIM_PRODUCT = 200,\n"
                    "    parameter int CODE_MIN = 8,\n    parameter int CODE_MAX = 31\n);\n")
    assert calibrate.logic_parameters(path)["TRIM_PRODUCT"] == 200
    path.write_text("module pll_seq #(parameter int TRIM_WINDOW = 192);\n")
    with pytest.raises(calibrate.CalibrationError):
        calibrate.logic_parameters(path)
    with pytest.raises(calibrate.CalibrationError):
        calibrate.logic_parameters(tmp_path / "missing.sv")


# ---------------------------------------------------------------------------
# Parameter set
# ---------------------------------------------------------------------------

def test_vco_table_interpolation_and_slopes():
    params = parameter_set.nominal()
    middle = parameter_set.vco_frequency(params, 2, 0.675, 0.9)
    assert middle == pytest.approx(4.92e9 - 300e6 * (0.675 - 0.9), rel=1e-9)
    beyond = parameter_set.vco_frequency(params, 2, 1.8, 0.9)
    assert beyond == pytest.approx(4.92e9 - 300e6 * 0.9, rel=1e-9)
    assert parameter_set.k_i(params, 2, 0.9) == pytest.approx(-300e6, rel=1e-9)


def test_lock_band_and_voltage():
    params = parameter_set.nominal()
    assert parameter_set.lock_voltage(params, 3) == pytest.approx(0.9 + 40e6 / 300e6)
    assert parameter_set.lock_band(params) in (3, 4)
    params["vco"]["bands"][3] = [value + 30e6 for value in params["vco"]["bands"][3]]
    assert parameter_set.lock_band(params) == 4


def test_save_and_load(tmp_path):
    params = parameter_set.nominal()
    path = tmp_path / "params.json"
    parameter_set.save(params, path)
    assert parameter_set.load(path) == json.loads(json.dumps(params))


@pytest.mark.parametrize("damage", [
    lambda p: p.pop("r_p"),
    lambda p: p.update(c_vctl_p="1p"),
    lambda p: p["vco"]["bands"].pop(),
    lambda p: p["vco"]["bands"][2].reverse(),
    lambda p: p["pump"]["prop_up"].pop(),
    lambda p: p["pfd"].update(gain=float("nan")),
    lambda p: p.update(vtap_hi=0.4),
    lambda p: p.pop("delay"),
])
def test_broken_sets_fail(damage):
    params = copy.deepcopy(parameter_set.nominal())
    damage(params)
    with pytest.raises(parameter_set.ParamsError):
        parameter_set.check(params)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "params.json"
    path.write_text('{"corner": "tt", "f_ref": ')
    with pytest.raises(parameter_set.ParamsError):
        parameter_set.load(path)
    with pytest.raises(parameter_set.ParamsError):
        parameter_set.load(tmp_path / "missing.json")


# ---------------------------------------------------------------------------
# Supply-induced jitter
# ---------------------------------------------------------------------------

def quiet_supply(**changes):
    inputs = {
        "freqs": [1e6, 50e6],
        "transfer": {node: [0.0, 0.0] for node in supply.VCO_INPUTS},
        "vco": {"vdd": 0.0, "pbias_vco": 0.0, "vgate": 0.0, "vctl_p": 0.0, "vctl_i": 0.0},
        "delay_per_volt": {name: 0.0 for name in
                           ("cml_div2", "out_buffer", "fb_buffer", "fb_divider", "ref_buf")},
        "f_vco": 4.8e9,
    }
    inputs["transfer"][supply.CLOCK_RAIL] = [0.05, 0.05]
    for key, value in changes.items():
        inputs[key].update(value) if isinstance(value, dict) else inputs.__setitem__(key, value)
    return inputs


OPEN = {"omega_p": 0.0, "omega_n": 0.0, "tau_ripple": 0.0, "delay": 0.0, "period": T_REF}


def test_pushing_without_loop():
    # 10 MHz/V at 10 mV: 2 A K / (2 pi f f_vco) at the lowest ripple frequency
    result = supply.supply_jitter(OPEN, quiet_supply(vco={"vdd": 10e6}))
    assert result["pp"] == pytest.approx(2 * 0.01 * 10e6 / (2 * math.pi * 1e6 * 4.8e9), rel=1e-3)
    assert result["frequency"] == pytest.approx(1e6)


def test_pushing_through_an_input_node():
    inputs = quiet_supply(vco={"vctl_p": -200e6})
    inputs["transfer"]["vctl_p"] = [0.05, 0.05]
    result = supply.supply_jitter(OPEN, inputs)
    assert result["pp"] == pytest.approx(2 * 0.01 * 10e6 / (2 * math.pi * 1e6 * 4.8e9), rel=1e-3)


def test_output_path_adds_and_feedback_path_cancels():
    inputs = quiet_supply(delay_per_volt={"cml_div2": -20e-12, "out_buffer": -60e-12,
                                          "fb_buffer": -30e-12, "fb_divider": -20e-12,
                                          "ref_buf": -50e-12})
    result = supply.supply_jitter(OPEN, inputs)
    assert result["pp"] == pytest.approx(2 * 0.01 * 80e-12, rel=1e-6)
    assert result["paths"]["feedback_path"] == 0.0


def test_feedback_path_follows_the_loop():
    params, band, _ = locked()
    constants = analysis.loop_constants(params, 18, band)
    inputs = quiet_supply(delay_per_volt={"fb_buffer": -100e-12})
    result = supply.supply_jitter(constants, inputs)
    gain = np.abs(analysis.closed_loop(constants, [result["frequency"]]))[0]
    assert result["pp"] == pytest.approx(2 * 0.01 * 100e-12 * gain, rel=1e-6)
    assert gain == pytest.approx(1.0, abs=0.1)


def test_supply_inputs_must_be_complete():
    inputs = quiet_supply()
    del inputs["vco"]["vgate"]
    with pytest.raises(supply.SupplyError):
        supply.supply_jitter(OPEN, inputs)
    inputs = quiet_supply()
    inputs["transfer"]["vctl_i"] = [0.0]
    with pytest.raises(supply.SupplyError):
        supply.supply_jitter(OPEN, inputs)
