# ---------------------------------------------------------------------------
# test_noise_measure.py : phase-noise measurements of known answer
# ---------------------------------------------------------------------------

import json
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
for path in (ROOT, ROOT / "benches"):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

import noise_measure as nm  # noqa: E402
from model import noise  # noqa: E402
import phase_noise  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"

F0 = 4.8e9
STEP = 5e-12


def bessel(order, x, terms=30):
    return sum((-1) ** k * (x / 2) ** (2 * k + order)
               / (math.factorial(k) * math.factorial(k + order)) for k in range(terms))


def carrier(pm=(), am=(), length=100e-9, phase=0.3, amplitude=0.9):
    """Carrier at F0 with sine PM and cosine AM tones: (offset, index)."""
    t = np.arange(0.0, length, STEP)
    theta = 2 * np.pi * F0 * t + phase
    for offset, index in pm:
        theta = theta + index * np.sin(2 * np.pi * offset * t)
    envelope = np.ones_like(t)
    for offset, index in am:
        envelope = envelope + index * np.cos(2 * np.pi * offset * t)
    return t, amplitude * envelope * np.cos(theta)


# ---------------------------------------------------------------------------
# Sidebands
# ---------------------------------------------------------------------------

def test_pm_sidebands_known_level():
    beta = 0.02
    t, v = carrier(pm=[(20e6, beta)], am=[(50e6, 0.03)])
    result = nm.modulation(t, v, F0, [20e6, 50e6])
    expected = 20 * math.log10(bessel(1, beta) / bessel(0, beta))
    assert nm.sideband_dbc(result["phase"][0]) == pytest.approx(expected, abs=0.1)


def test_pm_sign_and_carrier_phase():
    t, v = carrier(pm=[(30e6, 0.01)])
    result = nm.modulation(t, v, F0, [30e6])
    assert result["phase"][0].imag == pytest.approx(-0.01, rel=0.01)
    assert abs(result["phase"][0].real) < 1e-4
    assert result["carrier_phase"] == pytest.approx(0.3, abs=1e-3)
    assert result["amplitude"] == pytest.approx(0.9, rel=1e-3)


def test_am_kept_out_of_pm():
    t, v = carrier(pm=[(20e6, 0.01)], am=[(40e6, 0.05)])
    result = nm.modulation(t, v, F0, [20e6, 40e6])
    assert abs(result["phase"][1]) < 1e-4
    assert abs(result["am"][1]) == pytest.approx(0.05, rel=0.01)
    assert abs(result["am"][0]) < 1e-4


@pytest.mark.parametrize("order", [(0.02, 0.005), (0.005, 0.02)])
def test_unequal_tones_in_both_orders(order):
    t, v = carrier(pm=[(20e6, order[0]), (60e6, order[1])])
    result = nm.modulation(t, v, F0, [20e6, 60e6])
    assert abs(result["phase"][0]) == pytest.approx(order[0], rel=0.01)
    assert abs(result["phase"][1]) == pytest.approx(order[1], rel=0.01)


def test_off_bin_carrier():
    t, v = carrier(pm=[(25e6, 0.01)])
    result = nm.modulation(t, v, F0 * (1 + 2e-4), [25e6])
    assert result["frequency_error"] == pytest.approx(-F0 * 2e-4, rel=0.01)
    assert abs(result["phase"][0]) == pytest.approx(0.01, rel=0.01)


def test_sidebands_to_pm_and_am():
    beta, amplitude = 0.01, 0.8 * np.exp(0.4j)
    pm, am = nm.pm_from_sidebands(amplitude * beta / 2, -amplitude * beta / 2, amplitude)
    assert pm == pytest.approx(-1j * beta)
    assert abs(am) < 1e-12
    pm, am = nm.pm_from_sidebands(amplitude * 0.02, amplitude * 0.02, amplitude)
    assert abs(pm) < 1e-12
    assert am == pytest.approx(0.04)


def test_envelope_rejects_bad_input():
    t, v = carrier(length=20e-9)
    with pytest.raises(MeasureError):
        nm.envelope(t[:-1], v, F0)
    bent = t.copy()
    bent[100] += 1e-12
    with pytest.raises(MeasureError):
        nm.envelope(bent, v, F0)
    garbled = v.copy()
    garbled[5] = np.nan
    with pytest.raises(MeasureError):
        nm.envelope(t, garbled, F0)
    with pytest.raises(MeasureError):
        nm.envelope(t[:50], v[:50], F0)


def test_tones_closer_than_record_fail():
    t, v = carrier(length=50e-9)
    with pytest.raises(MeasureError):
        nm.modulation(t, v, F0, [40e6, 45e6])
    with pytest.raises(MeasureError):
        nm.modulation(t, v, F0, [5e6])
    with pytest.raises(MeasureError):
        nm.modulation(t, v, F0, [40e6, 40e6])


# ---------------------------------------------------------------------------
# Tuning gain
# ---------------------------------------------------------------------------

def test_kvco_carries_two_pi():
    assert nm.kvco_rad(200e6) == pytest.approx(1.2566371e9, rel=1e-6)
    assert nm.kvco_hz(4.9e9, 4.7e9, 0.5, 1.5) == pytest.approx(-200e6)


def test_fm_noise_by_hand():
    # (2 pi 100 MHz/V)^2 x 1e-18 V^2/Hz / (2 pi 1 MHz)^2 = 1e-14 rad^2/Hz
    level = nm.fm_dbc_hz(100e6, 1e-18, 1e6)[0]
    assert level == pytest.approx(-143.010, abs=0.01)
    wrong = 10 * math.log10(100e6 ** 2 * 1e-18 / (2 * math.pi * 1e6) ** 2 / 2)
    assert abs(level - wrong) > 15


def test_kvco_rejects_bad_input():
    with pytest.raises(MeasureError):
        nm.kvco_rad(float("nan"))
    with pytest.raises(MeasureError):
        nm.kvco_hz(4.8e9, 4.9e9, 0.9, 0.9)
    with pytest.raises(MeasureError):
        nm.fm_dbc_hz(100e6, -1e-18, 1e6)


# ---------------------------------------------------------------------------
# Leeson, floor and sums
# ---------------------------------------------------------------------------

def test_leeson_case_by_hand():
    case = json.loads((CASES / "pn_leeson.json").read_text())
    level = nm.leeson_dbc_hz(case["offset_hz"], case["f0_hz"], case["tank_q"],
                             case["r_parallel_ohm"], case["v_peak_v"], case["noise_factor"],
                             case["temperature_k"])[0]
    assert level == pytest.approx(case["expected_dbc_hz"], abs=0.01)
    ten = nm.leeson_dbc_hz(10 * case["offset_hz"], case["f0_hz"], case["tank_q"],
                           case["r_parallel_ohm"], case["v_peak_v"], case["noise_factor"],
                           case["temperature_k"])[0]
    assert level - ten == pytest.approx(20.0, abs=1e-6)


def test_leeson_rejects_missing_input():
    with pytest.raises(MeasureError):
        nm.leeson_dbc_hz(1e6, 4.8e9, 0.0, 300.0, 1.2)
    with pytest.raises(MeasureError):
        nm.leeson_dbc_hz(1e6, 4.8e9, 8.0, None, 1.2)


def test_divider_floor_by_hand():
    # 1 mV over 1e10 V/s is 0.1 ps a crossing at 2.4 GHz
    assert nm.divider_floor_dbc_hz(1e-3, 1e10, 4.8e9) == pytest.approx(-147.224, abs=0.01)
    with pytest.raises(MeasureError):
        nm.divider_floor_dbc_hz(1e-3, 0.0, 4.8e9)


def test_power_sum():
    total = nm.power_sum_dbc([np.array([-100.0, -120.0]), np.array([-100.0, -110.0])])
    assert total == pytest.approx([-96.990, -109.586], abs=1e-3)
    with pytest.raises(MeasureError):
        nm.power_sum_dbc([np.array([-100.0]), np.array([-100.0, -90.0])])
    with pytest.raises(MeasureError):
        nm.power_sum_dbc([])


# ---------------------------------------------------------------------------
# Jitter
# ---------------------------------------------------------------------------

def jitter(offsets, levels, carrier, start, stop):
    """rms jitter of an L(f) profile through the loop model's own integrator."""
    return noise.integrate(offsets, noise.phase_to_time(levels, carrier), start, stop)


def test_jitter_of_one_over_f_squared():
    # L = 1e-10 (1 MHz / f)^2: int = 1e2 (1/1e4 - 1/1e8), sigma = 4.6889 ps
    offsets = np.logspace(3, 9, 61)
    levels = -100.0 - 20.0 * np.log10(offsets / 1e6)
    sigma = jitter(offsets, levels, 4.8e9, 1e4, 1e8)
    assert sigma == pytest.approx(4.688913e-12, rel=1e-4)


def test_jitter_of_flat_floor():
    offsets = np.logspace(3, 9, 61)
    sigma = jitter(offsets, np.full(61, -150.0), 4.8e9, 1e6, 1e8)
    assert sigma == pytest.approx(math.sqrt(2e-15 * 99e6) / (2 * math.pi * 4.8e9), rel=1e-6)


def test_jitter_rejects_bad_profile():
    offsets = np.logspace(3, 9, 61)
    levels = np.full(61, -120.0)
    with pytest.raises(noise.NoiseError):
        jitter(offsets, levels[:-1], 4.8e9, 1e4, 1e8)
    with pytest.raises(noise.NoiseError):
        jitter(offsets[::-1], levels, 4.8e9, 1e4, 1e8)
    bad = levels.copy()
    bad[3] = np.nan
    with pytest.raises(noise.NoiseError):
        jitter(offsets, bad, 4.8e9, 1e4, 1e8)
    with pytest.raises(noise.NoiseError):
        jitter(offsets, levels, 4.8e9, 1e2, 1e8)
    with pytest.raises(noise.NoiseError):
        jitter(offsets, levels, 4.8e9, 1e8, 1e4)
    with pytest.raises(noise.NoiseError):
        jitter(offsets, levels, -4.8e9, 1e4, 1e8)


# ---------------------------------------------------------------------------
# Device densities from a noise analysis
# ---------------------------------------------------------------------------

def test_device_densities_by_hand():
    vectors = phase_noise.read_ascii_raw(str(CASES / "pn_noise_density.txt"))
    devices = phase_noise.device_densities(vectors, ["xvco.xncp."])
    assert len(devices) == 1
    thermal, flicker = next(iter(devices.values()))
    assert thermal[0] == pytest.approx(1.6e-17, rel=1e-9)
    assert flicker[0] == pytest.approx(9e-18, rel=1e-9)
    devices = phase_noise.device_densities(vectors, ["xcoil."])
    thermal, flicker = next(iter(devices.values()))
    assert thermal[0] == pytest.approx(4e-18, rel=1e-9)
    assert flicker[0] == 0.0


def test_garbled_noise_file_fails():
    with pytest.raises(MeasureError):
        phase_noise.read_ascii_raw(str(CASES / "pn_noise_truncated.txt"))
    with pytest.raises(MeasureError):
        phase_noise.read_ascii_raw(str(CASES / "empty.txt"))
    with pytest.raises(MeasureError):
        phase_noise.read_ascii_raw(str(CASES / "pn_missing.txt"))


# ---------------------------------------------------------------------------
# Tone response along a drifting carrier
# ---------------------------------------------------------------------------

def drifting_carrier(drives, length=200e-9, drift=2e6, tau=80e-9):
    """Carrier whose frequency settles by drift Hz with time constant tau,
    with phase driven as dtheta/dt = w0 + drift + sum Re(g exp(j (w t - m theta)))."""
    t = np.arange(0.0, length, STEP)
    theta = np.empty_like(t)
    theta[0] = 0.2
    for index in range(t.size - 1):
        rate = 2 * np.pi * (F0 + drift * math.exp(-t[index] / tau))
        for (frequency, harmonic), drive in drives:
            rate += (drive * np.exp(1j * (2 * np.pi * frequency * t[index]
                                          - harmonic * theta[index]))).real
        theta[index + 1] = theta[index] + rate * STEP
    return t, np.cos(theta)


def test_tone_response_on_drifting_carrier():
    drives = [((15e6, 0), 2e6 + 1e6j), ((F0 + 25e6, 1), -3e6j), ((2 * F0 + 40e6, 2), 1.5e6)]
    t, v = drifting_carrier(drives)
    times, theta = nm.carrier_phase(t, v, F0)
    found = nm.tone_response(times, theta, F0, [tone for tone, _ in drives])
    for (_, expected), value in zip(drives, found):
        assert abs(value - expected) < 0.02 * abs(expected)


def test_tone_response_rejects_unresolved_tones():
    t, v = carrier(length=100e-9)
    times, theta = nm.carrier_phase(t, v, F0)
    with pytest.raises(MeasureError):
        nm.tone_response(times, theta, F0, [(F0 + 20e6, 1), (22e6, 0)])
    with pytest.raises(MeasureError):
        nm.tone_response(times, theta, F0, [])


def test_tone_response_known_sideband():
    beta, rate = 0.02, 2 * np.pi * 25e6
    t, v = carrier(pm=[(25e6, beta)], am=[(45e6, 0.03)], length=200e-9)
    times, theta = nm.carrier_phase(t, v, F0)
    drive = nm.tone_response(times, theta, F0, [(25e6, 0), (45e6, 0)])
    expected = 20 * math.log10(bessel(1, beta) / bessel(0, beta))
    assert nm.sideband_dbc(drive[0] / rate) == pytest.approx(expected, abs=0.1)
    assert abs(drive[1]) / (2 * np.pi * 45e6) < 1e-4


# ---------------------------------------------------------------------------
# Mode sums
# ---------------------------------------------------------------------------

def mode_inputs(mode_name, samples):
    """Densities with one device in mode_name and nothing elsewhere."""
    densities = {}
    for mode, port, _, _, _ in phase_noise.MODES:
        entry = densities.setdefault(mode, {})
        if mode == mode_name and (port, "device") not in entry:
            entry[(port, "device")] = samples
    return densities


def test_stationary_mode_sum():
    thetas = 2 * np.pi * np.arange(12) / 12
    bands = np.array([4e-22, 1e-22, 2e-22, 3e-22])
    densities = mode_inputs("tank_loss", [(3, bands, 0.0)])
    gamma = {port: np.zeros(4, dtype=complex) for port, _, _ in phase_noise.PORTS}
    gamma["tank"] = np.array([2e10, 3e11 + 1e11j, -5e10j, 1e10])
    result = phase_noise.mode_phase_noise(densities, gamma, thetas)
    expected = (2e10 ** 2 * 4e-22 + 2 * (1e23 * 1e-22 + 2.5e21 * 2e-22 + 1e20 * 3e-22))
    assert result["tank_loss"][0] == pytest.approx(expected, rel=1e-9)
    assert result["tank_loss"][1] == 0.0


def test_cyclostationary_weighting_and_phase():
    # noise on |cos| where the ISF is -a sin: mean(a^2 sin^2 cos^2) = a^2 / 8,
    # against 3 a^2 / 8 if the phase reference were a quarter cycle out
    thetas = 2 * np.pi * np.arange(12) / 12
    a = 4e11
    samples = [(index, np.full(4, np.cos(theta) ** 2 * 1e-22), 0.0)
               for index, theta in enumerate(thetas)]
    densities = mode_inputs("nmos_pair", samples)
    gamma = {port: np.zeros(4, dtype=complex) for port, _, _ in phase_noise.PORTS}
    gamma["nmos"] = np.array([0.0, 0.5j * a, 0.0, 0.0])
    result = phase_noise.mode_phase_noise(densities, gamma, thetas)
    assert result["nmos_pair"][0] == pytest.approx(2 * a ** 2 / 8 * 1e-22, rel=1e-9)


def test_flicker_through_baseband_gain():
    thetas = 2 * np.pi * np.arange(12) / 12
    samples = [(index, np.array([1e-22, 0.0, 0.0, 0.0]), 5e-16) for index in range(12)]
    densities = mode_inputs("tail", samples)
    gamma = {port: np.zeros(4, dtype=complex) for port, _, _ in phase_noise.PORTS}
    gamma["tail"] = np.array([3e11, 0.0, 1e11, 0.0])
    white, flicker = phase_noise.mode_phase_noise(densities, gamma, thetas)["tail"]
    assert flicker == pytest.approx(9e22 * 5e-16, rel=1e-9)
    level = phase_noise.level_dbc_hz(white, flicker, np.array([1e6]))[0]
    phase = white / (2 * np.pi * 1e6) ** 2 + flicker / (1e6 * (2 * np.pi * 1e6) ** 2)
    assert level == pytest.approx(10 * math.log10(phase / 2), abs=1e-9)
