#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# vco.py : VCO band coverage, tuning gain and pushing bench
# ---------------------------------------------------------------------------

import os
import resource
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from characterise import VCO_LOADS  # noqa: E402
from measure import (MeasureError, average_power, band_overlap_pct,  # noqa: E402
                     chord_over_local, diff_frequency, read_wrdata)
from simulate import run_ngspice  # noqa: E402

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

BANDS         = 8
VCTL_LOW      = 0.45
# cp_int stops sourcing from 1.26 V (ss) to 1.35 V (ff), so the range is
# taken up to vwin_hi, where the drift flag rises
VCTL_HIGH     = 1.25
VCTL_MID      = 0.9
K_STEP        = 0.1          # half-width of the central difference (V)
PUSH_STEP     = 0.05         # supply step either side of nominal (V)

STOP_TIME     = 10e-9
START_TIME    = 4e-9         # start-up settles well inside this
# The band sweep reads frequencies only. Its window is cut short, which moves
# them by less than 1 MHz against the 10 ns window. The pushing points keep
# the longer window, because their difference is only a few hundred kHz.
BAND_STOP     = 8e-9
TIME_STEP     = 4e-12        # about 50 points a cycle at 4.8 GHz

VECTORS = ["v(tank_p)", "v(tank_n)", "i(vsupvco)", "i(vpbias)"]

# varactor oxide stress in the fastest band, where the tank swings most
STRESS_BAND   = 0
GATES         = [("v(xvco.gi_p)", "v(vctl_i)"), ("v(xvco.gi_n)", "v(vctl_i)"),
                 ("v(xvco.gp_p)", "v(vctl_p)"), ("v(xvco.gp_n)", "v(vctl_p)")]
STRESS_VECTORS = ["v(tank_p)", "v(tank_n)"] + sorted({name for pair in GATES for name in pair})

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

DECK_HEAD = """\
* vco tuning points {tag}
.include {header}
.include {netlist}

.options method=trap

* supplies, with the VCO and the divider on their own sources
vsup     vdd       0          dc {{vdd}}
vsupvco  vddvco    0          dc {{vdd}}
vsupdiv  vdddiv    0          dc {{vdd}}

* references
xbias    vdd 0 ibias_cp nbias_cml pbias_bias vmid vtap_hi vtap_lo vpre vwin_lo
+        vwin_hi vgate vclk_ref bias
vpbias   pbias_vco pbias_bias dc 0

* oscillator, coil and divider load
xvco     vddvco 0 pbias_vco vgate band2 band1 band0 vctl_i vctl_p tank_p tank_n vco
xcoil    tank_p tank_n 0 coil
xdiv     vdddiv 0 nbias_cml tank_p tank_n i_p i_n q_p q_n cml_div2

* band code through 1 kOhm
vb0      b0_src    0          dc 0
vb1      b1_src    0          dc 0
vb2      b2_src    0          dc 0
rb0      b0_src    band0      1k
rb1      b1_src    band1      1k
rb2      b2_src    band2      1k

* control voltages through R_p and C_ripple, and into C_int
vvi      vi_src    0          dc {vctl_mid}
rvi      vi_src    vctl_i     1k
cvi      vctl_i    0          10p
vvp      vp_src    0          dc {vctl_mid}
rvp      vp_src    vctl_p     5k
cvp      vctl_p    0          1p

* estimated wire and next-stage loads
""" + VCO_LOADS + """
* small imbalance to start the tank
.ic v(tank_p)=0.62 v(tank_n)=0.58

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save {vectors}
"""

POINT = """
* point {index}
alter vsup    dc = {vdd}
alter vsupvco dc = {vdd}
alter vsupdiv dc = {vdd_div}
alter vb0     dc = {b0}
alter vb1     dc = {b1}
alter vb2     dc = {b2}
alter vvi     dc = {vctl_i}
alter vvp     dc = {vctl_p}
tran {step} {stop} {start} {step}
wrdata {path} {vectors}
destroy all
"""


def write_deck(path, header, netlist, tag, points, files, vectors=VECTORS,
               stop=STOP_TIME):
    text = DECK_HEAD.format(tag=tag, header=os.path.abspath(header),
                            netlist=os.path.abspath(netlist), vctl_mid=VCTL_MID,
                            vectors=" ".join(vectors))
    for index, (point, data) in enumerate(zip(points, files)):
        band, vctl_i, vctl_p, vdd = point[:4]
        vdd_div = point[4] if len(point) > 4 else vdd
        bits = [vdd if (band >> bit) & 1 else 0.0 for bit in range(3)]
        text += POINT.format(index=index, vdd=vdd, vdd_div=vdd_div, b0=bits[0], b1=bits[1], b2=bits[2],
                             vctl_i=vctl_i, vctl_p=vctl_p, step=TIME_STEP,
                             stop=stop, start=START_TIME, path=data,
                             vectors=" ".join(vectors))
    text += "\nquit\n.endc\n.end\n"
    with open(path, "w") as handle:
        handle.write(text)


# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------

def run_points(header, netlist, workdir, tag, points, stop=STOP_TIME):
    """Frequency (Hz), VCO supply current, tail reference current (A) and
    peak differential swing (V) of each (band, vctl_i, vctl_p, vdd) point.
    A fifth value in a point sets the divider supply apart from vdd."""
    os.makedirs(workdir, exist_ok=True)
    deck = os.path.join(workdir, f"vco_{tag}.sp")
    log = os.path.join(workdir, f"vco_{tag}.log")
    files = [os.path.join(workdir, f"vco_{tag}_{index:03d}.txt")
             for index in range(len(points))]
    for data in files:
        if os.path.exists(data):
            os.remove(data)
    write_deck(deck, header, netlist, tag, points, files, stop=stop)

    text, _ = run_ngspice(deck, log, workdir)

    results = []
    for point, data in zip(points, files):
        vdd = point[3]
        wave = read_wrdata(data, ["time"] + VECTORS)
        time = wave["time"]
        freq = diff_frequency(time, wave["v(tank_p)"], wave["v(tank_n)"], START_TIME)
        supply = average_power(time, wave["i(vsupvco)"], vdd, time[0], time[-1]) / vdd
        reference = np.mean(wave["i(vpbias)"])
        swing = np.max(np.abs(wave["v(tank_p)"] - wave["v(tank_n)"]))
        results.append((freq, supply, reference, swing))
    return results


COMPLIANCE_DECK = """\
* pump compliance
.include {header}
.include {netlist}

.options method=trap

vsup     vdd       0          dc {{vdd}}
xbias    vdd 0 ibias_cp nbias_cml pbias_vco vmid vtap_hi vtap_lo vpre vwin_lo
+        vwin_hi vgate vclk_ref bias
xmnb     nbias_cml nbias_cml 0 0 sky130_fd_pr__nfet_01v8_lvt
+        w=10 l=0.5 nf=2 ad=2.175 as=2.175 pd=16.35 ps=16.35
xmpb     pbias_vco pbias_vco vdd vdd sky130_fd_pr__pfet_01v8
+        w=20 l=0.5 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45

* trim code 31, up off; dn held on from 1 ns in one pair and on for 4.5 ns
* of every 5 ns in the other, both at the clock rail level through 200 Ohm
vclk     vclk      0          dc {{0.7*vdd + 0.14}}
vheld    held      0          pulse(0 {{0.7*vdd + 0.14}} 1n 50p 50p 1 2)
vheldb   heldb     0          pulse({{0.7*vdd + 0.14}} 0 1n 50p 50p 1 2)
vpulse   pulsed    0          pulse(0 {{0.7*vdd + 0.14}} 1n 50p 50p 4.45n 5n)
vpulseb  pulsedb   0          pulse({{0.7*vdd + 0.14}} 0 1n 50p 50p 4.45n 5n)
rtrim    trim      vdd        1k
rlow     low       0          1k

rhup     hup       0          200
rhupb    hupb      vclk       200
rhdn     held      hdn        200
rhdnb    heldb     hdnb       200
xcpph    vdd 0 hup hupb hdn hdnb trim trim trim trim trim low low ibias_cp vmid vtap_hi
+        vtap_lo vctl_p_held cp_prop
xcpih    vdd 0 hup hupb hdn hdnb trim trim trim trim trim low low ibias_cp vpre vctl_i_held cp_int

rpup     pup       0          200
rpupb    pupb      vclk       200
rpdn     pulsed    pdn        200
rpdnb    pulsedb   pdnb       200
xcppp    vdd 0 pup pupb pdn pdnb trim trim trim trim trim low low ibias_cp vmid vtap_hi
+        vtap_lo vctl_p_pulsed cp_prop
xcpip    vdd 0 pup pupb pdn pdnb trim trim trim trim trim low low ibias_cp vpre vctl_i_pulsed cp_int

* varactor pairs and wire on each control node
cvph     vctl_p_held   0      0.35p
cvih     vctl_i_held   0      0.45p
cvpp     vctl_p_pulsed 0      0.35p
cvip     vctl_i_pulsed 0      0.45p

.control
set num_threads=1
tran 50p {stop} 0 50p
* a failed meas keeps its old value, so each peak is removed once printed
foreach node vctl_p_held vctl_i_held vctl_p_pulsed vctl_i_pulsed
  meas tran peak max v($node)
  echo "compliance $node $&peak"
  unlet peak
end
meas tran v_lim_peak max v(xcppp.v_lim)
echo "compliance v_lim $&v_lim_peak"
meas tran v_stop_level find v(xcpih.v_stop) at=1n
echo "compliance v_stop $&v_stop_level"
quit
.endc
.end
"""

# The limiter gate charge of cp_prop lifts v_lim when vctl_p swings up from
# the bottom rail, so the rail start gives a higher peak than the vmid start.
RAIL_DECK = """\
* pump compliance from the bottom rail
.include {header}
.include {netlist}

.options method=trap

vsup     vdd       0          dc {{vdd}}
xbias    vdd 0 ibias_cp nbias_cml pbias_vco vmid vtap_hi vtap_lo vpre vwin_lo
+        vwin_hi vgate vclk_ref bias
xmnb     nbias_cml nbias_cml 0 0 sky130_fd_pr__nfet_01v8_lvt
+        w=10 l=0.5 nf=2 ad=2.175 as=2.175 pd=16.35 ps=16.35
xmpb     pbias_vco pbias_vco vdd vdd sky130_fd_pr__pfet_01v8
+        w=20 l=0.5 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45

* trim code 31; up held on from 1 ns until v_lim has settled, then dn held on
vclk     vclk      0          dc {{0.7*vdd + 0.14}}
vup      upin      0          pulse(0 {{0.7*vdd + 0.14}} 1n 50p 50p {settle} 1)
vupb     upbin     0          pulse({{0.7*vdd + 0.14}} 0 1n 50p 50p {settle} 1)
vdn      dnin      0          pulse(0 {{0.7*vdd + 0.14}} {turn} 50p 50p 1 2)
vdnb     dnbin     0          pulse({{0.7*vdd + 0.14}} 0 {turn} 50p 50p 1 2)
rtrim    trim      vdd        1k
rlow     low       0          1k

rrup     upin      rup        200
rrupb    upbin     rupb       200
rrdn     dnin      rdn        200
rrdnb    dnbin     rdnb       200
xcppr    vdd 0 rup rupb rdn rdnb trim trim trim trim trim low low ibias_cp vmid vtap_hi
+        vtap_lo vctl_p_rail cp_prop
xcpir    vdd 0 rup rupb rdn rdnb trim trim trim trim trim low low ibias_cp vpre vctl_i_rail cp_int

cvpr     vctl_p_rail   0      0.35p
cvir     vctl_i_rail   0      0.45p

.control
set num_threads=1
tran 200p {stop} 0 1n
foreach node vctl_p_rail vctl_i_rail
  meas tran peak max v($node) from={turn}
  echo "compliance $node $&peak"
  unlet peak
end
meas tran v_lim_peak max v(xcppr.v_lim) from={turn}
echo "compliance v_lim_rail $&v_lim_peak"
quit
.endc
.end
"""

COMPLIANCE_STOP = 200e-9
RAIL_SETTLE     = 8e-6       # v_lim recovers within this after the up hold
RAIL_HOLD       = 400e-9

COMPLIANCE_NAMES = {"vctl_p_held", "vctl_i_held", "vctl_p_pulsed", "vctl_i_pulsed",
                    "v_lim", "v_stop", "vctl_p_rail", "vctl_i_rail", "v_lim_rail"}


def read_compliance(text, values):
    """Adds the 'compliance NAME VALUE' lines of a log to values."""
    for line in text.splitlines():
        cells = line.split()
        if len(cells) == 3 and cells[0] == "compliance":
            values[cells[1]] = float(cells[2])
    return values


def worst_compliance(values):
    """Worst of the vmid, pulsed and rail starts for each pump."""
    if set(values) != COMPLIANCE_NAMES:
        raise MeasureError(f"pump compliance runs printed {sorted(values)}, "
                           f"not {sorted(COMPLIANCE_NAMES)}")
    return {"vctl_p": max(values["vctl_p_held"], values["vctl_p_pulsed"], values["vctl_p_rail"]),
            "vctl_i": max(values["vctl_i_held"], values["vctl_i_pulsed"], values["vctl_i_rail"]),
            "v_lim": max(values["v_lim"], values["v_lim_rail"]), "v_stop": values["v_stop"]}


def pump_compliance(header, netlist, workdir):
    """Highest vctl_p and vctl_i (V) that the pumps reach with dn held on or
    pulsed at 90 % duty from vmid and vpre, and with dn held on after a long
    up hold at the bottom rail, trim code 31, the peak of the limiter gate in
    cp_prop and cp_int's stop level."""
    os.makedirs(workdir, exist_ok=True)
    values = {}
    decks = [("vco_compliance", COMPLIANCE_DECK, {"stop": COMPLIANCE_STOP}),
             ("vco_compliance_rail", RAIL_DECK,
              {"settle": RAIL_SETTLE, "turn": RAIL_SETTLE + 1e-9,
               "stop": RAIL_SETTLE + 1e-9 + RAIL_HOLD})]
    for name, template, timing in decks:
        deck = os.path.join(workdir, f"{name}.sp")
        with open(deck, "w") as handle:
            handle.write(template.format(header=os.path.abspath(header),
                                         netlist=os.path.abspath(netlist), **timing))
        text, _ = run_ngspice(deck, os.path.join(workdir, f"{name}.log"), workdir)
        read_compliance(text, values)
    return worst_compliance(values)


def gate_to_well_max(wave, start=0.0):
    """Largest magnitude of well minus gate voltage over the varactor gates
    listed in GATES, from start on."""
    time = np.asarray(wave["time"], dtype=float)
    shown = time >= start
    if np.count_nonzero(shown) < 2:
        raise MeasureError(f"no samples after {start} s")
    worst = None
    for gate, well in GATES:
        if gate not in wave or well not in wave:
            raise MeasureError(f"no vector {gate if gate not in wave else well}")
        stress = np.abs(np.asarray(wave[well], dtype=float)[shown]
                        - np.asarray(wave[gate], dtype=float)[shown])
        if not np.all(np.isfinite(stress)):
            raise MeasureError(f"{gate} or {well} holds a non-finite value")
        peak = float(np.max(stress))
        worst = peak if worst is None else max(worst, peak)
    return worst


def oxide_stress(header, netlist, workdir, points, vdd):
    """Largest gate-to-well voltage of (band, vctl_i, vctl_p) points."""
    os.makedirs(workdir, exist_ok=True)
    deck = os.path.join(workdir, "vco_stress.sp")
    files = [os.path.join(workdir, f"vco_stress_{index:03d}.txt") for index in range(len(points))]
    for data in files:
        if os.path.exists(data):
            os.remove(data)
    full = [(band, vctl_i, vctl_p, vdd) for band, vctl_i, vctl_p in points]
    write_deck(deck, header, netlist, "stress", full, files, STRESS_VECTORS)
    run_ngspice(deck, os.path.join(workdir, "vco_stress.log"), workdir)
    results = []
    for data in files:
        wave = read_wrdata(data, ["time"] + STRESS_VECTORS)
        swing = float(np.max(np.abs(wave["v(tank_p)"] - wave["v(tank_n)"])))
        results.append((gate_to_well_max(wave, START_TIME), swing))
    return results


MARGIN_POINT = """
* point {index}
alter vb0     dc = {b0}
alter vb1     dc = {b1}
alter vb2     dc = {b2}
op
let gm_pair = @m.xvco.xncp.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xvco.xpcp.msky130_fd_pr__pfet_01v8[gm]
echo "margin {index} gm $&gm_pair"
ac lin 1 {freq} {freq}
let g_net = real(0.5 / (v(tank_p) - v(tank_n)))
echo "margin {index} g $&g_net"
destroy all
"""


def startup_margin(header, netlist, workdir, points, vdd):
    """Small-signal start-up margin at the bias point of each (band, freq):
    the pairs' negative conductance (gm_n + gm_p) / 2 over the conductance
    of everything else on the tank, read from the net admittance by AC."""
    os.makedirs(workdir, exist_ok=True)
    deck = os.path.join(workdir, "vco_margin.sp")
    log = os.path.join(workdir, "vco_margin.log")
    text = DECK_HEAD.format(tag="margin", header=os.path.abspath(header),
                            netlist=os.path.abspath(netlist), vctl_mid=VCTL_MID,
                            vectors="v(tank_p) v(tank_n)")

    # differential test current instead of the start-up imbalance
    sources = "iinj_p   0 tank_p dc 0 ac 0.5\niinj_n   tank_n 0 dc 0 ac 0.5\n\n"
    text = text.replace(".ic v(tank_p)", "* .ic v(tank_p)")
    text = text.replace(".control", sources + ".control", 1)
    for index, (band, freq) in enumerate(points):
        bits = [vdd if (band >> bit) & 1 else 0.0 for bit in range(3)]
        text += MARGIN_POINT.format(index=index, b0=bits[0], b1=bits[1], b2=bits[2], freq=freq)
    text += "\nquit\n.endc\n.end\n"
    with open(deck, "w") as handle:
        handle.write(text)

    text, _ = run_ngspice(deck, log, workdir)

    values = {}
    for line in text.splitlines():
        cells = line.split()
        if len(cells) == 4 and cells[0] == "margin":
            values[(int(cells[1]), cells[2])] = float(cells[3])
    margins = []
    for index in range(len(points)):
        if (index, "gm") not in values or (index, "g") not in values:
            raise MeasureError(f"start-up margin point {index} missing in {log}")
        negative = 0.5 * values[(index, "gm")]
        margins.append(negative / (values[(index, "g")] + negative))
    return margins


def tuning_sweep(header, netlist, workdir, points, vdd):
    """Frequencies (Hz) of (band, vctl_i, vctl_p) points at supply vdd."""
    full = [(band, vctl_i, vctl_p, vdd) for band, vctl_i, vctl_p in points]
    return [float(row[0]) for row in run_points(header, netlist, workdir, "sweep", full)]


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = os.environ.get("SIGNOFF_DIR", "build/vco")
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "")

    # band sweep
    vctl_points = [VCTL_LOW, VCTL_MID - K_STEP, VCTL_MID, VCTL_MID + K_STEP, VCTL_HIGH]
    points = [(band, vctl, VCTL_MID, vdd) for band in range(BANDS) for vctl in vctl_points]
    rows = run_points(header, netlist, workdir, "bands", points, BAND_STOP)
    freq = np.array([row[0] for row in rows]).reshape(BANDS, len(vctl_points))

    ranges = []
    for band in range(BANDS):
        f_band = freq[band]
        ranges.append((f_band[-1], f_band[0]))
        if not np.all(np.diff(f_band) < 0.0):
            raise MeasureError(f"band {band}: frequency does not fall with vctl_i")
    # A band out of order is measured, not refused: the overlap of adjacent
    # codes then falls to zero and the band_overlap row fails.
    in_order = all(freq[band + 1][2] < freq[band][2] for band in range(BANDS - 1))

    fmin = min(low for low, high in ranges)
    fmax = max(high for low, high in ranges)
    overlap = band_overlap_pct(ranges)
    k_i = [(freq[band][3] - freq[band][1]) / (2 * K_STEP) for band in range(BANDS)]

    # proportional pair in the band nearest 4.8 GHz
    centre = int(np.argmin(np.abs(freq[:, 2] - 4.8e9)))
    vctl_p = np.round(np.concatenate([np.arange(0.4, 1.41, 0.1), [0.85, 0.95]]), 3)
    vctl_p = np.sort(vctl_p)
    points = [(centre, VCTL_MID, vp, vdd) for vp in vctl_p]
    points += [(centre, VCTL_MID, VCTL_MID, vdd - PUSH_STEP),
               (centre, VCTL_MID, VCTL_MID, vdd + PUSH_STEP),
               (centre, VCTL_MID, VCTL_MID, vdd - PUSH_STEP, vdd),
               (centre, VCTL_MID, VCTL_MID, vdd + PUSH_STEP, vdd)]
    rows = run_points(header, netlist, workdir, "prop", points)
    f_prop = np.array([row[0] for row in rows[:len(vctl_p)]])
    if not np.all(np.diff(f_prop) < 0.0):
        raise MeasureError("frequency does not fall with vctl_p")

    near = int(np.argmin(np.abs(vctl_p - VCTL_MID)))
    k_p = (f_prop[near + 1] - f_prop[near - 1]) / (vctl_p[near + 1] - vctl_p[near - 1])
    chord = chord_over_local(vctl_p, f_prop)

    # peak of |K| on the 0.1 V grid, refined by a parabola through three slopes
    coarse = np.isclose(vctl_p * 10.0, np.round(vctl_p * 10.0))
    v_grid, f_grid = vctl_p[coarse], f_prop[coarse]
    slope = -np.diff(f_grid) / np.diff(v_grid)
    v_slope = 0.5 * (v_grid[1:] + v_grid[:-1])
    peak = int(np.clip(np.argmax(slope), 1, slope.size - 2))
    a, b, _ = np.polyfit(v_slope[peak - 1:peak + 2], slope[peak - 1:peak + 2], 2)
    cv_mid = -b / (2 * a) if a < 0 else v_slope[peak]

    f_low, f_high = rows[-4][0], rows[-3][0]
    pushing = (f_high - f_low) / (2 * PUSH_STEP)
    f_low, f_high = rows[-2][0], rows[-1][0]
    pushing_core = (f_high - f_low) / (2 * PUSH_STEP)

    # varactor oxide stress with both control nodes at the pumps' limits
    limits = pump_compliance(header, netlist, os.path.join(workdir, "compliance"))
    stress, stress_swing = oxide_stress(header, netlist, os.path.join(workdir, "stress"),
                                        [(STRESS_BAND, limits["vctl_i"], limits["vctl_p"])], vdd)[0]

    # small-signal start-up margin at both ends of the bank
    margin = min(startup_margin(header, netlist, workdir,
                                [(0, freq[0][2]), (BANDS - 1, freq[BANDS - 1][2])], vdd))

    mid_row = rows[near]
    vco_current = mid_row[1]
    # the reference leg and the vsw mirror (one eighth of it) draw the rest
    tail_current = mid_row[1] - 1.125 * mid_row[2]
    swing = max(row[3] for row in rows)

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"corner {corner}, centre band {centre}, ngspice CPU {cpu.ru_utime + cpu.ru_stime:.1f} s")
    print(f"fmin_ghz = {fmin / 1e9:.4f}")
    print(f"fmax_ghz = {fmax / 1e9:.4f}")
    print(f"overlap_pct = {overlap:.1f}")
    print(f"bands_in_order = {int(in_order)}")
    for band in range(BANDS):
        print(f"f_band{band}_low_ghz = {ranges[band][0] / 1e9:.4f}")
        print(f"f_band{band}_mid_ghz = {freq[band][2] / 1e9:.4f}")
        print(f"f_band{band}_high_ghz = {ranges[band][1] / 1e9:.4f}")
    for band in range(BANDS):
        print(f"k_i_band{band}_mhz_per_v = {k_i[band] / 1e6:.1f}")
    print(f"k_p_mhz_per_v = {k_p / 1e6:.1f}")
    print(f"chord_over_local = {chord:.3f}")
    print(f"cv_mid_v = {cv_mid:.3f}")
    print(f"pushing_mhz_per_v = {pushing / 1e6:.2f}")
    print(f"pushing_core_mhz_per_v = {pushing_core / 1e6:.2f}")
    print(f"startup_margin = {margin:.2f}")
    print(f"tail_ma = {tail_current * 1e3:.3f}")
    print(f"vco_ma = {vco_current * 1e3:.3f}")
    print(f"swing_diff_vpk = {swing:.3f}")
    print(f"vgw_max_v = {stress:.4f}")
    print(f"vctl_p_limit_v = {limits['vctl_p']:.4f}")
    print(f"vctl_i_limit_v = {limits['vctl_i']:.4f}")
    print(f"v_stop_v = {limits['v_stop']:.4f}")
    print(f"v_lim_peak_v = {limits['v_lim']:.4f}")
    print(f"stress_swing_diff_vpk = {stress_swing:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError, OSError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
