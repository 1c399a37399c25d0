#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_tuning.py : VCO tuning curves from vco bench runs
# ---------------------------------------------------------------------------

import argparse
import os
import re
import sys
from collections import Counter

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, diff_frequency, read_wrdata  # noqa: E402

CORNERS    = ["tt", "ss", "ff"]
TARGET_GHZ = (4.68, 4.92)
EXTRACTED  = "cml_div2, extracted by Magic"

# the bench prints its band figures to 0.1 MHz
LOG_TOLERANCE = 0.5e6

POINT_LINE = re.compile(r"^\* point (\d+)$")
ALTER_LINE = re.compile(r"^alter\s+(\w+)\s+dc\s*=\s*(\S+)$")
TRAN_LINE  = re.compile(r"^tran\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)$")
DATA_LINE  = re.compile(r"^wrdata\s+(\S+)\s+(.+)$")
BAND_LINE  = re.compile(r"^f_band(\d+)_(low|mid|high)_ghz = (\S+)$")
SOURCES    = ["vsup", "vsupvco", "vsupdiv", "vb0", "vb1", "vb2", "vvi", "vvp"]


# ---------------------------------------------------------------------------
# Deck points
# ---------------------------------------------------------------------------

def read_points(deck):
    """Sources and data file of every '* point N' block of a vco bench deck."""
    if not os.path.isfile(deck):
        raise MeasureError(f"{deck}: no such file")
    with open(deck) as handle:
        lines = [line.strip() for line in handle]

    points = []
    current = None
    for number, line in enumerate(lines, 1):
        match = POINT_LINE.match(line)
        if match:
            if int(match.group(1)) != len(points):
                raise MeasureError(f"{deck}:{number}: point {match.group(1)} out of order")
            current = {"line": number, "alter": {}}
            points.append(current)
            continue
        if current is None or not line or line == "destroy all":
            continue
        if line.startswith("alter"):
            match = ALTER_LINE.match(line)
            if not match:
                raise MeasureError(f"{deck}:{number}: unreadable alter line")
            try:
                current["alter"][match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{deck}:{number}: unreadable level '{match.group(2)}'") from None
        elif line.startswith("tran"):
            match = TRAN_LINE.match(line)
            if not match:
                raise MeasureError(f"{deck}:{number}: unreadable tran line")
            try:
                current["start"] = float(match.group(3))
            except ValueError:
                raise MeasureError(f"{deck}:{number}: unreadable start time") from None
        elif line.startswith("wrdata"):
            match = DATA_LINE.match(line)
            if not match:
                raise MeasureError(f"{deck}:{number}: unreadable wrdata line")
            current["data"] = os.path.basename(match.group(1))
        elif line in ("quit", ".endc", ".end"):
            current = None

    if not points:
        raise MeasureError(f"{deck}: no tuning points")
    for index, point in enumerate(points):
        missing = [name for name in SOURCES if name not in point["alter"]]
        if missing or "start" not in point or "data" not in point:
            raise MeasureError(f"{deck}:{point['line']}: point {index} lacks "
                               f"{', '.join(missing) or 'its tran or wrdata line'}")
    return points


def band_code(point):
    """Band code from the three bank bit sources at the point's supply."""
    vdd = point["alter"]["vsup"]
    code = 0
    for bit in range(3):
        level = point["alter"][f"vb{bit}"]
        if np.isclose(level, vdd):
            code |= 1 << bit
        elif not np.isclose(level, 0.0):
            raise MeasureError(f"band bit {bit} at {level} V, neither 0 nor {vdd} V")
    return code


def point_frequencies(folder, deck_name):
    """(point, frequency in Hz) of every point of one deck in a run folder."""
    points = read_points(os.path.join(folder, deck_name))
    results = []
    for point in points:
        wave = read_wrdata(os.path.join(folder, point["data"]),
                           ["time", "v(tank_p)", "v(tank_n)"])
        freq = diff_frequency(wave["time"], wave["v(tank_p)"], wave["v(tank_n)"], point["start"])
        results.append((point, freq))
    return results


# ---------------------------------------------------------------------------
# One corner
# ---------------------------------------------------------------------------

def read_log_bands(path):
    """f_bandN_{low,mid,high}_ghz lines of a vco bench log, in Hz."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = BAND_LINE.match(line.strip())
            if match:
                figures[(int(match.group(1)), match.group(2))] = float(match.group(3)) * 1e9
    if not figures:
        raise MeasureError(f"{path}: no band figures")
    return figures


def nominal_points(results):
    """Points at the run's own supply, leaving out the pushing points."""
    supplies = Counter((point["alter"]["vsup"], point["alter"]["vsupdiv"]) for point, _ in results)
    nominal = supplies.most_common(1)[0][0]
    return [(point, freq) for point, freq in results
            if (point["alter"]["vsup"], point["alter"]["vsupdiv"]) == nominal]


def held_level(results, source, folder):
    """The one level of a source over a sweep."""
    levels = {point["alter"][source] for point, _ in results}
    if len(levels) != 1:
        raise MeasureError(f"{folder}: {source} takes {sorted(levels)} in one sweep")
    return levels.pop()


def read_corner(folder):
    """Tuning curves of one vco bench run folder: per band vctl_i (V) and
    frequency (Hz) at vctl_p = vmid, and vctl_p against frequency in the band
    of the proportional sweep."""
    bands = {}
    sweep = nominal_points(point_frequencies(folder, "vco_bands.sp"))
    vctl_p = held_level(sweep, "vvp", folder)
    for point, freq in sweep:
        bands.setdefault(band_code(point), []).append((point["alter"]["vvi"], freq))
    curves = {}
    for band, pairs in sorted(bands.items()):
        pairs.sort()
        curves[band] = (np.array([v for v, _ in pairs]), np.array([f for _, f in pairs]))

    # the bench's own figures at both ends and the middle of each band
    logged = read_log_bands(os.path.join(folder, "command.log"))
    for (band, end), expected in logged.items():
        if band not in curves:
            raise MeasureError(f"{folder}: band {band} in the log but not in the deck")
        vctl, freq = curves[band]
        index = {"high": 0, "mid": len(vctl) // 2, "low": len(vctl) - 1}[end]
        if abs(freq[index] - expected) > LOG_TOLERANCE:
            raise MeasureError(f"{folder}: band {band} {end} end {freq[index] / 1e9:.4f} GHz "
                               f"from the waveform, {expected / 1e9:.4f} GHz in the log")
    if len(logged) != 3 * len(curves):
        raise MeasureError(f"{folder}: the log holds {len(logged)} band figures "
                           f"for {len(curves)} bands")

    prop = nominal_points(point_frequencies(folder, "vco_prop.sp"))
    prop_bands = {band_code(point) for point, _ in prop}
    if len(prop_bands) != 1:
        raise MeasureError(f"{folder}: the vctl_p sweep spans bands {sorted(prop_bands)}")
    pairs = sorted((point["alter"]["vvp"], freq) for point, freq in prop)
    proportional = (prop_bands.pop(), np.array([v for v, _ in pairs]),
                    np.array([f for _, f in pairs]))
    return {"bands": curves, "vctl_p": vctl_p, "prop": proportional,
            "vctl_i": held_level(prop, "vvi", folder)}


def netlist_kind(folder):
    """'extracted' when the run's cells hold Magic's cml_div2, else 'schematic'."""
    path = os.path.join(folder, "cells.spice")
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        return "extracted" if EXTRACTED in handle.read() else "schematic"


# ---------------------------------------------------------------------------
# Plot
# ---------------------------------------------------------------------------

def plot(path, corners, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, 2, figsize=(8, 6.4))
    axes = axes.ravel()
    colours = plt.get_cmap("viridis")
    for axis, (corner, tuning) in zip(axes, corners.items()):
        curves = tuning["bands"]
        for band, (vctl, freq) in curves.items():
            axis.plot(vctl, freq / 1e9, "o-", markersize=3, linewidth=1,
                      color=colours(band / max(1, len(curves) - 1)), label=f"band {band}")
        axis.axhspan(*TARGET_GHZ, color="grey", alpha=0.15, linewidth=0,
                     label="4.68 to 4.92 GHz")
        axis.set_title(f"{corner}, vctl_p = {tuning['vctl_p']:g} V", fontsize=9)
        axis.set_xlabel("vctl_i (V)")
        axis.set_ylabel("frequency (GHz)")
    axes[0].legend(fontsize=6, ncol=3, loc="lower left")

    # one frequency scale for the three corners
    low = min(axis.get_ylim()[0] for axis in axes[:3])
    high = max(axis.get_ylim()[1] for axis in axes[:3])
    for axis in axes[:3]:
        axis.set_ylim(low - 0.15 * (high - low), high)

    axis = axes[3]
    for corner, tuning in corners.items():
        band, vctl, freq = tuning["prop"]
        axis.plot(vctl, freq / 1e9, "o-", markersize=3, linewidth=1,
                  label=f"{corner}, band {band}")
    axis.axhspan(*TARGET_GHZ, color="grey", alpha=0.15, linewidth=0)
    levels = sorted({tuning["vctl_i"] for tuning in corners.values()})
    axis.set_title(f"vctl_p, vctl_i = {', '.join(f'{v:g}' for v in levels)} V", fontsize=9)
    axis.set_xlabel("vctl_p (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.legend(fontsize=7)

    for axis in axes:
        axis.grid(True, linewidth=0.3)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="VCO tuning curves from vco bench runs")
    parser.add_argument("--run-folder", required=True,
                        help="signoff output folder holding spec/vco/CORNER")
    parser.add_argument("--run", required=True, help="the command and commit of the run")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    corners = {}
    kinds = set()
    for corner in CORNERS:
        folder = os.path.join(args.run_folder, "spec", "vco", corner)
        print(f"tuning: reading {folder}", flush=True)
        corners[corner] = read_corner(folder)
        kinds.add(netlist_kind(folder))
    if len(kinds) != 1:
        raise MeasureError("the corners' runs hold different cml_div2 netlists")
    kind = kinds.pop()
    source = "schematic with the extracted cml_div2" if kind == "extracted" else "schematic"

    run = args.run.replace("`", "")
    plot(args.out, corners, f"dilcpll VCO tuning, {source}, vco bench of {run}")
    print(f"tuning: wrote {args.out}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"tuning plot failed: {error}", file=sys.stderr)
        sys.exit(1)
