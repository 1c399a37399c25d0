# ---------------------------------------------------------------------------
# test_pump.py : known answers of the pump bench's measurements
# ---------------------------------------------------------------------------

import math
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

import pump
from measure import MeasureError

F_REF = 200e6
T_REF = 1.0 / F_REF


# ---------------------------------------------------------------------------
# Ripple phasors over whole periods
# ---------------------------------------------------------------------------

def ripple_wave(first, second, phase_deg=30.0, offset=0.9, periods=10):
    # uneven time steps, as the simulator writes them
    rng = np.random.default_rng(7)
    steps = rng.uniform(2e-12, 9e-12, size=int(periods * T_REF / 5e-12) + 200)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t <= periods * T_REF + 1e-10]
    phase = math.radians(phase_deg)
    v = (offset + first * np.cos(2 * np.pi * F_REF * t + phase)
         + second * np.sin(4 * np.pi * F_REF * t))
    return t, v


def test_phasors_of_a_known_ripple():
    t, v = ripple_wave(2e-3, 0.5e-3)
    phasors = pump.harmonic_phasors(t, v, F_REF, 2 * T_REF, 6, 3)
    assert abs(phasors[0]) == pytest.approx(2e-3, rel=2e-3)
    assert np.angle(phasors[0], deg=True) == pytest.approx(30.0, abs=0.3)
    assert abs(phasors[1]) == pytest.approx(0.5e-3, rel=5e-3)
    assert np.angle(phasors[1], deg=True) == pytest.approx(-90.0, abs=0.5)
    assert abs(phasors[2]) < 1e-6


def test_phasors_ignore_the_mean_and_the_window_start():
    t, v = ripple_wave(1e-3, 0.0, offset=1.3)
    early = pump.harmonic_phasors(t, v, F_REF, 1 * T_REF, 4, 1)[0]
    late = pump.harmonic_phasors(t, v, F_REF, 5.25 * T_REF, 4, 1)[0]
    assert abs(early) == pytest.approx(1e-3, rel=2e-3)
    assert abs(late) == pytest.approx(1e-3, rel=2e-3)


def test_phasors_window_beyond_the_data():
    t, v = ripple_wave(1e-3, 0.0, periods=5)
    with pytest.raises(MeasureError, match="outside the data"):
        pump.harmonic_phasors(t, v, F_REF, 2 * T_REF, 4, 1)


@pytest.mark.parametrize("periods, harmonics", [(2.5, 1), (0, 1), (4, 0)])
def test_phasors_need_whole_counts(periods, harmonics):
    t, v = ripple_wave(1e-3, 0.0)
    with pytest.raises(MeasureError):
        pump.harmonic_phasors(t, v, F_REF, T_REF, periods, harmonics)


def test_phasors_garbled_input():
    t, v = ripple_wave(1e-3, 0.0)
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        pump.harmonic_phasors(t, bad, F_REF, T_REF, 4, 1)
    with pytest.raises(MeasureError, match="length"):
        pump.harmonic_phasors(t, v[:-1], F_REF, T_REF, 4, 1)
    with pytest.raises(MeasureError, match="increasing"):
        pump.harmonic_phasors(t[::-1], v, F_REF, T_REF, 4, 1)


# ---------------------------------------------------------------------------
# Spur from a frequency deviation
# ---------------------------------------------------------------------------

def test_spur_known_answer():
    # 200 MHz/V times 1 mV peak is 200 kHz peak, so beta is 1e-3 and the
    # sideband is beta / 2, -66.02 dBc (not -60.0 without the 2)
    assert pump.spur_dbc(-200e6 * 1e-3, 1, F_REF) == pytest.approx(-66.0206, abs=1e-3)


def test_spur_at_a_harmonic_uses_its_own_frequency():
    # the same deviation at 2 f_ref has half the modulation index
    assert pump.spur_dbc(200e3, 2, F_REF) == pytest.approx(-66.0206 - 6.0206, abs=1e-3)


def test_spur_matches_a_modulated_carrier():
    # carrier at 16 f_m with a 2 MHz peak deviation at f_m = 200 MHz; the
    # first sideband over the carrier is J1(beta) / J0(beta)
    f_mod = F_REF
    f_carrier = 16 * f_mod
    deviation = 2e6
    points = 1 << 14
    t = np.arange(points) * (8 / f_mod) / points
    signal = np.cos(2 * np.pi * f_carrier * t + (deviation / f_mod) * np.sin(2 * np.pi * f_mod * t))
    spectrum = np.abs(np.fft.rfft(signal))
    carrier = spectrum[8 * 16]
    sideband = spectrum[8 * 17]
    measured = 20 * np.log10(sideband / carrier)
    assert pump.spur_dbc(deviation, 1, f_mod) == pytest.approx(measured, abs=0.01)


def test_spur_of_nothing_fails():
    with pytest.raises(MeasureError):
        pump.spur_dbc(0.0, 1, F_REF)
    with pytest.raises(MeasureError):
        pump.spur_dbc(1e3, 0, F_REF)
    with pytest.raises(MeasureError):
        pump.spur_dbc(float("nan"), 1, F_REF)


def test_both_paths_add_as_phasors():
    k_p, k_i = -200e6, -400e6
    # in phase: 200 kHz plus 100 kHz
    same = pump.reference_spurs(k_p, k_i, [1e-3], [0.25e-3], F_REF)[0]
    assert same == pytest.approx(20 * math.log10(300e3 / F_REF / 2), abs=1e-6)
    # opposite phase: they cancel to 100 kHz
    opposite = pump.reference_spurs(k_p, k_i, [1e-3], [-0.25e-3], F_REF)[0]
    assert opposite == pytest.approx(20 * math.log10(100e3 / F_REF / 2), abs=1e-6)


def test_paths_must_pair_up():
    with pytest.raises(MeasureError):
        pump.reference_spurs(-2e8, -4e8, [1e-3, 1e-4], [1e-4], F_REF)
    with pytest.raises(MeasureError):
        pump.reference_spurs(-2e8, -4e8, [], [], F_REF)


@pytest.mark.parametrize("spurs, expected", [
    ([-60.0, -52.5, -70.0], (-52.5, 2)),
    ([-70.0, -52.5, -60.0], (-52.5, 2)),
    ([-48.0, -61.0], (-48.0, 1)),
    ([-61.0, -48.0], (-48.0, 2)),
])
def test_worst_spur_in_either_order(spurs, expected):
    assert pump.worst_spur(spurs) == expected


def test_worst_spur_needs_values():
    with pytest.raises(MeasureError):
        pump.worst_spur([])
    with pytest.raises(MeasureError):
        pump.worst_spur([-60.0, float("nan")])


# ---------------------------------------------------------------------------
# Offset of zero net integral charge
# ---------------------------------------------------------------------------

def test_zero_charge_between_the_runs():
    # 40 uA of integral current: 0.04 fC a ps, zero at +12 ps
    def charge(offset):
        return 40e-6 * (offset - 12e-12)
    found = pump.zero_charge_offset(-20e-12, charge(-20e-12), 40e-12, charge(40e-12))
    assert found == pytest.approx(12e-12, abs=1e-15)
    swapped = pump.zero_charge_offset(40e-12, charge(40e-12), -20e-12, charge(-20e-12))
    assert swapped == pytest.approx(12e-12, abs=1e-15)


def test_zero_charge_outside_the_runs():
    def charge(offset):
        return 40e-6 * (offset + 35e-12)
    found = pump.zero_charge_offset(-20e-12, charge(-20e-12), 40e-12, charge(40e-12))
    assert found == pytest.approx(-35e-12, abs=1e-15)


def test_zero_charge_sign_of_the_slope_does_not_matter():
    def charge(offset):
        return -40e-6 * (offset - 25e-12)
    found = pump.zero_charge_offset(-20e-12, charge(-20e-12), 40e-12, charge(40e-12))
    assert found == pytest.approx(25e-12, abs=1e-15)


def test_zero_charge_failures():
    with pytest.raises(MeasureError, match="does not change"):
        pump.zero_charge_offset(-20e-12, 1e-15, 40e-12, 1e-15)
    with pytest.raises(MeasureError, match="equal"):
        pump.zero_charge_offset(10e-12, 1e-15, 10e-12, 2e-15)
    with pytest.raises(MeasureError, match="non-finite"):
        pump.zero_charge_offset(-20e-12, float("nan"), 40e-12, 1e-15)
    with pytest.raises(MeasureError, match="more than"):
        pump.zero_charge_offset(-20e-12, 100e-15, 40e-12, 101e-15)


# ---------------------------------------------------------------------------
# Tuning helpers
# ---------------------------------------------------------------------------

def test_crossing_of_a_falling_line():
    # 4.83 GHz at 0.8 V and 4.77 GHz at 1.0 V meet 4.8 GHz at 0.9 V
    assert pump.crossing_voltage(0.8, 4.83e9, 1.0, 4.77e9, 4.8e9) == pytest.approx(0.9, abs=1e-12)
    assert pump.crossing_voltage(1.0, 4.77e9, 0.8, 4.83e9, 4.81e9) == pytest.approx(0.8 + 0.2 / 3, abs=1e-12)
    with pytest.raises(MeasureError):
        pump.crossing_voltage(0.8, 4.8e9, 1.0, 4.8e9, 4.8e9)


LOGIC = {"TRIM_PRODUCT": 165, "CODE_MIN": 8, "CODE_MAX": 31, "TRIM_WINDOW": 192,
         "SETTLE_CYCLES": 8}


def recorded(tmp_path, corner="ss"):
    from model import params as parameter_set

    params = parameter_set.nominal()
    params["corner"] = corner
    parameter_set.save(params, tmp_path / f"logic_params_{corner}.json")
    return str(tmp_path)


@pytest.mark.parametrize("product, code", [(165, 13), (150, 12), (162, 12), (200, 15)])
def test_trim_from_the_logic_rule(tmp_path, product, code):
    # the planned set counts D = 13 in band 3 (0.8 V of taps at about
    # 205 MHz/V is 6.8 MHz at fb over 1.92 us); the code nearest product / 13
    trim, d_count, band, _ = pump.logic_trim("ss", recorded(tmp_path),
                                       dict(LOGIC, TRIM_PRODUCT=product))
    assert d_count == 13
    assert band == 3
    assert trim == code


def test_trim_needs_the_corner_own_recorded_set(tmp_path):
    from model import params as parameter_set

    cases = recorded(tmp_path, corner="ss")
    with pytest.raises(parameter_set.ParamsError):
        pump.logic_trim("ff", cases, LOGIC)
    (tmp_path / "logic_params_tt.json").write_text(
        (tmp_path / "logic_params_ss.json").read_text())
    with pytest.raises(MeasureError):
        pump.logic_trim("tt", cases, LOGIC)
    (tmp_path / "logic_params_ss.json").write_text("{")
    with pytest.raises(parameter_set.ParamsError):
        pump.logic_trim("ss", cases, LOGIC)


def test_trim_outside_the_dac_fails(tmp_path):
    with pytest.raises(MeasureError):
        pump.logic_trim("ss", recorded(tmp_path), dict(LOGIC, TRIM_PRODUCT=13 * 40))


# ---------------------------------------------------------------------------
# Codes of the integral pump offset deck
# ---------------------------------------------------------------------------

OFFSET_DECK = pathlib.Path(__file__).resolve().parent.parent / "benches" / "cp_offset.sp"


def offset_deck_codes():
    text = OFFSET_DECK.read_text()
    codes = re.search(r"^foreach code ((?:\d\d ?)+)$", text, re.MULTILINE)
    levels = re.search(r"^set levels = \( ((?:\w+ )+)\)$", text, re.MULTILINE)
    assert codes and levels, "cp_offset.sp lost its case lists"
    return {int(code): set(levels.group(1).split()) for code in codes.group(1).split()}


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_offset_deck_holds_the_logic_code_of_each_recorded_corner(corner):
    trim, _, _, _ = pump.logic_trim(corner)
    codes = offset_deck_codes()
    assert trim in codes
    assert codes[trim] == {"lo", "md", "hi"}


def test_offset_deck_holds_the_ends_of_the_dac():
    codes = offset_deck_codes()
    assert codes[8] == codes[31] == {"lo", "md", "hi"}


# ---------------------------------------------------------------------------
# Offset deck on a stand-in pump
# ---------------------------------------------------------------------------
# The stand-in sinks (code) uA from vi while ref leads fb, and sinks
# (0.8 V - vi) x 40 nA all the time. A cycle then nets the leak over 5 ns
# against the code current over the fb delay, so each case has the offset
# below. The worst case is 08hi at +11.25 ps, against -8.75 ps at 08lo.

STANDIN = """.subckt offset_chain vdd vdd_clk ref_in fb_in en ibias_cp vmid vtap_hi vtap_lo vpre
+ t4 t3 t2 t1 t0 lo vp vi
bcode  vi 0 i = 1e-6*(16*v(t4) + 8*v(t3) + 4*v(t2) + 2*v(t1) + v(t0))*max(v(ref_in) - v(fb_in), 0)/({vdd}*{vdd})
bleak  0 vi i = 40e-9*(v(vi) - 0.8)
rclk   vdd_clk 0 1k
rbias  ibias_cp 0 1k
rmid   vmid 0 1k
rthi   vtap_hi 0 1k
rtlo   vtap_lo 0 1k
rpre   vpre 0 1k
.ends offset_chain
"""


def standin_offset(code, vctl):
    return 40e-9 * (vctl - 0.8) * 5e-9 / (code * 1e-6) / 1e-12


def offset_standin_deck(text):
    text = re.sub(r"^\.include .*\n", "", text, flags=re.MULTILINE)
    text = re.sub(r"^\.subckt offset_chain .*?^\.ends offset_chain\n", STANDIN, text,
                  flags=re.MULTILINE | re.DOTALL)
    text = re.sub(r"^(xbias|xvreg|xmnb|xmpb)\s.*\n(\+.*\n)*", "", text, flags=re.MULTILINE)
    title, rest = text.split("\n", 1)
    return f"{title}\n.param vdd=1.8\nrvclk vclk_ref 0 1k\n{rest}"


def run_offset_standin(tmp_path, text):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = tmp_path / "cp_offset_standin.sp"
    deck.write_text(offset_standin_deck(text))
    log = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                         text=True, timeout=300).stdout
    values = dict(re.findall(r"^(int_offset_ps\w*) = (\S+)$", log, re.MULTILINE))
    return {name: float(value) for name, value in values.items()}


def test_offset_deck_reads_each_case_of_a_standin(tmp_path):
    values = run_offset_standin(tmp_path, OFFSET_DECK.read_text())
    levels = {"lo": 0.45, "md": 0.9, "hi": 1.25}
    for code, names in offset_deck_codes().items():
        for name in names:
            expected = standin_offset(code, levels[name])
            assert values[f"int_offset_ps_{code:02d}{name}"] == pytest.approx(expected, abs=0.05)
    assert values["int_offset_ps"] == pytest.approx(11.25, abs=0.05)


def test_offset_deck_keeps_the_worst_in_either_order(tmp_path):
    text = OFFSET_DECK.read_text()
    text = text.replace("set vctl_i = ( 0.45 0.9 1.25 )", "set vctl_i = ( 1.25 0.9 0.45 )")
    values = run_offset_standin(tmp_path, text)
    assert values["int_offset_ps_08lo"] == pytest.approx(11.25, abs=0.05)
    assert values["int_offset_ps_08hi"] == pytest.approx(-8.75, abs=0.05)
    assert values["int_offset_ps"] == pytest.approx(11.25, abs=0.05)


def test_offset_deck_without_a_case_list_fails(tmp_path, monkeypatch):
    garbled = tmp_path / "cp_offset.sp"
    garbled.write_text(OFFSET_DECK.read_text().replace("foreach code", "foreach trim"))
    monkeypatch.setattr(sys.modules[__name__], "OFFSET_DECK", garbled)
    with pytest.raises(AssertionError):
        offset_deck_codes()
