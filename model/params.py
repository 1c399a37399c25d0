# ---------------------------------------------------------------------------
# params.py : measured parameter set of the loop model
# ---------------------------------------------------------------------------

import bisect
import json
import math

import numpy as np

BANDS = 8
CODES = 32

# required keys, each with the check its value must pass
SCALARS = ("f_ref", "divide", "vdd", "r_p", "r_tap", "c_vctl_p", "c_vctl_i",
           "vmid", "vtap_hi", "vtap_lo", "vpre", "vwin_lo", "vwin_hi", "r_preset")
POSITIVE = ("f_ref", "divide", "vdd", "r_p", "c_vctl_p", "c_vctl_i", "r_preset")


class ParamsError(Exception):
    """A parameter set that is missing a value or holds a value out of range."""


# ---------------------------------------------------------------------------
# Files
# ---------------------------------------------------------------------------

def load(path):
    try:
        with open(path) as handle:
            params = json.load(handle)
    except (OSError, ValueError) as failure:
        raise ParamsError(f"{path}: {failure}") from failure
    check(params)
    return params


def save(params, path):
    check(params)
    with open(path, "w") as handle:
        json.dump(params, handle, indent=1, sort_keys=True)
        handle.write("\n")


# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

def _number(value, label):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParamsError(f"{label} is not a finite number: {value!r}")
    return float(value)


def _numbers(values, label, length=None):
    if not isinstance(values, (list, tuple)):
        raise ParamsError(f"{label} is not a list")
    if length is not None and len(values) != length:
        raise ParamsError(f"{label} holds {len(values)} values, not {length}")
    return [_number(value, f"{label}[{index}]") for index, value in enumerate(values)]


def _section(params, name):
    section = params.get(name)
    if not isinstance(section, dict):
        raise ParamsError(f"section {name} is missing")
    return section


def check(params):
    """Raise ParamsError unless params is a complete, ordered parameter set."""
    if not isinstance(params, dict):
        raise ParamsError("the parameter set is not a mapping")
    if not isinstance(params.get("corner"), str):
        raise ParamsError("corner is missing")
    for name in SCALARS:
        if name not in params:
            raise ParamsError(f"{name} is missing")
        value = _number(params[name], name)
        if name in POSITIVE and value <= 0.0:
            raise ParamsError(f"{name} must be positive, got {value}")
    if _number(params["r_tap"], "r_tap") < 0.0:
        raise ParamsError("r_tap is negative")
    if not params["vtap_lo"] < params["vmid"] < params["vtap_hi"]:
        raise ParamsError("taps are not ordered vtap_lo < vmid < vtap_hi")
    if not params["vwin_lo"] < params["vwin_hi"]:
        raise ParamsError("window thresholds are not ordered")

    # oscillator tables
    vco = _section(params, "vco")
    grid = _numbers(vco.get("vctl_i"), "vco.vctl_i")
    if len(grid) < 2 or np.any(np.diff(grid) <= 0.0):
        raise ParamsError("vco.vctl_i must rise and hold two points or more")
    bands = vco.get("bands")
    if not isinstance(bands, list) or len(bands) != BANDS:
        raise ParamsError(f"vco.bands must hold {BANDS} tables")
    for band, table in enumerate(bands):
        freqs = _numbers(table, f"vco.bands[{band}]", len(grid))
        if np.any(np.diff(freqs) >= 0.0):
            raise ParamsError(f"band {band}: frequency must fall as vctl_i rises")
    grid_p = _numbers(vco.get("vctl_p"), "vco.vctl_p")
    if len(grid_p) < 2 or np.any(np.diff(grid_p) <= 0.0):
        raise ParamsError("vco.vctl_p must rise and hold two points or more")
    freqs_p = _numbers(vco.get("f_p"), "vco.f_p", len(grid_p))
    if np.any(np.diff(freqs_p) >= 0.0):
        raise ParamsError("frequency must fall as vctl_p rises")
    _number(vco.get("vctl_p_ref"), "vco.vctl_p_ref")
    band_p = vco.get("p_band")
    if not isinstance(band_p, int) or not 0 <= band_p < BANDS:
        raise ParamsError("vco.p_band must be a band code")
    _number(vco.get("p_vctl_i"), "vco.p_vctl_i")

    # pumps
    pump = _section(params, "pump")
    for name in ("prop_up", "prop_dn", "int_up", "int_dn"):
        currents = _numbers(pump.get(name), f"pump.{name}", CODES)
        if min(currents) < 0.0:
            raise ParamsError(f"pump.{name} holds a negative current")

    # optional compliance: current shares over the output voltage
    compliance = pump.get("compliance")
    if compliance is not None:
        if not isinstance(compliance, dict):
            raise ParamsError("pump.compliance is not a mapping")
        levels = _numbers(compliance.get("v"), "pump.compliance.v")
        if len(levels) < 2 or np.any(np.diff(levels) <= 0.0):
            raise ParamsError("pump.compliance.v must rise and hold two points or more")
        for name in ("prop_up", "prop_dn", "int_up", "int_dn"):
            shares = _numbers(compliance.get(name), f"pump.compliance.{name}", len(levels))
            if min(shares) < 0.0:
                raise ParamsError(f"pump.compliance.{name} holds a negative share")

    # phase detector and dividers
    pfd = _section(params, "pfd")
    if _number(pfd.get("gain"), "pfd.gain") <= 0.0:
        raise ParamsError("pfd.gain must be positive")
    if _number(pfd.get("overlap"), "pfd.overlap") < 0.0:
        raise ParamsError("pfd.overlap is negative")
    transfer = pfd.get("transfer")
    if transfer is not None:
        if not isinstance(transfer, dict):
            raise ParamsError("pfd.transfer is not a mapping")
        sizes = _numbers(transfer.get("offset"), "pfd.transfer.offset")
        widths = _numbers(transfer.get("width"), "pfd.transfer.width", len(sizes))
        if not sizes or sizes[0] <= 0.0 or np.any(np.diff(sizes) <= 0.0):
            raise ParamsError("pfd.transfer.offset must be positive and rise")
        if widths[0] <= 0.0 or np.any(np.diff(widths) <= 0.0):
            raise ParamsError("pfd.transfer.width must be positive and rise")
    for name in ("even_charge_p", "even_charge_i"):
        if name in pfd:
            _number(pfd[name], f"pfd.{name}")
    delay = _section(params, "delay")
    if _number(delay.get("fb_path"), "delay.fb_path") < 0.0:
        raise ParamsError("delay.fb_path is negative")
    return params


# ---------------------------------------------------------------------------
# Oscillator
# ---------------------------------------------------------------------------

def _slopes(grid, values):
    """Monotone cubic Hermite slopes at the table points (Fritsch-Carlson),
    so the curve and its gain are smooth and never overshoot the table."""
    steps = np.diff(grid)
    secants = np.diff(values) / steps
    slopes = np.empty_like(values)
    slopes[0], slopes[-1] = secants[0], secants[-1]
    for index in range(1, len(values) - 1):
        left, right = secants[index - 1], secants[index]
        if left * right <= 0.0:
            slopes[index] = 0.0
        else:
            weight_left = 2 * steps[index] + steps[index - 1]
            weight_right = steps[index] + 2 * steps[index - 1]
            slopes[index] = (weight_left + weight_right) / (weight_left / left
                                                            + weight_right / right)
    return slopes


class Curve:
    """Monotone cubic through a table, straight on past its ends along the
    end slopes."""

    def __init__(self, grid, values):
        self.grid = [float(value) for value in grid]
        self.values = [float(value) for value in values]
        self.slopes = [float(value) for value in _slopes(np.asarray(self.grid),
                                                         np.asarray(self.values))]

    def __call__(self, x):
        grid, values, slopes = self.grid, self.values, self.slopes
        if x <= grid[0]:
            return values[0] + slopes[0] * (x - grid[0])
        if x >= grid[-1]:
            return values[-1] + slopes[-1] * (x - grid[-1])
        index = min(bisect.bisect_right(grid, x) - 1, len(grid) - 2)
        step = grid[index + 1] - grid[index]
        s = (x - grid[index]) / step
        return ((2 * s ** 3 - 3 * s ** 2 + 1) * values[index]
                + (s ** 3 - 2 * s ** 2 + s) * step * slopes[index]
                + (-2 * s ** 3 + 3 * s ** 2) * values[index + 1]
                + (s ** 3 - s ** 2) * step * slopes[index + 1])


def _interpolate(x, grid, values):
    return Curve(grid, values)(x)


def local_slope(grid, values, x, half_width=0.01):
    """Central-difference slope of a table at x (per volt)."""
    return (_interpolate(x + half_width, grid, values)
            - _interpolate(x - half_width, grid, values)) / (2.0 * half_width)


class Oscillator:
    """VCO frequency (Hz) from the band table over vctl_i, plus the
    proportional pair's shift over vctl_p. The shift was measured in one
    band and is scaled by the cube of the frequency ratio, because a fixed
    capacitance step moves the frequency of an LC tank by f^3 L dC/2."""

    def __init__(self, params):
        vco = params["vco"]
        self.bands = [Curve(vco["vctl_i"], table) for table in vco["bands"]]
        self.proportional = Curve(vco["vctl_p"], vco["f_p"])
        self.reference = self.proportional(vco["vctl_p_ref"])

    def __call__(self, band, vctl_i, vctl_p):
        base = self.bands[band](vctl_i)
        shift = self.proportional(vctl_p) - self.reference
        return base + shift * (base / self.reference) ** 3


def vco_frequency(params, band, vctl_i, vctl_p):
    return Oscillator(params)(band, vctl_i, vctl_p)


def k_i(params, band, vctl_i):
    vco = params["vco"]
    return local_slope(vco["vctl_i"], vco["bands"][band], vctl_i)


def k_p(params, band, vctl_i, vctl_p):
    vco = params["vco"]
    base = _interpolate(vctl_i, vco["vctl_i"], vco["bands"][band])
    reference = _interpolate(vco["vctl_p_ref"], vco["vctl_p"], vco["f_p"])
    return local_slope(vco["vctl_p"], vco["f_p"], vctl_p) * (base / reference) ** 3


def lock_voltage(params, band, target=None):
    """vctl_i at which the band reaches the target frequency (vctl_p at its
    reference), extrapolated past the table when the band misses it."""
    vco = params["vco"]
    if target is None:
        target = params["f_ref"] * params["divide"]
    grid = np.asarray(vco["vctl_i"], dtype=float)
    freqs = np.asarray(vco["bands"][band], dtype=float)
    if freqs[-1] <= target <= freqs[0]:
        low, high = grid[0], grid[-1]
        for _ in range(60):
            middle = 0.5 * (low + high)
            if _interpolate(middle, grid, freqs) > target:
                low = middle
            else:
                high = middle
        return float(0.5 * (low + high))
    slopes = _slopes(grid, freqs)
    if target > freqs[0]:
        return float(grid[0] + (target - freqs[0]) / slopes[0])
    return float(grid[-1] + (target - freqs[-1]) / slopes[-1])


def lock_band(params, target=None):
    """Band whose lock voltage lies nearest vmid."""
    reach = [abs(lock_voltage(params, band, target) - params["vmid"]) for band in range(BANDS)]
    return int(np.argmin(reach))


# ---------------------------------------------------------------------------
# Pumps
# ---------------------------------------------------------------------------

class Compliance:
    """Share of each pump's current left at an output voltage, linear
    between the measured points and flat past them; 1 everywhere when the
    set carries no compliance."""

    def __init__(self, params):
        table = params["pump"].get("compliance")
        self.levels = None if table is None else [float(value) for value in table["v"]]
        self.shares = {} if table is None else {
            name: [float(value) for value in table[name]]
            for name in ("prop_up", "prop_dn", "int_up", "int_dn")}

    def __call__(self, name, voltage):
        if self.levels is None:
            return 1.0
        levels, shares = self.levels, self.shares[name]
        if voltage <= levels[0]:
            return shares[0]
        if voltage >= levels[-1]:
            return shares[-1]
        index = bisect.bisect_right(levels, voltage) - 1
        fraction = (voltage - levels[index]) / (levels[index + 1] - levels[index])
        return shares[index] + fraction * (shares[index + 1] - shares[index])


def pump_currents(params, trim):
    """(prop up, prop dn, int up, int dn) in amperes at a trim code."""
    if not isinstance(trim, (int, np.integer)) or not 0 <= trim < CODES:
        raise ParamsError(f"trim code {trim!r} is outside 0..{CODES - 1}")
    pump = params["pump"]
    return (pump["prop_up"][trim], pump["prop_dn"][trim],
            pump["int_up"][trim], pump["int_dn"][trim])


# ---------------------------------------------------------------------------
# Textbook set for the model's own tests
# ---------------------------------------------------------------------------

def nominal():
    """A linear parameter set from the planned values, for unit tests of the
    model alone. It is not measured and never feeds a figure."""
    grid = [0.2, 0.45, 0.9, 1.35, 1.6]
    bands = []
    for band in range(BANDS):
        centre = 5.08e9 - 80e6 * band
        bands.append([centre - 300e6 * (v - 0.9) for v in grid])
    grid_p = [0.2, 0.5, 0.9, 1.3, 1.6]
    unit = 28e-6
    return {
        "corner": "nominal",
        "f_ref": 200e6, "divide": 24, "vdd": 1.8,
        "vco": {"vctl_i": grid, "bands": bands,
                "vctl_p": grid_p, "f_p": [4.8e9 - 200e6 * (v - 0.9) for v in grid_p],
                "vctl_p_ref": 0.9, "p_band": 3, "p_vctl_i": 0.9},
        "pump": {"prop_up": [unit * code for code in range(CODES)],
                 "prop_dn": [unit * code for code in range(CODES)],
                 "int_up": [unit * code / 12 for code in range(CODES)],
                 "int_dn": [unit * code / 12 for code in range(CODES)]},
        "r_p": 5e3, "r_tap": 0.0, "c_vctl_p": 1.35e-12, "c_vctl_i": 10e-12,
        "vmid": 0.9, "vtap_hi": 1.3, "vtap_lo": 0.5, "vpre": 0.9,
        "vwin_lo": 0.55, "vwin_hi": 1.25, "r_preset": 18e3,
        "pfd": {"gain": 1.0, "overlap": 150e-12},
        "delay": {"fb_path": 0.0, "ref_buf": 0.0},
    }
