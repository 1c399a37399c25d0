# ---------------------------------------------------------------------------
# supply.py : supply-induced jitter of the locked loop
# ---------------------------------------------------------------------------

import math

import numpy as np

from model import analysis

RIPPLE_PP      = 0.020        # supply ripple, peak to peak (V)
RIPPLE_LOW     = 1e6
RIPPLE_HIGH    = 50e6
POINTS         = 200

VCO_INPUTS     = ("pbias_vco", "vgate", "vctl_p", "vctl_i")
CLOCK_RAIL     = "vdd_clk"


class SupplyError(Exception):
    """Supply-jitter inputs that are missing or malformed."""


def _transfer_at(table_freqs, table, frequencies):
    """Complex transfer interpolated on a log-frequency axis."""
    axis = np.log(np.asarray(table_freqs, dtype=float))
    points = np.log(np.asarray(frequencies, dtype=float))
    if points.min() < axis.min() - 1e-9 or points.max() > axis.max() + 1e-9:
        raise SupplyError("ripple frequencies lie outside the measured transfer")
    table = np.asarray(table, dtype=complex)
    return np.interp(points, axis, table.real) + 1j * np.interp(points, axis, table.imag)


def _check(supply):
    for key in ("freqs", "transfer", "vco", "delay_per_volt", "f_vco"):
        if key not in supply:
            raise SupplyError(f"supply inputs lack {key}")
    freqs = np.asarray(supply["freqs"], dtype=float)
    if freqs.ndim != 1 or freqs.size < 2 or np.any(np.diff(freqs) <= 0.0):
        raise SupplyError("transfer frequencies must rise")
    for node in VCO_INPUTS + (CLOCK_RAIL,):
        table = supply["transfer"].get(node)
        if table is None or len(table) != freqs.size:
            raise SupplyError(f"transfer to {node} is missing or the wrong length")
    for node in ("vdd",) + VCO_INPUTS:
        if node not in supply["vco"]:
            raise SupplyError(f"VCO sensitivity to {node} is missing")
    for name in ("cml_div2", "out_buffer", "fb_buffer", "fb_divider", "ref_buf"):
        if name not in supply["delay_per_volt"]:
            raise SupplyError(f"delay pushing of {name} is missing")
    if supply["f_vco"] <= 0.0:
        raise SupplyError("f_vco must be positive")


def output_jitter(constants, supply, frequencies):
    """Output edge displacement (s, complex phasor per volt of vdd ripple
    amplitude) at each ripple frequency, and each path's share.

    The VCO's frequency pushing is the sum over its inputs of the static
    sensitivity times the supply's transfer to that input, and the loop
    high-passes it. Delay pushing on vdd_clk follows the shape of the
    rail's transfer, scaled so that its low end equals the static value
    measured on the loaded rail. With H the jitter transfer:

    out = (1 - H) (phi_vco + d_cml) + d_out - H (d_fb - d_ref)
    """
    _check(supply)
    frequencies = np.asarray(frequencies, dtype=float)
    table_freqs = supply["freqs"]
    transfer = {node: _transfer_at(table_freqs, supply["transfer"][node], frequencies)
                for node in VCO_INPUTS + (CLOCK_RAIL,)}
    rail_low = complex(supply["transfer"][CLOCK_RAIL][0])
    if abs(rail_low) == 0.0:
        raise SupplyError("the clock rail shows no supply transfer")
    shape = transfer[CLOCK_RAIL] / rail_low

    sensitivity = supply["vco"]
    pushing = sensitivity["vdd"] + sum(sensitivity[node] * transfer[node]
                                       for node in VCO_INPUTS)
    phase = pushing / (2j * math.pi * frequencies * supply["f_vco"])

    delays = supply["delay_per_volt"]
    d_cml = delays["cml_div2"] * np.ones_like(shape)
    d_out = delays["out_buffer"] * shape
    d_fb = (delays["fb_buffer"] + delays["fb_divider"]) * shape
    d_ref = delays["ref_buf"] * shape

    closed = analysis.closed_loop(constants, frequencies)
    parts = {
        "vco": (1.0 - closed) * phase,
        "output_path": (1.0 - closed) * d_cml + d_out,
        "feedback_path": -closed * (d_fb - d_ref),
    }
    total = parts["vco"] + parts["output_path"] + parts["feedback_path"]
    return total, parts, pushing


def supply_jitter(constants, supply, ripple_pp=RIPPLE_PP):
    """Worst peak-to-peak output jitter (s) over the ripple band, its
    frequency, the worst of each path alone and their sum as a bound."""
    frequencies = np.geomspace(RIPPLE_LOW, RIPPLE_HIGH, POINTS)
    total, parts, pushing = output_jitter(constants, supply, frequencies)
    amplitude = 0.5 * ripple_pp
    peak_to_peak = 2.0 * amplitude * np.abs(total)
    worst = int(np.argmax(peak_to_peak))
    shares = {name: float(np.max(2.0 * amplitude * np.abs(part)))
              for name, part in parts.items()}
    return {
        "pp": float(peak_to_peak[worst]),
        "frequency": float(frequencies[worst]),
        "paths": shares,
        "bound": float(sum(shares.values())),
        "pushing_low": complex(pushing[0]),
        "pushing_high": complex(pushing[-1]),
    }
