# ---------------------------------------------------------------------------
# test_model_measure.py : measurements of the model's block decks
# ---------------------------------------------------------------------------

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
for path in (ROOT, ROOT / "benches"):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

import characterise  # noqa: E402
import model_bench  # noqa: E402
from measure import MeasureError  # noqa: E402

UNIT_UP = 28e-6
UNIT_DN = 27e-6
IDLE = -1.6e-6


# ---------------------------------------------------------------------------
# Pump currents
# ---------------------------------------------------------------------------

def pump_values(unit_up=UNIT_UP, unit_dn=UNIT_DN, bend=0.0):
    """Held-source readings: up draws code x unit out of the node (reading
    falls), dn pushes it in (reading rises). bend adds an error at code 31."""
    values = {}
    for pump, scale in (("prop", 1.0), ("int", 1 / 12)):
        for code in characterise.CURRENT_CODES:
            extra = bend if code == 31 else 0.0
            values[f"{pump}_idle_{code}"] = IDLE
            values[f"{pump}_up_{code}"] = IDLE - scale * (unit_up * code + extra)
            values[f"{pump}_dn_{code}"] = IDLE + scale * (unit_dn * code + extra)
    return values


def test_pump_currents_at_every_code():
    currents = characterise.pump_currents(pump_values())
    assert currents["prop_up"][18] == pytest.approx(18 * UNIT_UP, rel=1e-9)
    assert currents["prop_dn"][18] == pytest.approx(18 * UNIT_DN, rel=1e-9)
    assert currents["int_up"][21] == pytest.approx(21 * UNIT_UP / 12, rel=1e-9)
    assert len(currents["prop_up"]) == 32


def test_pump_current_of_the_wrong_sign_fails():
    with pytest.raises(MeasureError):
        characterise.pump_currents(pump_values(unit_up=-UNIT_UP))
    with pytest.raises(MeasureError):
        characterise.pump_currents(pump_values(unit_dn=-UNIT_DN))


def test_pump_dac_that_does_not_add_up_fails():
    with pytest.raises(MeasureError):
        characterise.pump_currents(pump_values(bend=100e-6))


def compliance_values(up_scale=1.0):
    """Up current that fades below 0.5 V and dn current that fades above
    1.3 V, both 500 uA in between, on a constant idle reading."""
    values = {}
    for index, level in enumerate(characterise.COMPLIANCE_GRID):
        up = up_scale * 500e-6 * min(max((level - 0.2) / 0.3, 0.0), 1.0)
        dn = 500e-6 * min(max((1.6 - level) / 0.3, 0.0), 1.0)
        for pump in ("prop", "int"):
            values[f"reach_{pump}_idle_{index}"] = IDLE
            values[f"reach_{pump}_up_{index}"] = IDLE - up
            values[f"reach_{pump}_dn_{index}"] = IDLE + dn
    return values


def test_pump_compliance_shares():
    shares = characterise.pump_compliance(compliance_values(), {"prop": 0.9, "int": 1.0})
    grid = characterise.COMPLIANCE_GRID
    assert shares["prop_up"][grid.index(0.3)] == pytest.approx(1 / 3)
    assert shares["int_dn"][grid.index(1.4)] == pytest.approx(2 / 3)
    assert shares["prop_up"][grid.index(0.9)] == pytest.approx(1.0)
    assert shares["int_up"][0] == 0.0


def test_pump_compliance_of_the_wrong_sign_fails():
    with pytest.raises(MeasureError):
        characterise.pump_compliance(compliance_values(up_scale=-1.0), {"prop": 0.9, "int": 0.9})


# ---------------------------------------------------------------------------
# Loop-filter nodes
# ---------------------------------------------------------------------------

def node_values(r_total=5.05e3, c_p=1.38e-12, c_i=10.6e-12):
    values = {"node_p_0": 0.892, "node_p_1": 0.892 + characterise.TAP_CURRENT * 5.05e3,
              "buffer_p_0": 0.892, "buffer_p_1": 0.892 + characterise.TAP_CURRENT * 50.0,
              "node_i_0": 0.904, "node_i_1": 0.904 + characterise.PRESET_CURRENT * 15.6e3,
              "tap_hi": 1.284, "tap_lo": 0.499, "ref_vwin_lo": 0.547, "ref_vwin_hi": 1.243,
              "ref_vdd_clk": 1.44}
    freqs = np.geomspace(1e6, 100e6, 21)
    impedance = r_total / (1 + 2j * np.pi * freqs * r_total * c_p)
    impedance_i = 1 / (2j * np.pi * freqs * c_i)
    for index, freq in enumerate(freqs):
        values[f"zp_f_{index}"] = freq
        values[f"zp_re_vctl_p_{index}"] = impedance[index].real
        values[f"zp_im_vctl_p_{index}"] = impedance[index].imag
        values[f"zi_f_{index}"] = freq
        values[f"zi_re_vctl_i_{index}"] = impedance_i[index].real
        values[f"zi_im_vctl_i_{index}"] = impedance_i[index].imag
    for index, freq in enumerate(freqs[:18]):
        values[f"supply_f_{index}"] = freq
        for node in characterise.SUPPLY_NODES:
            values[f"supply_re_{node}_{index}"] = 0.01
            values[f"supply_im_{node}_{index}"] = -0.001
        for load in range(len(characterise.CLOCK_LOADS)):
            values[f"load{load}_f_{index}"] = freq
            values[f"load{load}_re_vdd_clk_{index}"] = 0.03 + 0.01 * load
            values[f"load{load}_im_vdd_clk_{index}"] = 0.0
    for load in range(len(characterise.CLOCK_LOADS)):
        values[f"rail_{load}"] = 1.44 - 0.02 * load
    return values


def test_node_elements():
    figures = characterise.node_figures(node_values())
    assert figures["r_p"] == pytest.approx(5.0e3, rel=1e-9)
    assert figures["r_tap"] == pytest.approx(50.0, rel=1e-6)
    assert figures["c_vctl_p"] == pytest.approx(1.38e-12, rel=1e-6)
    assert figures["c_vctl_i"] == pytest.approx(10.6e-12, rel=1e-6)
    assert figures["r_preset"] == pytest.approx(15.6e3, rel=1e-9)
    assert figures["vtap_hi"] > figures["vmid"] > figures["vtap_lo"]
    assert figures["transfer"]["vgate"][0] == pytest.approx(0.01 - 0.001j)


def test_loaded_rail_interpolates_by_rail_voltage():
    loads = characterise.node_figures(node_values())["rail_loads"]
    transfer, load = characterise.loaded_rail(loads, 1.41)
    assert load == pytest.approx(1.5 * characterise.CLOCK_LOADS[1], rel=1e-9)
    assert transfer[0] == pytest.approx(0.045)
    with pytest.raises(MeasureError):
        characterise.loaded_rail(loads, 1.30)
    with pytest.raises(MeasureError):
        characterise.loaded_rail(loads[::-1], 1.41)


def test_node_deck_with_a_missing_value_fails():
    values = node_values()
    del values["tap_lo"]
    with pytest.raises(MeasureError):
        characterise.node_figures(values)
    values = node_values()
    del values["supply_im_vgate_3"]
    with pytest.raises(MeasureError):
        characterise.node_figures(values)


def test_values_file_must_parse():
    assert characterise.parse_values("a_1 = 1.5E-06\nb = -2\n", "deck") == {"a_1": 1.5e-6,
                                                                           "b": -2.0}
    with pytest.raises(MeasureError):
        characterise.parse_values("a = 1.5E-06\nb = \n", "deck")
    with pytest.raises(MeasureError):
        characterise.parse_values("a = nan\n", "deck")


# ---------------------------------------------------------------------------
# Phase detector
# ---------------------------------------------------------------------------

def pfd_wave(gain, overlap=300e-12, current=500e-6, vdd=1.8, dn_current=None):
    """Square pulses on a 1 ps grid: ref and fb at the offsets of the deck,
    up and dn reset overlap after the later edge, the leading pulse longer
    by gain times the offset, and the pump currents on each. The integral
    pump sinks 40 uA on up and sources 44 uA on dn, so its charge a cycle
    is zero at an offset of 0.1 overlap / gain. dn_current sets the
    proportional pump's dn current apart from its up current."""
    dn_current = current if dn_current is None else dn_current
    time = np.arange(0.0, 3e-9 + 5e-9 * len(characterise.PFD_OFFSETS), 1e-12)
    starts = [2e-9 + index * 5e-9 for index in range(len(characterise.PFD_OFFSETS))]
    wave = {name: np.zeros_like(time) for name in
            ("v(ref_in)", "v(ref)", "v(fb)", "v(up)", "v(dn)", "i(vheldp)", "i(vheldi)")}
    wave["time"] = time
    wave["v(vdd_clk)"] = np.full_like(time, 1.4)
    for start, offset in zip(starts, characterise.PFD_OFFSETS):
        ref, fb = start + 120e-12, start + 120e-12 + offset
        later = max(ref, fb)
        up_end = later + overlap + gain * max(offset, 0.0) - max(offset, 0.0)
        dn_end = later + overlap + gain * max(-offset, 0.0) - max(-offset, 0.0)

        def high(begin, end, edge=10e-12):
            return (np.clip((time - begin) / edge + 0.5, 0.0, 1.0)
                    - np.clip((time - end) / edge + 0.5, 0.0, 1.0))
        wave["v(ref_in)"] += vdd * high(start, start + 2.5e-9)
        wave["v(ref)"] += 1.4 * high(ref, ref + 2.5e-9)
        wave["v(fb)"] += 1.4 * high(fb, fb + 2.5e-9)
        wave["v(up)"] += 1.4 * high(ref, up_end)
        wave["v(dn)"] += 1.4 * high(fb, dn_end)
        wave["i(vheldp)"] += dn_current * high(fb, dn_end) - current * high(ref, up_end)
        wave["i(vheldi)"] += 44e-6 * high(fb, dn_end) - 40e-6 * high(ref, up_end)
    return wave, starts


@pytest.mark.parametrize("gain", [1.0, 1.3])
def test_pfd_gain_overlap_and_buffer(gain):
    wave, starts = pfd_wave(gain)
    figures = characterise.pfd_figures(wave, starts, 1.8)
    assert figures["width_gain"] == pytest.approx(gain, abs=0.02)
    assert figures["charge_slope"] == pytest.approx(-500e-6 * gain, rel=0.02)
    assert figures["overlap"] == pytest.approx(300e-12, abs=2e-12)
    assert figures["ref_buf"] == pytest.approx(120e-12, abs=2e-12)
    assert figures["locked_offset"] == pytest.approx(30e-12 / gain, abs=1.5e-12)
    sizes = [size for size, _ in figures["charge_pairs"]]
    assert sizes == characterise.TRANSFER
    for size, charge in figures["charge_pairs"]:
        assert charge == pytest.approx(-500e-6 * gain * size, rel=0.02, abs=0.05e-15)


@pytest.mark.parametrize("dn_current, even_p", [(500e-6, 0.0), (520e-6, 6e-15),
                                                 (480e-6, -6e-15)])
def test_pfd_even_charge_of_both_pumps(dn_current, even_p):
    # at zero offset both pumps conduct for the 300 ps overlap
    wave, starts = pfd_wave(1.0, dn_current=dn_current)
    figures = characterise.pfd_figures(wave, starts, 1.8)
    assert figures["even_charge_p"] == pytest.approx(even_p, abs=0.1e-15)
    assert figures["even_charge_i"] == pytest.approx(4e-6 * 300e-12, abs=0.05e-15)


def test_pfd_cycle_without_a_pulse_fails():
    wave, starts = pfd_wave(1.0)
    wave["v(dn)"][(wave["time"] > starts[2] - 1e-9) & (wave["time"] < starts[2] + 3e-9)] = 0.0
    with pytest.raises(MeasureError):
        characterise.pfd_figures(wave, starts, 1.8)


# ---------------------------------------------------------------------------
# Clock path
# ---------------------------------------------------------------------------

def test_path_sensitivity_sign():
    low = {"cml_div2": 42e-12, "fb_buffer": 276e-12, "out_buffer": 274e-12,
           "fb_divider": 184e-12, "ref_buf": 134e-12, "vdd_clk": 1.375}
    high = {"cml_div2": 40e-12, "fb_buffer": 272e-12, "out_buffer": 271e-12,
            "fb_divider": 177e-12, "ref_buf": 131e-12, "vdd_clk": 1.381}
    step = 2 * characterise.PATH_DELTA
    result = characterise.path_sensitivity(low, high)
    assert result["per_volt"]["fb_divider"] == pytest.approx(-7e-12 / step)
    assert result["per_volt"]["vdd_clk"] == pytest.approx(0.006 / step)
    assert result["delay"]["cml_div2"] == pytest.approx(41e-12)
    swapped = characterise.path_sensitivity(high, low)
    assert swapped["per_volt"]["fb_divider"] == pytest.approx(7e-12 / step)


def test_latest_event_before_each_edge():
    events = np.array([1.0, 2.0, 3.0])
    assert characterise.latest_before(events, np.array([2.5, 3.5])).tolist() == [2.0, 3.0]
    with pytest.raises(MeasureError):
        characterise.latest_before(events, np.array([0.5]))


def path_wave(tspc_delay, vdd=1.8, ratio=24):
    """Ideal clock path on a 0.5 ps grid with known segment delays."""
    step = 0.5e-12
    time = np.arange(0.0, 15e-9, step)
    f_vco = 4.8e9
    tank = np.sin(2 * np.pi * f_vco * time)
    cml = np.sign(np.sin(np.pi * f_vco * (time - 40e-12)))

    def square(period, delay, high=1.4):
        return high * (((time - delay) % period) < period / 2)
    fb_period = ratio / f_vco
    divided_delay = 40e-12
    return {
        "time": time,
        "v(xcore.tank_p)": 0.5 * tank, "v(xcore.tank_n)": -0.5 * tank,
        "v(xcore.i_p)": 0.2 * cml, "v(xcore.i_n)": -0.2 * cml,
        "v(xcore.fbclk)": square(2 / f_vco, divided_delay + 270e-12),
        "v(xcore.fb)": square(fb_period, divided_delay + 270e-12 + tspc_delay),
        "v(wck_p)": square(2 / f_vco, divided_delay + 268e-12) - 0.7,
        "v(wck_n)": 0.7 - square(2 / f_vco, divided_delay + 268e-12),
        "v(ref_in)": square(5e-9, 1e-9, vdd),
        "v(xcore.ref)": square(5e-9, 1e-9 + 130e-12),
        "v(xcore.vdd_clk)": np.full_like(time, 1.4),
    }


def test_path_delays_of_an_ideal_path():
    delays = characterise.path_delays(path_wave(180e-12), 1.8)
    assert delays["cml_div2"] == pytest.approx(40e-12, abs=1e-12)
    assert delays["fb_buffer"] == pytest.approx(270e-12, abs=1e-12)
    assert delays["out_buffer"] == pytest.approx(268e-12, abs=1e-12)
    assert delays["fb_divider"] == pytest.approx(180e-12, abs=1e-12)
    assert delays["ref_buf"] == pytest.approx(130e-12, abs=1e-12)
    assert delays["vdd_clk"] == pytest.approx(1.4)


def test_path_dividing_by_the_wrong_ratio_fails():
    with pytest.raises(MeasureError):
        characterise.path_delays(path_wave(180e-12, ratio=18), 1.8)


# ---------------------------------------------------------------------------
# Band choice and the judged cases
# ---------------------------------------------------------------------------

def test_lock_voltage_and_band_choice():
    grid = np.asarray(characterise.VCTL_GRID)
    tables = [list(4.9e9 - 300e6 * (grid - 0.9) - 80e6 * band) for band in range(8)]
    assert characterise.lock_voltage(tables[1], 4.8e9) == pytest.approx(0.9 + 20e6 / 300e6)
    assert characterise.lock_voltage(tables[0], 5.3e9) == pytest.approx(0.9 - 0.4e9 / 300e6)
    assert characterise.choose_band(tables, 4.8e9) == 1
    assert characterise.choose_band(tables[::-1], 4.8e9) == 6


def cases(*pairs):
    return {name: {"bw": bw, "peaking": peaking}
            for name, (bw, peaking) in zip(("d_nominal", "d_high", "d_low"), pairs)}


def test_worst_case_is_picked_in_either_order():
    assert model_bench.worst_cases(cases((4.5e6, 0.8), (3.2e6, 1.2), (5.5e6, 0.7))) == (
        "d_high", "d_high")
    assert model_bench.worst_cases(cases((4.5e6, 0.8), (5.9e6, 0.7), (3.2e6, 1.2))) == (
        "d_high", "d_low")
    assert model_bench.worst_cases(cases((6.5e6, 0.8), (4.0e6, 0.9), (3.5e6, 0.7))) == (
        "d_nominal", "d_high")
