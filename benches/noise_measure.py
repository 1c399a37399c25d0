# ---------------------------------------------------------------------------
# noise_measure.py : phase-noise measurements and conversions
# ---------------------------------------------------------------------------

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError  # noqa: E402

BOLTZMANN = 1.380649e-23


# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

def _finite_array(values, label, length=None):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{label}: not numeric")
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{label}: needs a non-empty 1-D array")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{label}: non-finite value")
    if length is not None and array.size != length:
        raise MeasureError(f"{label}: {array.size} values, {length} expected")
    return array


def _positive(value, label):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{label}: not a number")
    if not math.isfinite(value) or value <= 0.0:
        raise MeasureError(f"{label}: must be positive and finite, got {value}")
    return value


# ---------------------------------------------------------------------------
# Carrier envelope
# ---------------------------------------------------------------------------

def envelope(t, v, f0):
    """Complex envelope z of a uniformly sampled carrier near f0, so that
    v = Re(z exp(j 2 pi f0 t)); returns (t, z) trimmed of the filter edges."""
    t = _finite_array(t, "time")
    v = _finite_array(v, "signal", t.size)
    f0 = _positive(f0, "carrier frequency")
    step = np.diff(t)
    if np.any(step <= 0.0):
        raise MeasureError("time: not increasing")
    if np.ptp(step) > 1e-6 * np.mean(step):
        raise MeasureError("time: not uniformly sampled")
    step = float(np.mean(step))
    period = int(round(1.0 / (f0 * step)))
    if period < 8:
        raise MeasureError(f"time: {period} samples a carrier period, 8 at least")
    if t.size < 6 * period:
        raise MeasureError("signal: shorter than six carrier periods")

    # Two one-period boxcars null the 2 f0 image and carrier harmonics to
    # within the rounding of the period to whole samples.
    mixed = 2.0 * v * np.exp(-2j * np.pi * f0 * t)
    box = np.ones(period) / period
    z = np.convolve(np.convolve(mixed, box, mode="valid"), box, mode="valid")
    lag = (period - 1) * step
    times = t[:z.size] + lag
    return times, z


def boxcar_gain(offset_hz, f0, step):
    """Magnitude response of the two envelope boxcars at an offset."""
    period = int(round(1.0 / (f0 * step)))
    x = np.pi * np.asarray(offset_hz, dtype=float) * period * step
    return np.sinc(x / np.pi) ** 2


def fit_tones(t, y, offsets_hz):
    """Least-squares fit of y = a + b t + sum Re(c_k exp(j 2 pi f_k t));
    returns (a, b, c) with c complex, one a tone."""
    t = _finite_array(t, "time")
    y = _finite_array(y, "phase", t.size)
    offsets = _finite_array(offsets_hz, "offsets")
    if np.any(offsets <= 0.0):
        raise MeasureError("offsets: must be positive")
    if np.unique(offsets).size != offsets.size:
        raise MeasureError("offsets: two tones at one offset")
    span = t[-1] - t[0]
    if offsets.size > 1 and np.min(np.diff(np.sort(offsets))) * span < 0.99:
        raise MeasureError("offsets: closer than the record resolves")
    if np.min(offsets) * span < 0.99:
        raise MeasureError("offsets: lowest tone has less than one cycle in the record")

    centre = t - 0.5 * (t[0] + t[-1])
    columns = [np.ones_like(t), centre]
    for offset in offsets:
        columns += [np.cos(2 * np.pi * offset * t), np.sin(2 * np.pi * offset * t)]
    matrix = np.column_stack(columns)
    solution, *_ = np.linalg.lstsq(matrix, y, rcond=None)
    a = solution[0] - solution[1] * 0.5 * (t[0] + t[-1])
    b = solution[1]
    c = solution[2::2] - 1j * solution[3::2]
    return a, b, c


def modulation(t, v, f0, offsets_hz):
    """Phase and amplitude modulation of a carrier at each offset.

    Returns a dict: phase (complex PM amplitude in rad, so that the phase
    is Re(pm exp(j 2 pi f t))), am (complex AM amplitude as a share of the
    carrier), carrier_phase (rad at t = 0), frequency_error (Hz) and
    amplitude (V peak)."""
    times, z = envelope(t, v, f0)
    if np.min(np.abs(z)) <= 0.0:
        raise MeasureError("signal: carrier envelope reaches zero")
    phase = np.unwrap(np.angle(z))
    logamp = np.log(np.abs(z))
    a, b, pm = fit_tones(times, phase, offsets_hz)
    mean_log, _, am = fit_tones(times, logamp, offsets_hz)
    gain = boxcar_gain(offsets_hz, f0, times[1] - times[0])
    return {"phase": pm / gain, "am": am / gain, "carrier_phase": a,
            "frequency_error": b / (2 * np.pi), "amplitude": math.exp(mean_log)}


def carrier_phase(t, v, f0):
    """Unwrapped phase theta(t) of a carrier's fundamental, zero at its
    peak, so that v is about |z| cos(theta); returns (t, theta)."""
    times, z = envelope(t, v, f0)
    if np.min(np.abs(z)) <= 0.0:
        raise MeasureError("signal: carrier envelope reaches zero")
    return times, 2 * np.pi * f0 * times + np.unwrap(np.angle(z))


def tone_response(t, theta, f0, tones, trend=5):
    """Complex drive g_k of each tone (frequency, harmonic) in the phase
    equation dtheta/dt = w0 + sum Re(g_k exp(j (w_k t - m_k theta))).

    Each basis is integrated along the measured carrier phase, so a slow
    drift of the carrier moves the tones with it instead of smearing them.
    A polynomial of the given order takes up the drift itself."""
    t = _finite_array(t, "time")
    theta = _finite_array(theta, "carrier phase", t.size)
    f0 = _positive(f0, "carrier frequency")
    if not tones:
        raise MeasureError("tones: none")
    frequencies = _finite_array([tone[0] for tone in tones], "tone frequencies")
    harmonics = [int(tone[1]) for tone in tones]
    offsets = np.abs(frequencies - np.array(harmonics) * f0)
    span = t[-1] - t[0]
    if np.min(offsets) * span < 0.99:
        raise MeasureError("tones: lowest offset has less than one cycle in the record")
    order = np.sort(offsets)
    if order.size > 1 and np.min(np.diff(order)) * span < 0.99:
        raise MeasureError("tones: offsets closer than the record resolves")

    excess = theta - 2 * np.pi * f0 * t
    scaled = (t - 0.5 * (t[0] + t[-1])) / span
    columns = [scaled ** power for power in range(trend + 1)]
    step = np.diff(t)
    for frequency, harmonic in zip(frequencies, harmonics):
        rate = np.exp(1j * (2 * np.pi * frequency * t - harmonic * theta))
        basis = np.concatenate([[0.0], np.cumsum(0.5 * (rate[1:] + rate[:-1]) * step)])
        columns += [basis.real, -basis.imag]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), excess, rcond=None)
    drive = solution[trend + 1::2] + 1j * solution[trend + 2::2]
    return drive


def sideband_dbc(pm_rad):
    """Level of either sideband of a small phase modulation, in dBc."""
    return 20.0 * np.log10(np.abs(pm_rad) / 2.0)


def pm_from_sidebands(upper, lower, carrier):
    """Split the complex sidebands at f0 + f and f0 - f into PM (rad) and
    AM (share of carrier), both as complex amplitudes at f."""
    if carrier == 0:
        raise MeasureError("carrier: zero")
    u = upper / carrier
    l_conj = np.conj(lower / carrier)
    return -1j * (u - l_conj), u + l_conj


# ---------------------------------------------------------------------------
# Tuning gain and frequency modulation
# ---------------------------------------------------------------------------

def kvco_rad(kvco_hz_per_v):
    """K_VCO in rad/(s V) from a gain in Hz/V."""
    kvco = float(kvco_hz_per_v)
    if not math.isfinite(kvco) or kvco == 0.0:
        raise MeasureError(f"K_VCO: must be finite and non-zero, got {kvco}")
    return 2.0 * np.pi * kvco


def kvco_hz(f_low, f_high, v_low, v_high):
    """Chord tuning gain in Hz/V between two tuning points."""
    if v_high == v_low:
        raise MeasureError("K_VCO: both points at one control voltage")
    return (float(f_high) - float(f_low)) / (float(v_high) - float(v_low))


def fm_dbc_hz(kvco_hz_per_v, density_v2_hz, offset_hz):
    """L(f) of a control-line noise density through a tuning gain in Hz/V."""
    offset = _finite_array(np.atleast_1d(offset_hz), "offsets")
    if np.any(offset <= 0.0):
        raise MeasureError("offsets: must be positive")
    density = _finite_array(np.atleast_1d(density_v2_hz), "density")
    if np.any(density < 0.0):
        raise MeasureError("density: negative")
    phase = kvco_rad(kvco_hz_per_v) ** 2 * density / (2 * np.pi * offset) ** 2
    return 10.0 * np.log10(phase / 2.0)


# ---------------------------------------------------------------------------
# Leeson and jitter
# ---------------------------------------------------------------------------

def leeson_dbc_hz(offset_hz, f0, q, r_parallel, v_peak, noise_factor=2.0,
                  temperature=300.15):
    """Leeson's tank formula, L = k T F R_p / V_p^2 / Q^2 (f0 / f)^2."""
    offset = _finite_array(np.atleast_1d(offset_hz), "offsets")
    if np.any(offset <= 0.0):
        raise MeasureError("offsets: must be positive")
    f0 = _positive(f0, "f0")
    q = _positive(q, "tank Q")
    r_parallel = _positive(r_parallel, "tank resistance")
    v_peak = _positive(v_peak, "swing")
    noise_factor = _positive(noise_factor, "noise factor")
    temperature = _positive(temperature, "temperature")
    value = (BOLTZMANN * temperature * noise_factor * r_parallel / v_peak ** 2
             / q ** 2 * (f0 / offset) ** 2)
    return 10.0 * np.log10(value)


def divider_floor_dbc_hz(noise_rms_v, slope_v_s, f0_hz, divide=2):
    """White floor of a divider output referred to its input carrier, in
    dBc/Hz. Each output crossing moves by noise / slope; the crossings come
    2 f_out a second, so S_phi = w_out^2 sigma_t^2 / f_out at the output,
    and referring to the input multiplies it by divide^2."""
    noise = _positive(noise_rms_v, "divider noise")
    slope = _positive(slope_v_s, "divider slope")
    f0 = _positive(f0_hz, "f0")
    divide = _positive(divide, "division ratio")
    f_out = f0 / divide
    phase = (2 * np.pi * f_out) ** 2 * (noise / slope) ** 2 / f_out
    return float(10.0 * np.log10(divide ** 2 * phase / 2.0))


def power_sum_dbc(levels):
    """Power sum of several L(f) curves in dBc/Hz."""
    if not levels:
        raise MeasureError("power sum: no curves")
    arrays = [_finite_array(np.atleast_1d(level), "curve") for level in levels]
    if len({array.size for array in arrays}) != 1:
        raise MeasureError("power sum: curves of unequal length")
    return 10.0 * np.log10(np.sum([10.0 ** (array / 10.0) for array in arrays], axis=0))
