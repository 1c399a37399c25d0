#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# phase_noise.py : VCO phase-noise estimate by Kurokawa perturbation
# ---------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

BENCHES = os.path.dirname(os.path.abspath(__file__))
if BENCHES not in sys.path:
    sys.path.insert(0, BENCHES)

import noise_measure as nm  # noqa: E402
from characterise import VCO_LOADS  # noqa: E402
from measure import MeasureError, diff_frequency, read_wrdata  # noqa: E402
from simulate import run_ngspice  # noqa: E402

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

STEP           = 5e-12        # fixed trap step, about 42 points a carrier cycle
SETTLE         = 50e-9        # slow bias nodes settle before any record
FREE_RECORD    = 3e-9
RECORD         = 200e-9       # tone spacing is 1 / RECORD
FIRST_SLOT     = 2            # lowest tone at 2 / RECORD
HARMONICS      = (0, 1, 2, 3)
TONE           = 20e-6        # peak current of every tone (A)
SIGNIFICANT    = 0.25         # gains below this share of a port's largest are not judged
PHASES         = 12           # bias points over one cycle
BASEBAND       = 100e3        # .noise frequency for the baseband densities
OFFSETS        = np.logspace(3, 9, 121)
REPORT_OFFSETS = (1e6, 10e6)
NOISE_FACTOR   = 2.0          # Leeson's F for the cross-check
TEMPERATURE    = 300.15
FORCE_L        = 1.0          # H, holds the tank nodes at DC and opens above
WORKERS        = 2

# DC current into a port for its baseband gain (A). The varactor gates sit
# behind their bias resistors, so they get a tenth. The other ports keep
# their baseband tone gain to save CPU: the coil shorts the tank port at
# DC, and the pairs' baseband terms lie some 30 dB below the tail's.
PUSH = {"tail": 20e-6, "gate_i": 2e-6, "gate_p": 2e-6}

# Injection ports: name, positive node, negative node. Devices on the tank_n
# side are covered by symmetry, so only the tank_p side is driven.
PORTS = [
    ("tank",   "tank_p", "tank_n"),
    ("nmos",   "tank_p", "0"),
    ("pmos",   "vtop",   "tank_p"),
    ("tail",   "vddvco", "vtop"),
    ("gate_i", "gi_p",   "vgate"),
    ("gate_p", "gp_p",   "vgate"),
]

# Noise modes: port, device name prefixes, copies by symmetry, and whether
# the density follows the oscillation (sampled over the cycle) or not.
MODES = [
    ("tank_loss",         "tank",   ["xcoil.", "xvco.xsw", "xvco.xrb"],              1, False),
    ("divider_backward",  "tank",   ["xdiv."],                                       1, False),
    ("nmos_pair",         "nmos",   ["xvco.xncp."],                                  2, True),
    ("pmos_pair",         "pmos",   ["xvco.xpcp."],                                  2, True),
    ("tail",              "tail",   ["xvco.xptail", "xvco.xpdiode.", "xbias."],      1, True),
    ("varactor_i",        "gate_i", ["xvco.xvip."],                                  2, False),
    ("varactor_p",        "gate_p", ["xvco.xvpp."],                                  2, False),
    ("varactor_bias_res", "gate_i", ["xvco.xrgip."],                                 2, False),
    ("varactor_bias_res", "gate_p", ["xvco.xrgpp."],                                 2, False),
]

PAIR_GATES = {"xpcp", "xpcn", "xncp", "xncn"}
INNER = ("vtop", "gi_p", "gi_n", "gp_p", "gp_n")


# ---------------------------------------------------------------------------
# Netlist variants
# ---------------------------------------------------------------------------

def vco_lines(netlist):
    """Logical lines of the vco subcircuit, continuations joined."""
    with open(netlist) as handle:
        text = handle.read()
    match = re.search(r"^\.subckt\s+vco\s.*?^\.ends\b[^\n]*", text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise MeasureError(f"{netlist}: no .subckt vco")
    lines = []
    for line in match.group(0).splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.split("$")[0].rstrip())
    return lines


def vco_variant(lines, name, gate_node=None):
    """The vco with vtop and the p-side varactor gates brought out as ports.
    With gate_node, the cross-coupled pairs have their gates on that port,
    which leaves their loading on the tank without their gain."""
    header = lines[0].split()
    if header[1].lower() != "vco":
        raise MeasureError("vco subcircuit: unexpected header")
    ports = header[2:] + list(INNER) + ([gate_node] if gate_node else [])
    body = []
    for line in lines[1:-1]:
        fields = line.split()
        if gate_node and fields[0].lower() in PAIR_GATES:
            fields[2] = gate_node
        body.append(" ".join(fields))
    for node in INNER:
        if not any(node in line.split() for line in body):
            raise MeasureError(f"vco subcircuit: no node {node}")
    return "\n".join([f".subckt {name} " + " ".join(ports)] + body + [f".ends {name}"])


CIRCUIT = """\
* {title}
.include {header}
.include {netlist}

{variant}

vsup     vdd       0          dc {vdd}
vsupvco  vddvco    0          dc {vdd}
vsupdiv  vdddiv    0          dc {vdd}

xbias    vdd 0 ibias_cp nbias_cml pbias_vco vmid vtap_hi vtap_lo vpre vwin_lo
+        vwin_hi vgate vclk_ref bias
xvco     vddvco 0 pbias_vco vgate band2 band1 band0 vctl_i vctl_p tank_p tank_n
+        vtop gi_p gi_n gp_p gp_n {extra}{name}
xcoil    tank_p tank_n 0 coil
xdiv     vdddiv 0 nbias_cml tank_p tank_n i_p i_n q_p q_n cml_div2

* band code and controls through the pump nodes' own impedance
vb0      b0_src    0          dc {b0}
vb1      b1_src    0          dc {b1}
vb2      b2_src    0          dc {b2}
rb0      b0_src    band0      1k
rb1      b1_src    band1      1k
rb2      b2_src    band2      1k
vvi      vi_src    0          dc {vctl_i}
rvi      vi_src    vctl_i     1k
cvi      vctl_i    0          10p
vvp      vp_src    0          dc {vctl_p}
rvp      vp_src    vctl_p     5k
cvp      vctl_p    0          1p

* wire and next-stage loads
""" + VCO_LOADS + """"""


class Run:
    """Files, corner and CPU account of one estimate."""

    def __init__(self, header, netlist, workdir, corner, vdd, band, vctl_i, vctl_p, log):
        self.header = os.path.abspath(header)
        self.netlist = os.path.abspath(netlist)
        self.workdir = os.path.abspath(workdir)
        self.corner = corner
        self.vdd = float(vdd)
        self.band = int(band)
        self.vctl_i = float(vctl_i)
        self.vctl_p = float(vctl_p)
        self.log = log
        self.cpu = {}
        self.lines = vco_lines(self.netlist)
        os.makedirs(self.workdir, exist_ok=True)

    def circuit(self, title, gate_node=None):
        name = "vco_pn_q" if gate_node else "vco_pn"
        bits = [self.vdd * ((self.band >> bit) & 1) for bit in range(3)]
        return CIRCUIT.format(title=title, header=self.header, netlist=self.netlist,
                              variant=vco_variant(self.lines, name, gate_node),
                              vdd=self.vdd, name=name,
                              extra=f"{gate_node} " if gate_node else "",
                              b0=bits[0], b1=bits[1], b2=bits[2],
                              vctl_i=self.vctl_i, vctl_p=self.vctl_p)

    def path(self, name):
        return os.path.join(self.workdir, name)

    def simulate(self, name, text):
        """Run one batch deck and keep its CPU seconds."""
        deck = self.path(f"{name}.sp")
        with open(deck, "w") as handle:
            handle.write(text)
        _, self.cpu[name] = run_ngspice(deck, self.path(f"{name}.log"), self.workdir)
        return self.cpu[name]


# ---------------------------------------------------------------------------
# Free-running cycle
# ---------------------------------------------------------------------------

FREE = """
.options method=trap
.ic v(tank_p)=0.62 v(tank_n)=0.58

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(tank_p) v(tank_n) v(i_p) v(i_n) i(vsupvco)
tran {step} {stop} {start} {step}
linearize v(tank_p) v(tank_n) v(i_p) v(i_n) i(vsupvco)
wrdata {path} v(tank_p) v(tank_n) v(i_p) v(i_n) i(vsupvco)
quit
.endc
.end
"""


def free_cycle(run, push=None, scale=1.0):
    """Frequency, fundamental phase, swing, core power and one cycle of the
    tank nodes from a short free-running transient. With push, a port
    name, the port's DC current from PUSH times scale flows into it
    throughout."""
    name = f"pn_push_{push}" if push else "pn_free"
    if scale != 1.0:
        name += f"_{scale:g}"
    path = run.path(f"{name}.txt")
    if os.path.exists(path):
        os.remove(path)
    text = run.circuit(f"phase noise, free-running cycle {name}")
    if push:
        _, positive, negative = next(port for port in PORTS if port[0] == push)
        text += f"ipush {positive} {negative} dc {PUSH[push] * scale}\n"
    text += FREE.format(step=STEP, stop=SETTLE + FREE_RECORD, start=SETTLE, path=path)
    run.simulate(name, text)
    wave = read_wrdata(path, ["time", "v(tank_p)", "v(tank_n)", "v(i_p)", "v(i_n)",
                              "i(vsupvco)"])
    t, vp, vn = wave["time"], wave["v(tank_p)"], wave["v(tank_n)"]
    f0 = diff_frequency(t, vp, vn, SETTLE)
    slope = divider_slope(t, wave["v(i_p)"] - wave["v(i_n)"])

    # whole cycles only, so the fundamental and means carry no leakage
    cycles = int(math.floor((t[-1] - t[0]) * f0))
    keep = t <= t[0] + cycles / f0
    t, vp, vn, supply = t[keep], vp[keep], vn[keep], wave["i(vsupvco)"][keep]
    diff = vp - vn
    fundamental = 2.0 * np.mean(diff * np.exp(-2j * np.pi * f0 * t))
    phase0 = float(np.angle(fundamental))
    power = -float(np.mean(supply)) * run.vdd

    # tank nodes at each phase, zero at the peak of the differential fundamental
    thetas = 2 * np.pi * np.arange(PHASES) / PHASES
    times = t[0] + np.mod((thetas - phase0 - 2 * np.pi * f0 * t[0]) / (2 * np.pi * f0), 1 / f0)
    points = [(float(np.interp(time, t, vp)), float(np.interp(time, t, vn))) for time in times]
    return {"f0": f0, "swing": float(abs(fundamental)), "power": power, "slope": slope,
            "common": float(np.mean(vp + vn) / 2.0), "thetas": thetas, "points": points}


def divider_slope(t, diff):
    """Mean slew of the divider's differential output at its crossings (V/s)."""
    step = t[1] - t[0]
    edges = np.nonzero(np.sign(diff[1:]) != np.sign(diff[:-1]))[0]
    if edges.size < 4:
        raise MeasureError("divider: fewer than four output crossings in the free run")
    slopes = np.abs(diff[edges + 1] - diff[edges]) / step
    return float(np.mean(slopes))


# ---------------------------------------------------------------------------
# Tone injection
# ---------------------------------------------------------------------------

INJECT = """
.options method=trap
.ic v(tank_p)=0.62 v(tank_n)=0.58

* tones, one group a port
{sources}

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(tank_p) v(tank_n)
tran {step} {stop} {start} {step}
linearize v(tank_p) v(tank_n)
wrdata {path} v(tank_p) v(tank_n)
quit
.endc
.end
"""


def tone_plan(f0):
    """(port, harmonic, offset, frequency) of every tone. Each harmonic's
    group takes adjacent slots, baseband and carrier lowest, with one slot
    left free between groups: a shift d of the carrier moves a group's
    offsets by m d, and the gap keeps it clear of its neighbour."""
    plan = []
    slot = FIRST_SLOT
    for harmonic in HARMONICS:
        for port, _, _ in PORTS:
            offset = slot / RECORD
            plan.append((port, harmonic, offset, harmonic * f0 + offset))
            slot += 1
        slot += 1
    return plan


def inject(run, name, f0, amplitude):
    path = run.path(f"{name}.txt")
    if os.path.exists(path):
        os.remove(path)
    plan = tone_plan(f0)
    sources = []
    for port, positive, negative in PORTS:
        terms = " + ".join(f"sin({2 * np.pi * frequency:.12e}*time)"
                           for tone_port, _, _, frequency in plan if tone_port == port)
        sources.append(f"binj_{port} {positive} {negative} i = {amplitude:.6e}*({terms})")
    text = run.circuit(f"phase noise, tone injection {name}")
    text += INJECT.format(sources="\n".join(sources), step=STEP, stop=SETTLE + RECORD,
                          start=SETTLE, path=path)
    run.simulate(name, text)
    wave = read_wrdata(path, ["time", "v(tank_p)", "v(tank_n)"])
    return wave["time"], wave["v(tank_p)"] - wave["v(tank_n)"]


def isf_coefficients(t, diff, f0, amplitude):
    """Complex ISF coefficients gamma_m (rad/s per A) of each port, with the
    phase of the tank's differential fundamental as the reference.

    A tone I sin(w_k t) into a port whose ISF is sum gamma_m exp(j m theta)
    drives the phase as dtheta/dt = w0 + Re(g exp(j (w_k t - m theta))),
    with g = I gamma_-m exp(-j pi/2)."""
    plan = tone_plan(f0)
    times, theta = nm.carrier_phase(t, diff, f0)
    drive = nm.tone_response(times, theta, f0,
                             [(frequency, harmonic) for _, harmonic, _, frequency in plan])
    gamma = {port: np.zeros(len(HARMONICS), dtype=complex) for port, _, _ in PORTS}
    for index, (port, harmonic, _, _) in enumerate(plan):
        gamma[port][harmonic] = np.conj(drive[index] * 1j / amplitude)

    # AM beside PM of each tone, at the mean carrier frequency
    mean = np.polyfit(times, theta, 1)[0] / (2 * np.pi)
    offsets = [frequency - harmonic * mean for _, harmonic, _, frequency in plan]
    sidebands = nm.modulation(t, diff, mean, offsets)
    am_to_pm = {f"{port} m={harmonic}": float(abs(sidebands["am"][index])
                                              / abs(sidebands["phase"][index]))
                for index, (port, harmonic, _, _) in enumerate(plan)}
    return gamma, am_to_pm


# ---------------------------------------------------------------------------
# Densities at bias points
# ---------------------------------------------------------------------------

NOISE_HEAD = """
* tank nodes held at DC, open at every analysis frequency
vforce_p force_p   0          dc {vp}
vforce_n force_n   0          dc {vn}
lforce_p force_p   tank_p     {force}
lforce_n force_n   tank_n     {force}

* port sources for the noise analyses
{port_sources}

.control
set filetype=ascii
"""

NOISE_RUN = """alter vforce_p dc = {vp}
alter vforce_n dc = {vn}
noise v({positive},{negative}) iport_{port} lin 1 {baseband} {baseband} 1
write {path_low}
destroy all
noise v({positive},{negative}) iport_{port} lin 3 {f0} {f3} 1
setplot noise1
write {path_high}
destroy all
"""


def read_ascii_raw(path):
    """Vectors of one ngspice ASCII raw file, by lower-case name."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path, errors="replace") as handle:
        lines = handle.read().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:"))
                    .split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:"))
                     .split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise MeasureError(f"{path}: not an ngspice ASCII raw file")
    names = [lines[start + index].split()[1].lower() for index in range(count)]
    numbers = []
    for line in lines[values_at:]:
        fields = line.split()
        if fields:
            numbers.append(float(fields[-1]))
    if len(numbers) != count * points:
        raise MeasureError(f"{path}: {len(numbers)} values, {count * points} expected")
    data = np.array(numbers).reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    return {name: data[:, index] for index, name in enumerate(names)}


def _normal(name):
    return name.replace(".", "_").replace(":", "_")


def device_densities(vectors, prefixes):
    """Per-device (thermal, flicker) current densities referred to the port
    source, A^2/Hz at each analysis frequency."""
    onoise = vectors.get("onoise_spectrum")
    inoise = vectors.get("inoise_spectrum")
    if onoise is None or inoise is None:
        raise MeasureError("noise analysis: no onoise_spectrum or inoise_spectrum")
    if np.any(onoise <= 0.0):
        raise MeasureError("noise analysis: zero output noise")
    refer = (inoise / onoise) ** 2
    names = {_normal(name[len("onoise"):].lstrip("._")): values
             for name, values in vectors.items()
             if name.startswith("onoise") and name != "onoise_spectrum"}
    totals = [name for name in names if name + "_1overf" in names]
    devices = {}
    for prefix in prefixes:
        wanted = _normal(prefix)
        for name in totals:
            device = name.split("_", 1)[1] if name[:2] in ("m_", "r_") else name
            if not device.startswith(wanted) or name.endswith("_1overf"):
                continue
            total = names[name] ** 2
            flicker = names.get(name + "_1overf", np.zeros_like(total)) ** 2
            devices[name] = (np.maximum(total - flicker, 0.0) * refer, flicker * refer)
    return devices


def noise_points(run, free):
    """Referred densities of every mode's devices: per phase for the modes
    that follow the oscillation, at one crossing point for the others."""
    f0 = free["f0"]
    files = []
    text = run.circuit("phase noise, device densities at bias points")
    sources = "\n".join(f"iport_{port:<7} {positive:<7} {negative:<7} dc 0 ac 1"
                        for port, positive, negative in PORTS)
    vp, vn = free["points"][0]
    text += NOISE_HEAD.format(vp=vp, vn=vn, force=FORCE_L, port_sources=sources)
    cyclic = {port for _, port, _, _, follows in MODES if follows}
    crossing = PHASES // 4
    for index, (vp, vn) in enumerate(free["points"]):
        for port, positive, negative in PORTS:
            if port not in cyclic and index != crossing:
                continue
            low = run.path(f"pn_noise_{port}_{index:02d}_low.raw")
            high = run.path(f"pn_noise_{port}_{index:02d}_high.raw")
            for path in (low, high):
                if os.path.exists(path):
                    os.remove(path)
            files.append((port, index, low, high))
            text += NOISE_RUN.format(vp=vp, vn=vn, positive=positive, negative=negative,
                                     port=port, baseband=BASEBAND, f0=f0, f3=3 * f0,
                                     path_low=low, path_high=high)
    text += "quit\n.endc\n.end\n"
    run.simulate("pn_noise", text)

    # densities[mode][device] = (thermal [phase, band], flicker [phase])
    densities = {}
    for mode, port, prefixes, copies, follows in MODES:
        entry = densities.setdefault(mode, {})
        for file_port, index, low, high in files:
            if file_port != port:
                continue
            at_low = device_densities(read_ascii_raw(low), prefixes)
            at_high = device_densities(read_ascii_raw(high), prefixes)
            for device, (thermal_low, flicker_low) in at_low.items():
                thermal = np.concatenate([thermal_low, at_high[device][0]])
                flicker = flicker_low[0] * BASEBAND
                entry.setdefault((port, device), []).append((index, thermal, flicker))
        if not entry:
            raise MeasureError(f"mode {mode}: no device matched {prefixes}")
    return densities


# ---------------------------------------------------------------------------
# Tank loading and divider floor
# ---------------------------------------------------------------------------

TANK = """
vcm      cm        0          dc {common}
vforce_p force_p   0          dc {common}
vforce_n force_n   0          dc {common}
lforce_p force_p   tank_p     {force}
lforce_n force_n   tank_n     {force}
itank    tank_n    tank_p     dc 0 ac 1

* the coil alone, for its inductance at f0
xcoilm   coil_p coil_n 0 coil
icoil    coil_n    coil_p     dc 0 ac 1
rcoilm   coil_p    0          1g

* divider with its clock held at the tank's mean, for its output noise
vsupf    vddf      0          dc {vdd}
vckp     ckf_p     0          dc {common}
vckd     ckf_n     ckf_m      dc 0 ac 1
vckn     ckf_m     0          dc {common}
xdivf    vddf 0 nbias_cml ckf_p ckf_n fi_p fi_n fq_p fq_n cml_div2
cl_fi_p  fi_p      0  40f
cl_fi_n  fi_n      0  40f
cl_fq_p  fq_p      0  40f
cl_fq_n  fq_n      0  40f

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
ac lin 601 {f_low} {f_high}
let zmag = mag(v(tank_p,tank_n))
wrdata {path_ac} zmag
ac lin 1 {f0} {f0}
let conductance = real(1 / v(tank_p,tank_n))
let inductance = imag(v(coil_p,coil_n)) / (2 * pi * {f0})
echo "conductance = $&conductance" > {path_values}
echo "inductance = $&inductance" >> {path_values}
noise v(fi_p,fi_n) vckd dec 10 1e6 1e11
print onoise_total >> {path_values}
quit
.endc
.end
"""


def read_values(path, names):
    values = {}
    if os.path.isfile(path):
        with open(path, errors="replace") as handle:
            for line in handle:
                match = re.match(r"\s*(\w+)\s*=\s*(\S+)", line)
                if match:
                    try:
                        values[match.group(1)] = float(match.group(2))
                    except ValueError:
                        pass
    for name in names:
        if name not in values or not math.isfinite(values[name]):
            raise MeasureError(f"{path}: no value for {name}")
    return values


def tank_and_floor(run, free):
    """Loaded tank from AC runs with the pairs' gain removed, and the
    divider's integrated output noise.

    The pairs keep their drain loading with the gates on the tank's mean,
    but their gate capacitance leaves the tank, so the small-signal
    resonance lies above f0. R_p is therefore read as the real part of the
    tank impedance at f0, and Q = R_p / (w0 L) with L the coil's own."""
    path_ac = run.path("pn_tank_ac.txt")
    path_values = run.path("pn_tank.values")
    for path in (path_ac, path_values):
        if os.path.exists(path):
            os.remove(path)
    f0 = free["f0"]
    text = run.circuit("phase noise, tank loading and divider noise", gate_node="cm")
    text += TANK.format(common=free["common"], force=FORCE_L, vdd=run.vdd,
                        f_low=0.6 * f0, f_high=1.6 * f0, f0=f0,
                        path_ac=path_ac, path_values=path_values)
    run.simulate("pn_tank", text)

    wave = read_wrdata(path_ac, ["frequency", "zmag"])
    peak = int(np.argmax(wave["zmag"]))
    if peak in (0, wave["frequency"].size - 1):
        raise MeasureError("tank: resonance outside the AC sweep")
    values = read_values(path_values, ["conductance", "inductance", "onoise_total"])
    if values["conductance"] <= 0.0 or values["inductance"] <= 0.0:
        raise MeasureError(f"{path_values}: tank conductance or coil inductance not positive")
    r_p = 1.0 / values["conductance"]
    return {"f_res": float(wave["frequency"][peak]), "r_p": r_p,
            "inductance": values["inductance"],
            "q": r_p / (2 * np.pi * f0 * values["inductance"]),
            "divider_noise_v": values["onoise_total"]}


# ---------------------------------------------------------------------------
# Phase noise of each mode
# ---------------------------------------------------------------------------

def isf_parts(gamma, thetas):
    """Harmonic parts Gamma_m(theta) of one port's ISF, [band, phase]."""
    parts = [np.full(thetas.size, gamma[0].real)]
    for harmonic in HARMONICS[1:]:
        parts.append(2.0 * np.real(gamma[harmonic] * np.exp(1j * harmonic * thetas)))
    return np.array(parts)


def mode_phase_noise(densities, gamma, thetas):
    """White and flicker phase-noise coefficients of each mode:
    S_phi(f) = white / w^2 + flicker / (f w^2), with w = 2 pi f."""
    coefficients = {}
    for mode, port, _, copies, follows in MODES:
        white, flicker = coefficients.get(mode, (0.0, 0.0))
        for (device_port, device), samples in densities[mode].items():
            if device_port != port:
                continue
            samples = sorted(samples)
            if follows:
                index = np.array([sample[0] for sample in samples])
                thermal = np.array([sample[1] for sample in samples])       # phase, band
                flick = np.array([sample[2] for sample in samples])
                parts = isf_parts(gamma[port], thetas[index])
            else:
                thermal = np.array([samples[0][1]] * thetas.size)
                flick = np.array([samples[0][2]] * thetas.size)
                parts = isf_parts(gamma[port], thetas)
            sigma = np.sqrt(thermal.T)                                      # band, phase
            effective = np.sum(parts * sigma, axis=0)
            white += copies * float(np.mean(effective ** 2))

            # flicker is one slow process; each band carries it through the
            # device's own referral ratio to the port
            ratio = np.sqrt(thermal.T / np.maximum(thermal.T[0], 1e-60))
            slow = np.sum(parts * ratio, axis=0) * np.sqrt(flick)
            flicker += copies * float(np.mean(slow)) ** 2
        coefficients[mode] = (white, flicker)
    return coefficients


def level_dbc_hz(white, flicker, offsets):
    omega = 2 * np.pi * offsets
    phase = white / omega ** 2 + flicker / (offsets * omega ** 2)
    return 10.0 * np.log10(np.maximum(phase / 2.0, 1e-300))


# ---------------------------------------------------------------------------
# Estimate
# ---------------------------------------------------------------------------

def estimate(header, netlist, workdir, corner, vdd, band, vctl_i, vctl_p, log=print,
             linearity=False):
    """Phase-noise estimate of the VCO at one operating point. With
    linearity, a second injection at half the tone current gives the
    largest change of any gain in dB."""
    run = Run(header, netlist, workdir, corner, vdd, band, vctl_i, vctl_p, log)

    free = free_cycle(run)
    log(f"# pn {corner}: free run f0 {free['f0'] / 1e9:.4f} GHz, swing "
        f"{free['swing']:.3f} V, core {free['power'] * 1e3:.2f} mW, "
        f"cpu {run.cpu['pn_free']:.1f} s")

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        full = pool.submit(inject, run, "pn_inject", free["f0"], TONE)
        half = pool.submit(inject, run, "pn_inject_half", free["f0"], TONE / 2) \
            if linearity else None
        pushes = {port: pool.submit(free_cycle, run, port) for port in PUSH}
        half_push = pool.submit(free_cycle, run, "tail", 0.5) if linearity else None
        noise = pool.submit(noise_points, run, free)
        tank = pool.submit(tank_and_floor, run, free)
        full, densities, tank = full.result(), noise.result(), tank.result()
        pushes = {port: future.result() for port, future in pushes.items()}
        half = half.result() if half else None
        half_push = half_push.result() if half_push else None
    push_cpu = sum(cpu for name, cpu in run.cpu.items() if name.startswith("pn_push"))
    log(f"# pn {corner}: cpu injection {run.cpu['pn_inject']:.1f} s, DC pushes "
        f"{push_cpu:.1f} s, bias points {run.cpu['pn_noise']:.1f} s, tank "
        f"{run.cpu['pn_tank']:.1f} s")

    gamma, am_to_pm = isf_coefficients(*full, free["f0"], TONE)

    linear = (float("nan"), "not run")
    if half:
        gamma_half, _ = isf_coefficients(*half, free["f0"], TONE / 2)
        changes = []
        for port, _, _ in PORTS:
            largest = max(abs(value) for value in gamma[port])
            for harmonic in HARMONICS:
                a, b = abs(gamma[port][harmonic]), abs(gamma_half[port][harmonic])
                change = 20 * math.log10(b / a)
                log(f"# pn {corner}: half-current gain change {port} m={harmonic}: "
                    f"{change:+.3f} dB at {a / largest:.2f} of the port's largest")
                if a >= SIGNIFICANT * largest:
                    changes.append((abs(change), f"{port} m={harmonic}"))
        linear = max(changes)
        log(f"# pn {corner}: cpu half-current injection {run.cpu['pn_inject_half']:.1f} s")

        full_shift = pushes["tail"]["f0"] - free["f0"]
        half_shift = half_push["f0"] - free["f0"]
        log(f"# pn {corner}: tail push {full_shift / 1e6:.4f} MHz at {PUSH['tail'] * 1e6:g} uA, "
            f"{half_shift / 1e6:.4f} MHz at half, gain change "
            f"{20 * math.log10(2 * abs(half_shift) / abs(full_shift)):+.3f} dB")

    # Baseband gains from DC, because the slow bias nodes (10 to 30 ns) follow
    # at the offsets that matter and the baseband tones sit above their poles.
    tone_baseband = {}
    for port, result in pushes.items():
        tone_baseband[port] = complex(gamma[port][0])
        gamma[port][0] = 2 * np.pi * (result["f0"] - free["f0"]) / PUSH[port]
    for port, _, _ in PORTS:
        values = ", ".join(f"{abs(value):.3g}" for value in gamma[port])
        tone = abs(tone_baseband.get(port, gamma[port][0]))
        log(f"# pn {corner}: |gamma_m| {port} m=0..3: {values} rad/s/A "
            f"(baseband tone {tone:.3g})")

    coefficients = mode_phase_noise(densities, gamma, free["thetas"])
    sources = {mode: level_dbc_hz(white, flicker, OFFSETS)
               for mode, (white, flicker) in coefficients.items()}
    floor = nm.divider_floor_dbc_hz(tank["divider_noise_v"], free["slope"], free["f0"])
    sources["buffer_floor"] = np.full(OFFSETS.size, floor)
    total = nm.power_sum_dbc(list(sources.values()))

    def at(curve, offset):
        return float(np.interp(math.log10(offset), np.log10(OFFSETS), curve))

    leeson = float(nm.leeson_dbc_hz(1e6, free["f0"], tank["q"], tank["r_p"], free["swing"],
                                    NOISE_FACTOR, TEMPERATURE)[0])
    return {
        "offset_hz": OFFSETS.copy(),
        "sources": sources,
        "total_dbc_hz": total,
        "estimate_1mhz_dbc_hz": at(total, 1e6),
        "estimate_10mhz_dbc_hz": at(total, 10e6),
        "leeson_1mhz_dbc_hz": leeson,
        "tank_q": tank["q"],
        "tank_r_p_ohm": tank["r_p"],
        "tank_f_res_hz": tank["f_res"],
        "coil_l_h": tank["inductance"],
        "power_w": free["swing"] ** 2 / (2 * tank["r_p"]),
        "core_power_w": free["power"],
        "swing_v": free["swing"],
        "f0_hz": free["f0"],
        "linearity_db": linear[0],
        "linearity_worst": linear[1],
        "am_to_pm": am_to_pm,
        "baseband_tone": tone_baseband,
        "gamma": {port: [complex(value) for value in values]
                  for port, values in gamma.items()},
        "cpu_s": float(sum(run.cpu.values())),
        "cpu_stage_s": dict(run.cpu),
    }


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--workdir", required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--vctl-i", type=float, required=True)
    parser.add_argument("--vctl-p", type=float, required=True)
    parser.add_argument("--linearity", action="store_true",
                        help="repeat the injection at half the tone current")
    args = parser.parse_args(argv)

    result = estimate(args.header, args.netlist, args.workdir, args.corner, args.vdd,
                      args.band, args.vctl_i, args.vctl_p, linearity=args.linearity)
    offsets = result["offset_hz"]

    def at(curve, offset):
        return float(np.interp(math.log10(offset), np.log10(offsets), curve))

    print(f"pn_1mhz_dbc_hz = {result['estimate_1mhz_dbc_hz']:.2f}")
    print(f"pn_10mhz_dbc_hz = {result['estimate_10mhz_dbc_hz']:.2f}")
    print(f"leeson_1mhz_dbc_hz = {result['leeson_1mhz_dbc_hz']:.2f}")
    for name, curve in result["sources"].items():
        for offset in REPORT_OFFSETS:
            print(f"pn_{name}_{offset / 1e6:g}mhz_dbc_hz = {at(curve, offset):.2f}")
    for key in ("tank_q", "tank_r_p_ohm", "tank_f_res_hz", "coil_l_h", "power_w", "core_power_w",
                "swing_v", "f0_hz", "linearity_db"):
        print(f"{key} = {result[key]:.6g}")
    print(f"linearity_worst = {result['linearity_worst']}")
    for stage, cpu in result["cpu_stage_s"].items():
        print(f"cpu_{stage}_s = {cpu:.1f}")
    print(f"cpu_s = {result['cpu_s']:.1f}")


if __name__ == "__main__":
    main()
