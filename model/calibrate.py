# ---------------------------------------------------------------------------
# calibrate.py : proportional-gain count and trim rule on the model
# ---------------------------------------------------------------------------

import pathlib
import re

from model.loop import LoopModel

SEQUENCER      = pathlib.Path(__file__).resolve().parent.parent / "rtl" / "pll_seq.sv"
LOGIC_NAMES    = ("TRIM_PRODUCT", "CODE_MIN", "CODE_MAX", "TRIM_WINDOW", "SETTLE_CYCLES")
CLK_PERIODS    = 2            # reference periods per clk cycle


class CalibrationError(Exception):
    """The logic's trim parameters cannot be read."""


def logic_parameters(path=SEQUENCER):
    """Trim parameters as the sequencer's RTL declares them, so the model
    applies exactly the logic's rule."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as failure:
        raise CalibrationError(f"{path}: {failure}") from failure
    values = {}
    for name in LOGIC_NAMES:
        found = re.findall(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", text)
        if len(found) != 1:
            raise CalibrationError(f"{path}: parameter {name} found {len(found)} times")
        values[name] = int(found[0])
    return values


def trim_code(d_count, logic):
    """Code whose product with D lies nearest TRIM_PRODUCT, the lower code
    on a tie, or None when D lies outside the DAC's range, which the logic
    flags as cal_fail."""
    product, low, high = logic["TRIM_PRODUCT"], logic["CODE_MIN"], logic["CODE_MAX"]
    if (2 * low - 1) * d_count > 2 * product or (2 * high + 1) * d_count < 2 * product:
        return None
    errors = [abs(code * d_count - product) for code in range(low, high + 1)]
    return low + errors.index(min(errors))


def count_window(model, cycles):
    """fb rising edges over cycles clk cycles, the count the logic makes
    from both edges of fb_div2."""
    return sum(len(model.step()) for _ in range(cycles * CLK_PERIODS))


def gain_count(params, band, logic, trim=16):
    """fb counts with the R_p tap at vtap_hi and at vtap_lo, vctl_i held at
    vpre by the preset, and their difference D."""
    model = LoopModel(params, band=band, trim=trim)
    model.int_preset = True
    counts = []
    for tap in ("cal_up", "cal_dn"):
        model.cal_up, model.cal_dn = tap == "cal_up", tap == "cal_dn"
        for _ in range(logic["SETTLE_CYCLES"] * CLK_PERIODS):
            model.step()
        counts.append(count_window(model, logic["TRIM_WINDOW"]))
    count_high, count_low = counts
    return count_high, count_low, count_low - count_high
