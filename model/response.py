# ---------------------------------------------------------------------------
# response.py : phase-step response of the model and its fit
# ---------------------------------------------------------------------------

import math

import numpy as np

from model.loop import LoopModel


class ResponseError(Exception):
    """An edge sequence that cannot be formed or fitted."""


def step_errors(params, band, trim, vctl_i, vctl_p, frequency, error, cycles,
                enabled=True):
    """PFD edge errors (fb minus ref, seconds) of the closed loop over
    cycles reference periods, started with pfd_en high from the given
    codes and voltages, the VCO at frequency (Hz) and the first fb edge
    error seconds after the first reference edge. enabled False holds
    pfd_en low, which gives the free-running drift from the same start."""
    if cycles < 1:
        raise ResponseError("cycles must be positive")
    if frequency <= 0.0:
        raise ResponseError("frequency must be positive")
    period = 1.0 / params["f_ref"]
    fb_period = params["divide"] / frequency
    phase = 1.0 - (period + error) / fb_period
    if not phase < 1.0:
        raise ResponseError("the first fb edge would come before t = 0")

    model = LoopModel(params, band=band, trim=trim, vctl_i=vctl_i, vctl_p=vctl_p,
                      phase=phase)
    model.frequency_shift = frequency - model.vco_frequency
    model.pfd_en = bool(enabled)

    errors = []
    edges = []
    for _ in range(cycles + 2):
        edges.extend(model.step())
    edges = np.asarray(edges)
    if edges.size < cycles:
        raise ResponseError(f"only {edges.size} fb edges in {cycles + 2} periods")
    for index in range(1, cycles + 1):
        reference = index * period
        nearest = edges[np.argmin(np.abs(edges - reference))]
        errors.append(float(nearest - reference))
    return np.asarray(errors)


def fit_crossover(errors, period, tau_ripple=0.0, delay=0.0):
    """Least-squares omega_p and omega_n (rad/s) of a PFD error sequence.

    Each charge e_m moves later errors by h(t) = T (omega_p (1 - exp(-t /
    tau)) + omega_n^2 t) with t = (k - m) T - delay, so the change from one
    error to the next is linear in omega_p, omega_n^2 and a constant
    frequency offset. Returns (omega_p, omega_n, residual rms in seconds).
    """
    errors = np.asarray(errors, dtype=float).ravel()
    if errors.size < 8:
        raise ResponseError(f"need 8 errors or more, got {errors.size}")
    if not np.all(np.isfinite(errors)):
        raise ResponseError("the error sequence holds a non-finite value")
    if period <= 0.0 or tau_ripple < 0.0 or not 0.0 <= delay < period:
        raise ResponseError("period, tau_ripple or delay out of range")

    count = errors.size
    lags = np.arange(count + 1) * period - delay
    lags[0] = 0.0
    if tau_ripple > 0.0:
        prop = np.where(lags > 0.0, -np.expm1(-np.clip(lags, 0.0, None) / tau_ripple), 0.0)
    else:
        prop = (lags > 0.0).astype(float)
    integral = np.clip(lags, 0.0, None)

    rows = []
    for k in range(count - 1):
        past = errors[:k + 1]
        ahead = np.arange(k + 1, 0, -1)
        now = ahead - 1
        rows.append([-period * np.dot(prop[ahead] - prop[now], past),
                     -period * np.dot(integral[ahead] - integral[now], past),
                     period])
    matrix = np.asarray(rows)
    change = np.diff(errors)
    # columns differ by twenty decades, so solve on unit columns
    scale = np.linalg.norm(matrix, axis=0)
    if np.any(scale == 0.0):
        raise ResponseError("the error sequence does not determine both paths")
    solution, _, rank, _ = np.linalg.lstsq(matrix / scale, change, rcond=None)
    solution = solution / scale
    if rank < 3:
        raise ResponseError("the error sequence does not determine both paths")
    omega_p, omega_n_squared, _ = solution
    if omega_p <= 0.0 or omega_n_squared <= 0.0:
        raise ResponseError(f"fit gives a non-physical loop: omega_p {omega_p:.3g}, "
                            f"omega_n^2 {omega_n_squared:.3g}")
    residual = float(np.sqrt(np.mean((matrix @ solution - change) ** 2)))
    return float(omega_p), math.sqrt(omega_n_squared), residual
