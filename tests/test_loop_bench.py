# ---------------------------------------------------------------------------
# test_loop_bench.py : known answers of the loop bench's own helpers
# ---------------------------------------------------------------------------

import numpy as np
import pytest

import pll
from measure import MeasureError

F_TARGET = 4.8e9
T_REF = 5e-9


# ---------------------------------------------------------------------------
# Preset voltage from a falling tuning curve
# ---------------------------------------------------------------------------

def falling(vctl, f_at_mid, slope=-300e6):
    return [f_at_mid + slope * (level - 0.9) for level in vctl]


def test_crossing_inside_the_band():
    vctl = [0.45, 0.9, 1.35]
    # 4.83 GHz at 0.9 V and -300 MHz/V meet 4.8 GHz at 1.0 V
    assert pll.crossing_voltage(vctl, falling(vctl, 4.83e9)) == pytest.approx(1.0, abs=1e-9)


def test_crossing_order_of_points_does_not_matter():
    vctl = [1.35, 0.45, 0.9]
    assert pll.crossing_voltage(vctl, falling(vctl, 4.77e9)) == pytest.approx(0.8, abs=1e-9)


def test_crossing_extrapolated_on_both_sides():
    vctl = [0.45, 0.9, 1.35]
    # band too slow: the target lies below 0.45 V
    assert pll.crossing_voltage(vctl, falling(vctl, 4.7e9)) == pytest.approx(0.9 - 1 / 3, abs=1e-9)
    # band too fast: the target lies above 1.35 V
    assert pll.crossing_voltage(vctl, falling(vctl, 4.95e9)) == pytest.approx(1.4, abs=1e-9)


def test_crossing_of_a_flat_curve_fails():
    with pytest.raises(MeasureError):
        pll.crossing_voltage([0.45, 0.9, 1.35], [4.7e9, 4.7e9, 4.7e9])


# ---------------------------------------------------------------------------
# Edge pairing with slips counted
# ---------------------------------------------------------------------------

def test_edge_errors_sign_and_value():
    ref = np.arange(10) * T_REF + 1e-9
    late = ref + 120e-12
    errors, slips = pll.edge_errors(ref, late)
    assert np.allclose(errors, 120e-12)
    assert slips == 0
    errors, slips = pll.edge_errors(ref, ref - 80e-12)
    assert np.allclose(errors, -80e-12)
    assert slips == 0


def test_edge_errors_count_a_slip():
    ref = np.arange(10) * T_REF + 1e-9
    fb = np.delete(ref + 10e-12, 5)
    _, slips = pll.edge_errors(ref, fb)
    assert slips == 1
