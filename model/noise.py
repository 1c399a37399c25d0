# ---------------------------------------------------------------------------
# noise.py : random jitter estimate of the locked loop
# ---------------------------------------------------------------------------

import argparse
import json
import math
import os
import sys

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from model import analysis  # noqa: E402

BAND_LOW       = 1e4          # the specification's integration band
BAND_HIGH      = 1e8
POINTS         = 600

# Reference phase noise at 200 MHz, an assumed profile typical of a
# crystal-derived clock: -135 dBc/Hz at 10 kHz falling to a -150 dBc/Hz floor.
REFERENCE_PROFILE = ((1e3, -125.0), (1e4, -135.0), (1e5, -145.0), (1e6, -150.0),
                     (1e9, -150.0))

# How each source reaches the output: through the closed loop, through the
# proportional or integral branch of it, through the error transfer 1 - H,
# or not at all.
TRANSFER = {
    "reference":     "closed",
    "feedback":      "closed",
    "pump_prop":     "prop",
    "pump_int":      "int",
    "rp":            "prop",
    "tap_buffer":    "prop",
    "vmid":          "prop",
    "vco":           "error",
    "cml_div2":      "error",
    "output_buffer": "none",
}

SHARES = {
    "vco":  ("vco",),
    "ref":  ("reference",),
    "pump": ("pump_prop", "pump_int"),
    "rp":   ("rp",),
    "tap":  ("tap_buffer",),
    "vmid": ("vmid",),
    "div":  ("feedback", "cml_div2", "output_buffer"),
}


class NoiseError(Exception):
    """Noise inputs that are missing, garbled or out of range."""


# ---------------------------------------------------------------------------
# Unit conversions
# ---------------------------------------------------------------------------

def phase_to_time(l_dbc_hz, carrier_hz):
    """Time-jitter density (s^2/Hz) of a single-sideband L(f) at a carrier."""
    if not carrier_hz > 0.0:
        raise NoiseError(f"carrier of {carrier_hz!r} Hz")
    return 2.0 * 10.0 ** (np.asarray(l_dbc_hz, dtype=float) / 10.0) / (2.0 * math.pi
                                                                      * carrier_hz) ** 2


def time_to_phase(time_psd, carrier_hz):
    """L(f) in dBc/Hz at a carrier from a time-jitter density (s^2/Hz)."""
    if not carrier_hz > 0.0:
        raise NoiseError(f"carrier of {carrier_hz!r} Hz")
    values = np.asarray(time_psd, dtype=float) * (2.0 * math.pi * carrier_hz) ** 2 / 2.0
    return 10.0 * np.log10(np.maximum(values, 1e-300))


def current_to_time(current_psd, period, gain, current):
    """Input-referred time density (s^2/Hz) of a pump current noise
    (A^2/Hz). A timing error dt gives gain * current * dt of charge in a
    reference period, so a current i stands for i * period / (gain * current)."""
    if not (period > 0.0 and gain > 0.0 and current > 0.0):
        raise NoiseError(f"period {period!r}, gain {gain!r} and current {current!r} "
                         "must be positive")
    return np.asarray(current_psd, dtype=float) * (period / (gain * current)) ** 2


def gated(frequencies, current_psd, duty, white_band):
    """Mean density of a current noise that reaches the node only for a
    share duty of each reference period. Noise correlated over many periods
    (flicker, bias wander) passes as duty^2, while white noise whose band is
    far above the reference folds down as duty. The white level is the mean
    density over white_band (low, high)."""
    if not 0.0 <= duty <= 1.0:
        raise NoiseError(f"duty of {duty!r}")
    frequencies = np.asarray(frequencies, dtype=float)
    current_psd = np.asarray(current_psd, dtype=float)
    low, high = white_band
    inside = (frequencies >= low) & (frequencies <= high)
    if np.count_nonzero(inside) < 2:
        raise NoiseError("too few points in the white band")
    white = float(np.mean(current_psd[inside]))
    excess = np.maximum(current_psd - white, 0.0)
    return duty * duty * excess + duty * np.minimum(current_psd, white)


def gate_jitter(frequencies, inoise, onoise, slope, rate, offsets):
    """Time-jitter density (s^2/Hz, at offsets below rate/2) of the edges of
    a gate held at its switching point. The output noise is referred to the
    input by the gate's largest gain, and a noise v at the input shifts an
    edge of slope (V/s) by v/slope. The largest gain stands for the gain
    that an edge sees, which the low-frequency gain of an AC-coupled,
    self-biased gate understates. Edges sample the shift at rate, so the
    density above rate/2 folds into the band."""
    frequencies = np.asarray(frequencies, dtype=float)
    inoise = np.asarray(inoise, dtype=float)
    onoise = np.asarray(onoise, dtype=float)
    if not (slope > 0.0 and rate > 0.0):
        raise NoiseError("slope and edge rate must be positive")
    if frequencies.size < 2 or np.any(np.diff(frequencies) <= 0.0):
        raise NoiseError("gate noise frequencies must rise")
    if inoise.shape != frequencies.shape or onoise.shape != frequencies.shape:
        raise NoiseError("gate noise spectra differ in length from their frequencies")
    if not (np.all(np.isfinite(inoise)) and np.all(np.isfinite(onoise))):
        raise NoiseError("a gate noise density is not finite")
    if np.any(inoise <= 0.0):
        raise NoiseError("an input-referred density is not positive")
    gain = float(np.max(onoise / inoise))
    if gain < 1.0:
        raise NoiseError("the gate never amplifies")
    shift = (onoise / gain / slope) ** 2
    above = frequencies >= 0.5 * rate
    if np.count_nonzero(above) < 2 or frequencies[0] > np.min(offsets):
        raise NoiseError("gate noise does not span the band and the edge rate")
    folded = 2.0 / rate * float(np.trapezoid(shift[above], frequencies[above]))
    logged = np.log(np.maximum(shift, 1e-300))
    return np.exp(np.interp(np.log(offsets), np.log(frequencies), logged)) + folded


def reference_profile(offsets):
    """Assumed L(f) of the 200 MHz reference (dBc/Hz)."""
    points = np.array(REFERENCE_PROFILE)
    return np.interp(np.log(offsets), np.log(points[:, 0]), points[:, 1])


# ---------------------------------------------------------------------------
# Loop transfers and integration
# ---------------------------------------------------------------------------

def transfers(constants, frequencies):
    """|T|^2 of each path by the names in TRANSFER."""
    closed = analysis.closed_loop(constants, frequencies)
    prop = analysis.proportional_transfer(constants, frequencies)
    integral = analysis.integral_transfer(constants, frequencies)
    return {"closed": np.abs(closed) ** 2, "prop": np.abs(prop) ** 2,
            "int": np.abs(integral) ** 2, "error": np.abs(1.0 - closed) ** 2,
            "none": np.ones_like(np.asarray(frequencies, dtype=float))}


def integrate(frequencies, density, start=BAND_LOW, stop=BAND_HIGH):
    """rms (sqrt of the integral of density over start to stop), with the
    density interpolated log-log onto a fine grid."""
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequencies.shape != density.shape or frequencies.size < 2:
        raise NoiseError("frequencies and density differ in shape")
    if np.any(np.diff(frequencies) <= 0.0):
        raise NoiseError("frequencies must rise")
    if not np.all(np.isfinite(density)) or np.any(density < 0.0):
        raise NoiseError("a density is negative or not finite")
    if not 0.0 < start < stop:
        raise NoiseError(f"band {start!r} to {stop!r} Hz")
    if start < frequencies[0] * (1 - 1e-9) or stop > frequencies[-1] * (1 + 1e-9):
        raise NoiseError("the band lies outside the densities")
    grid = np.geomspace(start, stop, 4000)
    logged = np.log(np.maximum(density, 1e-300))
    fine = np.exp(np.interp(np.log(grid), np.log(frequencies), logged))
    return math.sqrt(float(np.trapezoid(fine, grid)))


def _check_sources(sources, offsets):
    if not isinstance(sources, dict) or not sources:
        raise NoiseError("no noise sources")
    for name, density in sources.items():
        if name not in TRANSFER:
            raise NoiseError(f"unknown noise source {name!r}")
        density = np.asarray(density, dtype=float)
        if density.shape != offsets.shape:
            raise NoiseError(f"{name}: {density.size} points against {offsets.size} offsets")
        if not np.all(np.isfinite(density)) or np.any(density < 0.0):
            raise NoiseError(f"{name}: a density is negative or not finite")
    missing = [name for name in TRANSFER if name not in sources]
    if missing:
        raise NoiseError(f"noise source {missing[0]} is missing")


def output_jitter(constants, offsets, sources):
    """Each source's time-jitter density at the output (s^2/Hz) on offsets,
    their sum, and the rms of each over the specification's band.

    sources holds every name of TRANSFER as a density in s^2/Hz at its own
    entry point: input-referred time at the PFD for the closed-loop and
    branch paths, free-running time jitter for the VCO and the divider
    that it drives, and time jitter at the output for the output buffer."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or offsets.size < 2 or np.any(np.diff(offsets) <= 0.0):
        raise NoiseError("offsets must rise")
    _check_sources(sources, offsets)
    if offsets[0] > BAND_LOW or offsets[-1] < BAND_HIGH:
        raise NoiseError("offsets must cover 10 kHz to 100 MHz")
    if offsets[-1] > 0.5 / constants["period"] * (1 + 1e-9):
        raise NoiseError("offsets pass half the reference frequency")
    gains = transfers(constants, offsets)
    out = {name: gains[TRANSFER[name]] * np.asarray(density, dtype=float)
           for name, density in sources.items()}
    total = sum(out.values())
    rms = {name: integrate(offsets, density) for name, density in out.items()}
    return {"offsets": offsets, "sources": out, "total": total,
            "rms": rms, "total_rms": integrate(offsets, total)}


def shares(result):
    """rms of each share of SHARES (s)."""
    return {share: math.sqrt(sum(result["rms"][name] ** 2 for name in names))
            for share, names in SHARES.items()}


def offsets_grid():
    return np.geomspace(BAND_LOW, BAND_HIGH, POINTS)


# ---------------------------------------------------------------------------
# Plot of a model bench run
# ---------------------------------------------------------------------------

LABELS = {"vco": "VCO", "reference": "reference (assumed)", "pump_prop": "proportional pump",
          "pump_int": "integral pump", "rp": "R_p", "tap_buffer": "tap buffer",
          "vmid": "vmid and bias", "feedback": "feedback buffers and PFD",
          "cml_div2": "cml_div2 floor", "output_buffer": "output cml2cmos"}


def plot(profile_path, image_path, command, commit):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    with open(profile_path) as handle:
        profile = json.load(handle)
    offsets = np.asarray(profile["offset_hz"])
    carrier = profile["carrier_hz"]
    figure, axes = plt.subplots(figsize=(8.0, 5.0))
    for name, density in profile["sources"].items():
        axes.semilogx(offsets, time_to_phase(density, carrier), label=LABELS.get(name, name),
                      linewidth=1.0)
    axes.semilogx(offsets, time_to_phase(profile["total"], carrier), "k", linewidth=2.0,
                  label=f"total, {profile['rj_ps']:.3f} ps rms")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel(f"L(f) at {carrier / 1e9:.1f} GHz (dBc/Hz)")
    axes.set_ylim(-190, -70)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    axes.set_title(f"Output phase noise by source at {profile['corner']}, "
                   "model estimate", fontsize=10)
    figure.text(0.01, 0.01, f"{command} at commit {commit}\nschematic blocks with the "
                "extracted cml_div2; jitter at the wck output, 10 kHz to 100 MHz", fontsize=7)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(image_path, dpi=110)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the noise profile of a model run.")
    parser.add_argument("--plot", required=True, help="noise_profile.json of a model run")
    parser.add_argument("--out", required=True, help="image to write")
    parser.add_argument("--command", required=True, help="command that made the run")
    parser.add_argument("--commit", required=True, help="commit the run was made at")
    args = parser.parse_args(argv)
    plot(args.plot, args.out, args.command, args.commit)
    return 0


if __name__ == "__main__":
    sys.exit(main())
