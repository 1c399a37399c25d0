# ---------------------------------------------------------------------------
# test_pump_stress.py : varactor gate-to-well measurement of the vco bench
# ---------------------------------------------------------------------------

import numpy as np
import pytest

import vco
from measure import MeasureError

F_VCO = 4.8e9


def stress_wave(swing_i=0.5, swing_p=0.3, vctl_i=1.3, vctl_p=0.9, vgate=0.1, glitch=0.0):
    """Gates swinging about vgate under wells held at vctl_i and vctl_p."""
    time = np.linspace(0.0, 4e-9, 4001)
    carrier = np.sin(2 * np.pi * F_VCO * time)
    gate_i = vgate + swing_i * carrier
    gate_p = vgate + swing_p * carrier
    if glitch:
        # a spike before the start of the window
        gate_i[100] -= glitch
    return {
        "time": time,
        "v(xvco.gi_p)": gate_i, "v(xvco.gi_n)": 2 * vgate - gate_i,
        "v(xvco.gp_p)": gate_p, "v(xvco.gp_n)": 2 * vgate - gate_p,
        "v(vctl_i)": np.full(time.size, vctl_i), "v(vctl_p)": np.full(time.size, vctl_p),
    }


def test_known_stress_on_the_integral_pair():
    # 1.3 - (0.1 - 0.5) = 1.7 V
    assert vco.gate_to_well_max(stress_wave()) == pytest.approx(1.7, abs=1e-3)


def test_worst_pair_in_either_order():
    # the proportional pair leads when its well is higher
    wave = stress_wave(swing_i=0.5, swing_p=0.3, vctl_i=0.9, vctl_p=1.5)
    assert vco.gate_to_well_max(wave) == pytest.approx(1.7, abs=1e-3)
    wave = stress_wave(swing_i=0.3, swing_p=0.5, vctl_i=1.5, vctl_p=0.9)
    assert vco.gate_to_well_max(wave) == pytest.approx(1.7, abs=1e-3)


def test_gate_above_well_counts_too():
    # vctl 0, gates swing to 0.1 + 0.5 = 0.6 V above their wells
    wave = stress_wave(vctl_i=0.0, vctl_p=0.0, swing_p=0.2)
    assert vco.gate_to_well_max(wave) == pytest.approx(0.6, abs=1e-3)


def test_start_skips_the_early_part():
    wave = stress_wave(glitch=1.5)
    assert vco.gate_to_well_max(wave) > 2.5
    assert vco.gate_to_well_max(wave, start=1e-9) == pytest.approx(1.7, abs=1e-3)


def test_missing_or_garbled_input():
    wave = stress_wave()
    del wave["v(xvco.gp_n)"]
    with pytest.raises(MeasureError, match="gp_n"):
        vco.gate_to_well_max(wave)
    wave = stress_wave()
    wave["v(vctl_i)"][2000] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        vco.gate_to_well_max(wave)
    with pytest.raises(MeasureError, match="no samples"):
        vco.gate_to_well_max(stress_wave(), start=1e-6)


def compliance_log(**override):
    values = {"vctl_p_held": 1.378, "vctl_i_held": 1.372, "vctl_p_pulsed": 1.370,
              "vctl_i_pulsed": 1.365, "v_lim": 1.341, "v_stop": 1.344,
              "vctl_p_rail": 1.401, "vctl_i_rail": 1.369, "v_lim_rail": 1.365}
    values.update(override)
    return "\n".join(f"compliance {name} {value}" for name, value in values.items())


def test_worst_of_all_starts():
    limits = vco.worst_compliance(vco.read_compliance(compliance_log(), {}))
    assert limits == {"vctl_p": 1.401, "vctl_i": 1.372, "v_lim": 1.365, "v_stop": 1.344}
    text = compliance_log(vctl_i_rail=1.39, v_lim_rail=1.30)
    limits = vco.worst_compliance(vco.read_compliance(text, {}))
    assert limits["vctl_i"] == 1.39 and limits["v_lim"] == 1.341


def test_compliance_logs_add_up():
    held, rail = compliance_log().split("\ncompliance vctl_p_rail")
    values = vco.read_compliance(held, {})
    with pytest.raises(MeasureError, match="vctl_p_rail"):
        vco.worst_compliance(values)
    vco.read_compliance("compliance vctl_p_rail" + rail, values)
    assert vco.worst_compliance(values)["vctl_p"] == 1.401


def test_compliance_line_out_of_shape():
    text = compliance_log().replace("compliance v_stop 1.344", "compliance v_stop")
    with pytest.raises(MeasureError, match="v_stop"):
        vco.worst_compliance(vco.read_compliance(text, {}))
    with pytest.raises(ValueError):
        vco.read_compliance("compliance v_stop failed", {})
