# ---------------------------------------------------------------------------
# test_noise_model.py : random jitter estimate of the loop model
# ---------------------------------------------------------------------------

import json
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
for path in (ROOT, ROOT / "benches"):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

import loop_noise  # noqa: E402
import model_bench  # noqa: E402
from measure import MeasureError  # noqa: E402
from model import noise  # noqa: E402

PERIOD         = 5e-9
DIVIDE         = 24
F_VCO          = 4.8e9

# A loop near the typical corner's: 2.9 MHz proportional crossover,
# 1.08 MHz integral natural frequency, 9 ns ripple pole, 0.75 ns delay.
TYPICAL = {"omega_p": 2 * math.pi * 2.9e6, "omega_n": 2 * math.pi * 1.08e6,
           "tau_ripple": 9e-9, "delay": 0.75e-9, "period": PERIOD}


def silent(offsets):
    return {name: np.zeros_like(offsets) for name in noise.TRANSFER}


# ---------------------------------------------------------------------------
# Integration and transfers
# ---------------------------------------------------------------------------

def test_white_through_first_order_low_pass():
    corner, level = 2e6, 1e-32
    offsets = np.geomspace(1e3, 1e9, 300)
    density = level / (1.0 + (offsets / corner) ** 2)
    expected = math.sqrt(level * corner * (math.atan(1e8 / corner) - math.atan(1e4 / corner)))
    assert noise.integrate(offsets, density) == pytest.approx(expected, rel=2e-3)


def test_white_reference_through_proportional_loop():
    # With the integral path and the ripple pole removed, H is first order
    # at the crossover well below the reference frequency.
    crossover = 1e6
    constants = {"omega_p": 2 * math.pi * crossover, "omega_n": 0.0, "tau_ripple": 0.0,
                 "delay": 0.0, "period": PERIOD}
    offsets = noise.offsets_grid()
    sources = silent(offsets)
    sources["reference"] = np.full_like(offsets, 1e-32)
    result = noise.output_jitter(constants, offsets, sources)
    expected = math.sqrt(1e-32 * crossover * (math.atan(1e8 / crossover)
                                              - math.atan(1e4 / crossover)))
    assert result["total_rms"] == pytest.approx(expected, rel=0.02)


def test_branches_add_to_closed_loop():
    offsets = np.geomspace(1e4, 1e8, 50)
    from model import analysis
    closed = analysis.closed_loop(TYPICAL, offsets)
    parts = (analysis.proportional_transfer(TYPICAL, offsets)
             + analysis.integral_transfer(TYPICAL, offsets))
    assert np.allclose(parts, closed, rtol=1e-9, atol=1e-12)


def test_bandwidth_doubling_moves_vco_down_and_reference_up():
    offsets = noise.offsets_grid()
    sources = silent(offsets)
    sources["vco"] = noise.phase_to_time(-100.0 - 20.0 * np.log10(offsets / 1e6), F_VCO)
    sources["reference"] = noise.phase_to_time(np.full_like(offsets, -150.0), 200e6)
    wide = dict(TYPICAL, omega_p=2 * TYPICAL["omega_p"], omega_n=2 * TYPICAL["omega_n"])
    narrow_rms = noise.output_jitter(TYPICAL, offsets, sources)["rms"]
    wide_rms = noise.output_jitter(wide, offsets, sources)["rms"]
    assert wide_rms["vco"] < 0.8 * narrow_rms["vco"]
    assert wide_rms["reference"] > 1.2 * narrow_rms["reference"]


# ---------------------------------------------------------------------------
# Units
# ---------------------------------------------------------------------------

def test_phase_to_time_hand_value():
    # -100 dBc/Hz at 1 GHz: 2e-10 rad^2/Hz over (2 pi 1 GHz)^2
    assert noise.phase_to_time(-100.0, 1e9) == pytest.approx(5.0660e-30, rel=1e-4)
    assert noise.time_to_phase(5.0660e-30, 1e9) == pytest.approx(-100.0, abs=1e-3)


def test_reference_gains_twenty_log_n_inside_the_bandwidth():
    offsets = noise.offsets_grid()
    sources = silent(offsets)
    sources["reference"] = noise.phase_to_time(np.full_like(offsets, -150.0), 200e6)
    result = noise.output_jitter(TYPICAL, offsets, sources)
    at_20khz = int(np.argmin(np.abs(offsets - 2e4)))
    level = noise.time_to_phase(result["total"][at_20khz], F_VCO)
    assert level == pytest.approx(-150.0 + 20.0 * math.log10(DIVIDE), abs=0.1)


def test_pump_current_refers_with_two_pi_over_current():
    current_psd, current = 1e-22, 500e-6
    time_psd = noise.current_to_time(current_psd, PERIOD, 1.0, current)
    assert time_psd == pytest.approx(1e-32, rel=1e-9)
    # as reference phase: (2 pi / I_cp)^2 S_i
    phase_psd = time_psd * (2 * math.pi / PERIOD) ** 2
    assert phase_psd == pytest.approx((2 * math.pi / current) ** 2 * current_psd, rel=1e-9)
    assert noise.current_to_time(current_psd, PERIOD, 0.5, current) == pytest.approx(4e-32)


def test_control_voltage_noise_follows_k_vco_over_s():
    # A voltage noise behind R_p, carried as v/R into the proportional
    # branch, must give K_p v / (2 pi f f_vco) of output time above the
    # loop bandwidth.
    gain, current, resistance, k_p = 1.0, 380e-6, 5.7e3, 200e6
    omega_p = gain * current * resistance * k_p / DIVIDE
    constants = {"omega_p": omega_p, "omega_n": 0.0, "tau_ripple": 0.0, "delay": 0.0,
                 "period": PERIOD}
    offsets = noise.offsets_grid()
    voltage_psd = 1e-14
    sources = silent(offsets)
    sources["tap_buffer"] = np.full_like(offsets, noise.current_to_time(
        voltage_psd / resistance ** 2, PERIOD, gain, current))
    result = noise.output_jitter(constants, offsets, sources)
    at = int(np.argmin(np.abs(offsets - 40e6)))
    expected = k_p ** 2 * voltage_psd / (2 * math.pi * offsets[at] * F_VCO) ** 2
    assert result["total"][at] == pytest.approx(expected, rel=0.05)


# ---------------------------------------------------------------------------
# Densities
# ---------------------------------------------------------------------------

def test_gating_passes_white_as_duty_and_flicker_as_duty_squared():
    frequencies = np.geomspace(1e3, 1e10, 71)
    white, flicker = 1e-24, 1e-19
    density = white + flicker / frequencies
    duty = 0.07
    gated = noise.gated(frequencies, density, duty, (2e8, 1.4e9))
    floor = np.mean(density[(frequencies >= 2e8) & (frequencies <= 1.4e9)])
    at_1khz = duty ** 2 * (density[0] - floor) + duty * floor
    assert gated[0] == pytest.approx(at_1khz, rel=1e-9)
    assert gated[-1] == pytest.approx(duty * density[-1], rel=1e-9)


def test_gate_jitter_hand_value():
    frequencies = np.geomspace(1e3, 1e10, 71)
    inoise = np.full_like(frequencies, 1e-8)
    onoise = 10.0 * inoise
    slope, rate = 1e10, 200e6
    offsets = np.geomspace(1e4, 1e8, 5)
    density = noise.gate_jitter(frequencies, inoise, onoise, slope, rate, offsets)
    shift = (1e-8 / slope) ** 2
    folded = 2.0 / rate * shift * (1e10 - frequencies[frequencies >= 1e8][0])
    assert density == pytest.approx(shift + folded, rel=1e-6)


def test_reference_profile_points():
    assert noise.reference_profile(np.array([1e4, 1e6, 1e8])) == pytest.approx(
        [-135.0, -150.0, -150.0])


def pump_set(level_both, level_alone, level_idle):
    frequencies = np.geomspace(1e3, 1e10, 71)
    pumps = {"frequency": frequencies}
    for pump in ("prop", "int"):
        pumps[(pump, "idle")] = np.full_like(frequencies, level_idle)
        pumps[(pump, "both")] = np.full_like(frequencies, level_both)
        pumps[(pump, "up")] = np.full_like(frequencies, level_alone)
        pumps[(pump, "dn")] = np.full_like(frequencies, level_alone)
    pumps["idle_groups"] = {name: np.full_like(frequencies, level_idle)
                            for name in ("rp", "tap_buffer", "vmid", "other")}
    return pumps


def test_pump_sources_hand_value():
    params = {"f_ref": 200e6, "pfd": {"gain": 1.0, "overlap": 350e-12,
                                      "even_charge_p": -3.8e-15, "even_charge_i": 0.0}}
    constants = {"i_p": 380e-6, "i_i": 31.7e-6}
    offsets = noise.offsets_grid()
    sources = model_bench.pump_sources(params, constants, pump_set(5e-11, 4e-11, 3e-12),
                                       offsets)
    both = 5e-11 ** 2 - 3e-12 ** 2
    alone = 4e-11 ** 2 - 3e-12 ** 2
    current = both * 350e-12 / PERIOD + alone * (3.8e-15 / 380e-6) / PERIOD
    expected = current * (PERIOD / 380e-6) ** 2
    assert sources["pump_prop"] == pytest.approx(np.full_like(offsets, expected), rel=1e-6)
    assert sources["rp"] == pytest.approx(
        np.full_like(offsets, 3e-12 ** 2 * (PERIOD / 380e-6) ** 2), rel=1e-6)


def test_vco_sources_split_the_buffer_floor():
    profile = json.loads((CASES / "noise_vco_profile.json").read_text())
    offsets = noise.offsets_grid()
    oscillator, floor = model_bench.vco_sources(profile, offsets)
    assert floor[0] == pytest.approx(float(noise.phase_to_time(-158.0, 4.8e9)), rel=1e-6)
    at = int(np.argmin(np.abs(offsets - 1e6)))
    total = noise.phase_to_time(np.interp(6.0, np.log10(profile["offset_hz"]),
                                          profile["total_dbc_hz"]), 4.8e9)
    assert oscillator[at] + floor[at] == pytest.approx(float(total), rel=0.02)


# ---------------------------------------------------------------------------
# .noise output
# ---------------------------------------------------------------------------

def test_device_groups_sum_by_instance():
    groups = loop_noise.device_groups(loop_noise.read_noise(str(CASES / "noise_devices.txt")))
    assert groups["tap_buffer"] == pytest.approx([3e-12] * 3)
    assert groups["rp"] == pytest.approx([4e-12] * 3)
    assert groups["vmid"] == pytest.approx([12e-12] * 3)
    assert groups["other"] == pytest.approx([0.0] * 3)


def test_device_groups_rebuild_a_nan_device_from_its_stand_in():
    table = loop_noise.read_noise(str(CASES / "noise_devices_nan.txt"))
    device = "xcpp.xtana.msky130_fd_pr__nfet_03v3_nvt"
    groups = loop_noise.device_groups(table, {device: np.full(3, 2e-12)})
    assert groups["tap_buffer"] == pytest.approx([3e-12] * 3, rel=1e-3)
    assert groups["vmid"] == pytest.approx([12e-12] * 3)
    with pytest.raises(MeasureError):
        loop_noise.device_groups(table)


def test_corner_temperature_from_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ff\n.option seed=1\n.temp -40\n")
    assert loop_noise.kelvin(str(header)) == pytest.approx(233.15)
    header.write_text("* ff\n.option seed=1\n")
    with pytest.raises(MeasureError):
        loop_noise.kelvin(str(header))


def test_device_groups_must_add_up():
    table = loop_noise.read_noise(str(CASES / "noise_devices_short.txt"))
    with pytest.raises(MeasureError):
        loop_noise.device_groups(table)


@pytest.mark.parametrize("name", ["noise_garbled.txt", "noise_columns.txt", "empty.txt",
                                  "noise_missing.txt"])
def test_garbled_noise_files_fail(name):
    with pytest.raises(MeasureError):
        loop_noise.read_noise(str(CASES / name))


def test_edge_slope_of_a_ramp():
    time = np.arange(0.0, 10e-9, 1e-12)
    wave = (time % 2e-9) * 1e9            # 1 V/ns ramps, each reset at 2 ns
    assert loop_noise.edge_slope(time, wave, 0.5, 1e-9) == pytest.approx(1e9, rel=1e-6)


# ---------------------------------------------------------------------------
# Missing and garbled inputs
# ---------------------------------------------------------------------------

def test_missing_source_fails():
    offsets = noise.offsets_grid()
    sources = silent(offsets)
    del sources["vmid"]
    with pytest.raises(noise.NoiseError):
        noise.output_jitter(TYPICAL, offsets, sources)


def test_garbled_source_fails():
    offsets = noise.offsets_grid()
    sources = silent(offsets)
    sources["vco"][10] = float("nan")
    with pytest.raises(noise.NoiseError):
        noise.output_jitter(TYPICAL, offsets, sources)
    sources = silent(offsets)
    sources["reference"] = sources["reference"][:-1]
    with pytest.raises(noise.NoiseError):
        noise.output_jitter(TYPICAL, offsets, sources)


def test_short_band_fails():
    offsets = np.geomspace(1e5, 1e8, 100)
    with pytest.raises(noise.NoiseError):
        noise.output_jitter(TYPICAL, offsets, silent(offsets))
    with pytest.raises(noise.NoiseError):
        noise.integrate(offsets, np.ones_like(offsets))


def test_estimate_without_buffer_floor_fails():
    profile = json.loads((CASES / "noise_vco_profile.json").read_text())
    del profile["sources"]["buffer_floor"]
    with pytest.raises(MeasureError):
        model_bench.vco_sources(profile, noise.offsets_grid())
