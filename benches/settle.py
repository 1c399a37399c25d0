# ---------------------------------------------------------------------------
# settle.py : core with behavioural oscillator and dividers for settling
# ---------------------------------------------------------------------------

import os
import re
import sys

import numpy as np

BENCHES = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(BENCHES)
for path in (BENCHES, ROOT):
    if path not in sys.path:
        sys.path.insert(0, path)

import characterise  # noqa: E402
from measure import MeasureError  # noqa: E402
from model import params as parameter_set  # noqa: E402

CORE = os.path.join(ROOT, "spice", "pll_core.sp")

# instances of pll_core that the stand-in replaces, and the nets left to it
REPLACED = {"xvco", "xcoil", "xdiv", "xwck", "xdqs", "xfbbuf", "xqdummy", "xcfbn",
            "xcfbp", "xcqp", "xcqn", "xdiv12"}
REPLACED_NETS = {"tank_p", "tank_n", "i_p", "i_n", "q_p", "q_n", "fbclk", "fbclk_n",
                 "qdum_p", "qdum_n"}

TABLE_LOW      = 0.0          # span of the tuning tables handed to ngspice (V)
TABLE_HIGH     = 1.8
TABLE_POINTS   = 37
LOAD_FREQ      = 1e6          # varactor load read here, inside the loop band
EDGE           = 50e-12       # 10 to 90 % of the stand-in's fb edge

# ---------------------------------------------------------------------------
# Varactor load on the control nodes
# ---------------------------------------------------------------------------

VARACTOR_DECK = """
.options method=trap

vsup     vdd       0          dc {vdd}
xbias    vdd 0 ibias_cp nbias_cml pbias_vco vmid vtap_hi vtap_lo vpre vwin_lo
+        vwin_hi vgate vclk_ref bias
xvco     vdd 0 pbias_vco vgate band2 band1 band0 vctl_i vctl_p tank_p tank_n vco
xcoil    tank_p tank_n 0 coil
xdiv     vdd 0 nbias_cml tank_p tank_n i_p i_n q_p q_n cml_div2
cw_tank_p  tank_p    0  8f
cw_tank_n  tank_n    0  8f
cw_vgate   vgate     0  8f
cw_pbias   pbias_vco 0  10f
cw_nbias   nbias_cml 0  10f
cl_i_p     i_p       0  40f
cl_i_n     i_n       0  40f
cl_q_p     q_p       0  40f
cl_q_n     q_n       0  40f
cl_ibias   ibias_cp  0  15f
cl_vclk    vclk_ref  0  10f

vb0      band0     0          dc {b0}
vb1      band1     0          dc {b1}
vb2      band2     0          dc {b2}
vvi      vctl_i    0          dc {vctl_i} ac 0
vvp      vctl_p    0          dc {vctl_p} ac 0

.control
set num_threads=1
op
alter vvi acmag = 1
ac lin 1 {freq:.6e} {freq:.6e}
let value = abs(imag(i(vvi))) / (2*pi*{freq:.6e})
echo "c_i = $&value" >> {{values}}
alter vvi acmag = 0
alter vvp acmag = 1
ac lin 1 {freq:.6e} {freq:.6e}
let value = abs(imag(i(vvp))) / (2*pi*{freq:.6e})
echo "c_p = $&value" >> {{values}}
quit
.endc
.end
"""


def varactor_loads(setup, band, vctl_i, vctl_p):
    """Capacitance that the oscillator puts on vctl_i and vctl_p at its
    operating point (F), the load that the stand-in must carry."""
    bits = [setup.vdd * bit for bit in characterise.code_bits(band, 3)]
    text = characterise.HEAD.format(title="varactor load on the control nodes",
                                    header=setup.header, netlist=setup.netlist)
    text += VARACTOR_DECK.format(vdd=setup.vdd, b0=bits[0], b1=bits[1], b2=bits[2],
                                 vctl_i=vctl_i, vctl_p=vctl_p, freq=LOAD_FREQ)
    values = characterise.parse_values(characterise.run(setup, "varactor", text),
                                       "varactor deck")
    for name in ("c_i", "c_p"):
        if name not in values:
            raise MeasureError(f"varactor deck: {name} was not printed")
        if not 0.0 < values[name] < 1e-9:
            raise MeasureError(f"varactor deck: {name} of {values[name]:.4g} F")
    return values["c_i"], values["c_p"]


# ---------------------------------------------------------------------------
# Stand-in for the oscillator, quadrature divider, buffers and tspc_div12
# ---------------------------------------------------------------------------

STANDIN = """\
.subckt osc_fb vdd_clk vss vctl_i vctl_p fb_div12

* varactor load measured on the oscillator at this corner
cvar_i   vctl_i    vss        {c_i:.6e}
cvar_p   vctl_p    vss        {c_p:.6e}

* Tuning law of the lock band in MHz from {target_mhz:.3f} MHz, from the
* band table over vctl_i and the proportional table over vctl_p, the shift
* scaled by the cube of the frequency ratio as in the loop model.
bbase    base      vss        v = pwl(v(vctl_i), {base_points})
bshift   shift     vss        v = pwl(v(vctl_p), {shift_points})
bdev     dev       vss        v = v(base) + v(shift)*(({target_mhz:.6f} + v(base))/{reference_mhz:.6f})**3

* fb phase in cycles beyond {f_ref:.6e} Hz. The capacitor integrates only the
* offset, so its voltage stays small and keeps its precision over a long
* run. The step is delayed by 1 fs because u(0) is 0.5 at the operating
* point.
bphase   vss       phase      i = v(dev)*{phase_gain:.6e}*u(time-1e-15)
cphase   phase     vss        1n
rphase   phase     vss        1e12

* fb_div12 edge, late by the path delay measured on the whole core
bout     drive     vss        v = v(vdd_clk)*(0.5 + 0.5*tanh({sharpness:.4f}*sin(2*pi*({f_ref:.6e}*time + v(phase) - {lag:.6f}))))
rout     drive     fb_div12   300

* mean draw of the clock buffers and tspc_div12 on vdd_clk
iload    vdd_clk   vss        dc {load:.6e}
.ends osc_fb
"""


def _points(grid, values):
    return ", ".join(f"{x:.4f}, {y:.6f}" for x, y in zip(grid, values))


def standin_text(params, band, c_i, c_p, delay, load):
    """The stand-in subcircuit fitted to this corner's parameter set."""
    oscillator = parameter_set.Oscillator(params)
    target = params["f_ref"] * params["divide"]
    grid = np.linspace(TABLE_LOW, TABLE_HIGH, TABLE_POINTS)
    base = [1e-6 * (oscillator.bands[band](level) - target) for level in grid]
    shift = [1e-6 * (oscillator.proportional(level) - oscillator.reference)
             for level in grid]
    if not delay >= 0.0 or not load >= 0.0:
        raise MeasureError(f"stand-in delay {delay:.4g} s or load {load:.4g} A is negative")
    return STANDIN.format(
        c_i=c_i, c_p=c_p, target_mhz=1e-6 * target,
        reference_mhz=1e-6 * oscillator.reference,
        base_points=_points(grid, base), shift_points=_points(grid, shift),
        phase_gain=1e-9 * 1e6 / params["divide"], f_ref=params["f_ref"],
        sharpness=np.arctanh(0.8) / (np.pi * params["f_ref"] * EDGE),
        lag=delay * params["f_ref"], load=load)


def standin_delay(params):
    """Tank to fb_div12: the quadrature divider, the feedback buffer and
    tspc_div12. fb_divider runs to fb, so the ref_buf behind tspc_div12,
    which stays on transistors, comes off it."""
    delay = params["delay"]
    return delay["cml_div2"] + delay["fb_buffer"] + delay["fb_divider"] - delay["ref_buf"]


# ---------------------------------------------------------------------------
# Core netlist
# ---------------------------------------------------------------------------

def settle_core(path, standin):
    """pll_core.sp with the oscillator, quadrature divider, its buffers and
    tspc_div12 replaced by the stand-in; every other block and wire stays."""
    with open(CORE) as handle:
        lines = handle.read().splitlines()
    kept, skipping = [], False
    for line in lines:
        words = line.split()
        if words and words[0] == "+":
            if skipping:
                continue
        else:
            name = words[0].lower() if words else ""
            wire = re.match(r"cw_(\w+)$", name)
            skipping = name in REPLACED or bool(wire and wire.group(1) in REPLACED_NETS)
            if skipping:
                continue
        if name == ".ends":
            kept.append("xosc     vdd_clk vss vctl_i vctl_p fb_div12 osc_fb")
        kept.append(line)
    removed = [name for name in REPLACED
               if not any(line.split()[:1] == [name] for line in lines)]
    if removed:
        raise MeasureError(f"pll_core.sp no longer holds {', '.join(sorted(removed))}")
    text = ("* pll_core with behavioural oscillator and dividers, written by "
            "benches/settle.py\n\n" + standin + "\n" + "\n".join(kept) + "\n")
    with open(path, "w") as handle:
        handle.write(text)
    return path
