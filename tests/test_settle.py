# ---------------------------------------------------------------------------
# test_settle.py : stand-in core of the settling run
# ---------------------------------------------------------------------------

import os
import shutil
import subprocess

import numpy as np
import pytest

import settle
from measure import MeasureError, crossings, read_wrdata
from model import params as parameter_set

F_REF = 200e6


def test_core_keeps_every_block_but_the_replaced_ones(tmp_path):
    path = settle.settle_core(str(tmp_path / "core.sp"), "* stand-in\n")
    names = [line.split()[0] for line in open(path) if line.strip()]
    for kept in ("xbias", "xvreg", "xrefbuf", "xpfd", "xcpp", "xcpi", "xvwin", "xfbrbuf",
                 "xrdbuf", "xfdbuf", "xrdiv2", "xfdiv2", "cw_fb_div12", "cw_vctl_p", "xosc"):
        assert kept in names
    for dropped in ("xvco", "xcoil", "xdiv", "xdiv12", "xfbbuf", "xwck", "cw_tank_p",
                    "cw_i_p", "cw_fbclk"):
        assert dropped not in names
    # no continuation line of a dropped instance is left behind
    text = open(path).read()
    assert "sky130_fd_pr__cap_mim_m3_1 w=5 l=5" not in text
    assert text.count("xosc") == 1


def test_core_without_a_replaced_block_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(settle, "REPLACED", settle.REPLACED | {"xnothere"})
    with pytest.raises(MeasureError):
        settle.settle_core(str(tmp_path / "core.sp"), "")


def test_negative_delay_fails():
    with pytest.raises(MeasureError):
        settle.standin_text(parameter_set.nominal(), 3, 1e-12, 1e-12, -1e-12, 0.0)


DECK = """* stand-in alone
{standin}
vclk     vdd_clk   0          dc 1.3
vvi      vctl_i    0          dc {vctl_i}
vvp      vctl_p    0          dc {vctl_p}
cload    fb        0          10f
xosc     vdd_clk 0 vctl_i vctl_p fb osc_fb
.control
set wr_singlescale
set wr_vecnames
op
echo "dev = $&v(xosc.dev)" > {values}
tran 5p 60n 0 20p
wrdata {data} v(fb)
quit
.endc
.end
"""


def run_standin(tmp_path, params, band, vctl_i, vctl_p, delay):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    text = settle.standin_text(params, band, 0.5e-12, 0.4e-12, delay, 1e-3)
    deck = tmp_path / "standin.sp"
    values = tmp_path / "values.txt"
    data = tmp_path / "fb.txt"
    deck.write_text(DECK.format(standin=text, vctl_i=vctl_i, vctl_p=vctl_p,
                                values=values, data=data))
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, check=True,
                   capture_output=True, env=dict(os.environ, HOME=str(tmp_path)))
    deviation = float(values.read_text().split("=")[1])
    wave = read_wrdata(str(data), ["time", "v(fb)"])
    return deviation, crossings(wave["time"], wave["v(fb)"], 0.65)


def test_standin_frequency_follows_both_tables(tmp_path):
    params = parameter_set.nominal()
    oscillator = parameter_set.Oscillator(params)
    # band 3 is 4.84 GHz at 0.9 V and falls 300 MHz/V; vctl_p 1.1 V adds
    # -40 MHz scaled by the cube of the frequency ratio
    expected = oscillator(3, 0.8, 1.1) - 4.8e9
    deviation, edges = run_standin(tmp_path, params, 3, 0.8, 1.1, 0.0)
    assert 1e6 * deviation == pytest.approx(expected, abs=1e3)
    period = np.mean(np.diff(edges[2:]))
    assert 1.0 / period == pytest.approx(F_REF + expected / 24, abs=20e3)


def test_standin_edge_lags_by_its_delay(tmp_path):
    params = parameter_set.nominal()
    lock = parameter_set.lock_voltage(params, 3)
    _, edges = run_standin(tmp_path, params, 3, lock, 0.9, 300e-12)
    late = edges[edges > 10e-9]
    # plus the 300 Ohm output into the 10 fF load
    assert np.mean(late % (1 / F_REF)) == pytest.approx(303e-12, abs=1.5e-12)
