# ---------------------------------------------------------------------------
# analysis.py : small-signal transfer of the sampled loop
# ---------------------------------------------------------------------------

import math

import numpy as np

from model import params as parameter_set

LOW_FREQUENCY  = 1e4
POINTS         = 4000


class AnalysisError(Exception):
    """A loop whose transfer cannot be evaluated or has no -3 dB point."""


# ---------------------------------------------------------------------------
# Loop constants at lock
# ---------------------------------------------------------------------------

def loop_constants(params, trim, band=None):
    """Crossover and natural frequency (rad/s) and the time constants of the
    loop locked in band (the band nearest mid-range when None) at a trim code.

    omega_p   = g I_p (R_p + R_tap) K_p / N
    omega_n^2 = g I_i K_i / (N C_int)
    with K in Hz/V, so both come out in rad/s.
    """
    parameter_set.check(params)
    if band is None:
        band = parameter_set.lock_band(params)
    vctl_i = parameter_set.lock_voltage(params, band)
    vctl_p = params["vmid"]
    prop_up, prop_dn, int_up, int_dn = parameter_set.pump_currents(params, trim)
    i_p = 0.5 * (prop_up + prop_dn)
    i_i = 0.5 * (int_up + int_dn)
    k_p = abs(parameter_set.k_p(params, band, vctl_i, vctl_p))
    k_i = abs(parameter_set.k_i(params, band, vctl_i))
    gain = params["pfd"]["gain"]
    divide = params["divide"]
    r_total = params["r_p"] + params["r_tap"]

    # the charge centroid lags the sampling edge by half the reset overlap
    delay = params["delay"]["fb_path"] + 0.5 * params["pfd"]["overlap"]
    return {
        "omega_p": gain * i_p * r_total * k_p / divide,
        "omega_n": math.sqrt(gain * i_i * k_i / (divide * params["c_vctl_i"])),
        "tau_ripple": r_total * params["c_vctl_p"],
        "delay": delay,
        "period": 1.0 / params["f_ref"],
        "band": band, "vctl_i": vctl_i, "trim": trim,
        "i_p": i_p, "i_i": i_i, "k_p": k_p, "k_i": k_i,
    }


# ---------------------------------------------------------------------------
# Transfer functions
# ---------------------------------------------------------------------------

def _check(constants):
    for name in ("omega_p", "omega_n", "tau_ripple", "delay", "period"):
        value = constants.get(name)
        if value is None or not math.isfinite(value) or value < 0.0:
            raise AnalysisError(f"{name} is missing or negative: {value!r}")
    if constants["period"] <= 0.0:
        raise AnalysisError("period must be positive")
    if constants["delay"] >= constants["period"]:
        raise AnalysisError("loop delay must be shorter than one reference period")


def open_loop(constants, frequencies):
    """Continuous open-loop gain L(jw), phase in to phase out, and its
    sampled form L(z) from the impulse-invariant sum of the charge
    response h(t) = T (omega_p (1 - exp(-t/tau)) + omega_n^2 t)."""
    _check(constants)
    omega = 2.0 * np.pi * np.asarray(frequencies, dtype=float)
    s = 1j * omega
    omega_p, omega_n = constants["omega_p"], constants["omega_n"]
    tau, delay, period = constants["tau_ripple"], constants["delay"], constants["period"]

    continuous = (omega_p / (s * (1.0 + s * tau)) + omega_n ** 2 / s ** 2) * np.exp(-s * delay)

    inverse = np.exp(-s * period)
    step = inverse / (1.0 - inverse)
    if tau > 0.0:
        ratio = math.exp(-period / tau)
        tail = math.exp(-(period - delay) / tau) * inverse / (1.0 - ratio * inverse)
    else:
        tail = 0.0
    ramp = period * inverse / (1.0 - inverse) ** 2 - delay * step
    sampled = omega_p * period * (step - tail) + omega_n ** 2 * period * ramp
    return continuous, sampled


def closed_loop(constants, frequencies):
    """Jitter transfer H from reference phase to output phase."""
    continuous, sampled = open_loop(constants, frequencies)
    return continuous / (1.0 + sampled)


def error_transfer(constants, frequencies):
    """Transfer from a phase disturbance of the VCO to the output, 1 - H."""
    return 1.0 - closed_loop(constants, frequencies)


def bandwidth_and_peaking(constants):
    """-3 dB frequency (Hz) of |H| and its peaking (dB)."""
    _check(constants)
    top = 0.5 / constants["period"]
    frequencies = np.geomspace(LOW_FREQUENCY, top, POINTS)
    magnitude = np.abs(closed_loop(constants, frequencies))
    if not np.all(np.isfinite(magnitude)):
        raise AnalysisError("the closed-loop transfer is not finite")
    level = 1.0 / math.sqrt(2.0)
    below = np.nonzero(magnitude < level)[0]
    if below.size == 0 or below[0] == 0:
        raise AnalysisError("no -3 dB point below half the reference frequency")
    index = below[0]
    low, high = np.log(frequencies[index - 1]), np.log(frequencies[index])
    fraction = (magnitude[index - 1] - level) / (magnitude[index - 1] - magnitude[index])
    bandwidth = math.exp(low + fraction * (high - low))
    peaking = 20.0 * math.log10(max(float(np.max(magnitude)), 1.0))
    return bandwidth, peaking


def proportional_transfer(constants, frequencies):
    """Share of H carried by the proportional branch: the transfer to the
    output of a disturbance entering as pump charge on vctl_p, referred to
    the reference edge."""
    _check(constants)
    omega = 2.0 * np.pi * np.asarray(frequencies, dtype=float)
    s = 1j * omega
    _, sampled = open_loop(constants, frequencies)
    branch = (constants["omega_p"] / (s * (1.0 + s * constants["tau_ripple"]))
              * np.exp(-s * constants["delay"]))
    return branch / (1.0 + sampled)


def integral_transfer(constants, frequencies):
    """Share of H carried by the integral branch (C_int), referred to the
    reference edge."""
    _check(constants)
    omega = 2.0 * np.pi * np.asarray(frequencies, dtype=float)
    s = 1j * omega
    _, sampled = open_loop(constants, frequencies)
    branch = constants["omega_n"] ** 2 / s ** 2 * np.exp(-s * constants["delay"])
    return branch / (1.0 + sampled)
