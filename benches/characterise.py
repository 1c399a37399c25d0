# ---------------------------------------------------------------------------
# characterise.py : block decks that measure the loop model's parameters
# ---------------------------------------------------------------------------

import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, crossings, diff_frequency, read_wrdata  # noqa: E402
from simulate import run_ngspice  # noqa: E402

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

BANDS          = 8
CODES          = 32
F_REF          = 200e6
DIVIDE         = 24

VCTL_GRID      = [0.3, 0.5, 0.7, 0.9, 1.1, 1.3, 1.5]
VCTL_REF       = 0.9          # vctl_p while the band tables are taken

# At ff the proportional pair's frequency turns back up below 0.5 V, so its
# table keeps to the taps' span.
VCTL_P_GRID    = [0.5, 0.6, 0.7, 0.9, 1.1, 1.3, 1.4]

VCO_STOP       = 5e-9
VCO_START      = 3e-9         # start-up settles inside this
VCO_STEP       = 5e-12

SUPPLY_STEP    = 0.025        # VCO supply either side of nominal (V)
BIAS_STEP      = 0.010        # pbias_vco and vgate either side (V)

PFD_CODE       = 18
PFD_OFFSETS    = [0.0, -260e-12, -200e-12, -100e-12, -50e-12, -20e-12, -10e-12, -5e-12,
                  0.0, 5e-12, 10e-12, 20e-12, 50e-12, 100e-12, 200e-12, 260e-12]
TRANSFER       = [5e-12, 10e-12, 20e-12, 50e-12, 100e-12, 200e-12, 250e-12]
CHORD_SPAN     = 60e-12       # chord gain over the offsets within this
PFD_EDGE       = 50e-12
PFD_STEP       = 2e-12
PFD_LARGEST    = 20e-12       # between edges, where nothing moves
FIT_POINTS     = 5            # offsets around the lock point in the gain fit

PATH_STEP      = 5e-12
PATH_STOP      = 15e-9
PATH_SETTLE    = 4e-9         # dividers and buffers start inside this
PATH_DELTA     = 0.030        # supply either side of nominal (V)
TANK_COMMON    = 0.61
TANK_KICK      = 0.02

PRESET_CURRENT = 5e-6
TAP_CURRENT    = 20e-6
RIPPLE_LOW     = 1e6
RIPPLE_HIGH    = 50e6
NODE_LOW       = 1e6
NODE_HIGH      = 100e6
R_FREQ         = 5e6          # vctl_p resistance read near the loop bandwidth
C_FREQ         = 50e6         # and its capacitance well above the ripple pole
INT_FREQ       = 1e6

WORKERS        = 2

VALUE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


# ---------------------------------------------------------------------------
# Common
# ---------------------------------------------------------------------------

class Setup:
    """Files and corner of one bench run."""

    def __init__(self, header, netlist, workdir, vdd, corner):
        self.header = os.path.abspath(header)
        self.netlist = os.path.abspath(netlist)
        self.workdir = os.path.abspath(workdir)
        self.vdd = float(vdd)
        self.corner = corner
        self.cpu = {}


def run(setup, name, text):
    """Write and run one deck; return the text of its values file."""
    os.makedirs(setup.workdir, exist_ok=True)
    deck = os.path.join(setup.workdir, f"{name}.sp")
    values = os.path.join(setup.workdir, f"{name}.values")
    if os.path.exists(values):
        os.remove(values)
    with open(deck, "w") as handle:
        handle.write(text.replace("{values}", values))
    _, cpu = run_ngspice(deck, os.path.join(setup.workdir, f"{name}.log"), setup.workdir)
    setup.cpu[name] = cpu
    if not os.path.exists(values):
        return ""
    with open(values) as handle:
        return handle.read()


def say(name, expression):
    """Control lines that append 'name = value' to the deck's values file."""
    return f"let value = {expression}\necho \"{name} = $&value\" >> {{values}}"


def code_bits(code, width):
    return [(code >> bit) & 1 for bit in range(width)]


HEAD = """\
* {title}
.include {header}
.include {netlist}
"""

# ---------------------------------------------------------------------------
# VCO tuning tables and sensitivities
# ---------------------------------------------------------------------------

# wire and next-stage loads of every oscillator deck
VCO_LOADS = """\
cw_tank_p  tank_p    0  8f
cw_tank_n  tank_n    0  8f
cw_vgate   vgate     0  8f
cw_pbias   pbias_vco 0  10f
cw_nbias   nbias_cml 0  10f
cw_vctl_i  vctl_i    0  8f
cw_vctl_p  vctl_p    0  5f
cl_i_p     i_p       0  40f
cl_i_n     i_n       0  40f
cl_q_p     q_p       0  40f
cl_q_n     q_n       0  40f
cl_ibias   ibias_cp  0  15f
cl_vclk    vclk_ref  0  10f
"""

VCO_DECK = """
.options method=trap

* bias, VCO and divider each on their own supply
vsup     vdd       0          dc {vdd}
vsupvco  vddvco    0          dc {vdd}
vsupdiv  vdddiv    0          dc {vdd}

xbias    vdd 0 ibias_cp nbias_cml pbias_bias vmid vtap_hi vtap_lo vpre vwin_lo
+        vwin_hi vgate_bias vclk_ref bias

* series sources on the VCO bias inputs, 0 V unless a point moves them
vdpbias  pbias_vco pbias_bias dc 0
vdvgate  vgate     vgate_bias dc 0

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

* control voltages through the pump nodes' own impedance
vvi      vi_src    0          dc {vctl_ref}
rvi      vi_src    vctl_i     1k
cvi      vctl_i    0          10p
vvp      vp_src    0          dc {vctl_ref}
rvp      vp_src    vctl_p     5k
cvp      vctl_p    0          1p

* wire and next-stage loads
""" + VCO_LOADS + """
.ic v(tank_p)=0.62 v(tank_n)=0.58

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(tank_p) v(tank_n)
"""

VCO_POINT = """
* point {index}
alter vsupvco dc = {vdd_vco}
alter vdpbias dc = {pbias}
alter vdvgate dc = {vgate}
alter vb0     dc = {b0}
alter vb1     dc = {b1}
alter vb2     dc = {b2}
alter vvi     dc = {vctl_i}
alter vvp     dc = {vctl_p}
tran {step} {stop} {start} {step}
wrdata {path} v(tank_p) v(tank_n)
destroy all
"""


def vco_points(setup, name, points):
    """Frequency of each point: (band, vctl_i, vctl_p, vdd_vco, dpbias, dvgate)."""
    files = [os.path.join(setup.workdir, f"{name}_{index:03d}.txt")
             for index in range(len(points))]
    for path in files:
        if os.path.exists(path):
            os.remove(path)
    text = HEAD.format(title=f"model vco points {name}", header=setup.header,
                       netlist=setup.netlist)
    text += VCO_DECK.format(vdd=setup.vdd, vctl_ref=VCTL_REF)
    for index, (point, path) in enumerate(zip(points, files)):
        band, vctl_i, vctl_p, vdd_vco, pbias, vgate = point
        bits = [setup.vdd * bit for bit in code_bits(band, 3)]
        text += VCO_POINT.format(index=index, vdd_vco=vdd_vco, pbias=pbias, vgate=vgate,
                                 b0=bits[0], b1=bits[1], b2=bits[2], vctl_i=vctl_i,
                                 vctl_p=vctl_p, step=VCO_STEP, stop=VCO_STOP,
                                 start=VCO_START, path=path)
    text += "\nquit\n.endc\n.end\n"
    run(setup, name, text)

    freqs = []
    for path in files:
        wave = read_wrdata(path, ["time", "v(tank_p)", "v(tank_n)"])
        freqs.append(diff_frequency(wave["time"], wave["v(tank_p)"], wave["v(tank_n)"],
                                    VCO_START))
    return freqs


def band_tables(setup, bands):
    points = [(band, vctl, VCTL_REF, setup.vdd, 0.0, 0.0)
              for band in bands for vctl in VCTL_GRID]
    freqs = vco_points(setup, f"vco_bands_{bands[0]}{bands[-1]}", points)
    return np.asarray(freqs).reshape(len(bands), len(VCTL_GRID))


def lock_voltage(table, target):
    """vctl_i where a falling table meets target, extrapolated past its ends."""
    grid = np.asarray(VCTL_GRID)
    table = np.asarray(table)
    if table[-1] <= target <= table[0]:
        return float(np.interp(target, table[::-1], grid[::-1]))
    index = 0 if target > table[0] else len(grid) - 2
    slope = (table[index + 1] - table[index]) / (grid[index + 1] - grid[index])
    return float(grid[index] + (target - table[index]) / slope)


def choose_band(tables, target):
    reach = [abs(lock_voltage(table, target) - VCTL_REF) for table in tables]
    return int(np.argmin(reach))


def lock_band_points(setup, band, vctl_i, step_only=False):
    """vctl_p table and the VCO's static sensitivities in the lock band."""
    points = [(band, vctl_i, vctl, setup.vdd, 0.0, 0.0) for vctl in VCTL_P_GRID]
    if step_only:
        return {"f_p": vco_points(setup, "vco_lock_band", points)}
    points += [(band, vctl_i, VCTL_REF, setup.vdd - SUPPLY_STEP, 0.0, 0.0),
               (band, vctl_i, VCTL_REF, setup.vdd + SUPPLY_STEP, 0.0, 0.0),
               (band, vctl_i, VCTL_REF, setup.vdd, -BIAS_STEP, 0.0),
               (band, vctl_i, VCTL_REF, setup.vdd, BIAS_STEP, 0.0),
               (band, vctl_i, VCTL_REF, setup.vdd, 0.0, -BIAS_STEP),
               (band, vctl_i, VCTL_REF, setup.vdd, 0.0, BIAS_STEP)]
    freqs = vco_points(setup, "vco_lock_band", points)
    count = len(VCTL_P_GRID)
    table = freqs[:count]
    low_vdd, high_vdd, low_pbias, high_pbias, low_vgate, high_vgate = freqs[count:]
    return {
        "f_p": table,
        "vdd": (high_vdd - low_vdd) / (2 * SUPPLY_STEP),
        "pbias_vco": (high_pbias - low_pbias) / (2 * BIAS_STEP),
        "vgate": (high_vgate - low_vgate) / (2 * BIAS_STEP),
    }


def lock_band_common(setup):
    """Tank common mode of the lock band's point at vctl_p = VCTL_REF, over
    the window its frequency is read in."""
    index = VCTL_P_GRID.index(VCTL_REF)
    path = os.path.join(setup.workdir, f"vco_lock_band_{index:03d}.txt")
    wave = read_wrdata(path, ["time", "v(tank_p)", "v(tank_n)"])
    time = wave["time"]
    common = 0.5 * (wave["v(tank_p)"] + wave["v(tank_n)"])
    shown = time >= VCO_START
    if np.count_nonzero(shown) < 2:
        raise MeasureError(f"{path}: no samples after {VCO_START} s")
    return float(np.trapezoid(common[shown], time[shown])
                 / (time[shown][-1] - time[shown][0]))


# ---------------------------------------------------------------------------
# Pumps, taps, loop-filter nodes and supply transfer
# ---------------------------------------------------------------------------

REFERENCES = """
* supply and references
vsup     vdd       0          dc {vdd} ac 0
xbias    vdd 0 ibias_cp nbias_cml pbias_vco vmid vtap_hi vtap_lo vpre vwin_lo
+        vwin_hi vgate vclk_ref bias
xvreg    vdd 0 vclk_ref vdd_clk vreg_clk
cw_ibias ibias_cp  0 15f
cw_vmid  vmid      0 10f
cw_thi   vtap_hi   0 10f
cw_tlo   vtap_lo   0 10f
cw_vpre  vpre      0 10f
cw_wlo   vwin_lo   0 10f
cw_whi   vwin_hi   0 10f
cw_vgate vgate     0 8f
cw_vclk  vclk_ref  0 10f

* trim code, band code and controls through 1 kOhm
{codes}
"""

CURRENT_DECK = """
* Every operating point here ends in gmin stepping, so the direct attempt
* is skipped.
.options noopiter
* steering inputs at PFD levels: each pin has a 1 kOhm pull to vdd_clk or
* ground, the other pull opened to 1 GOhm
{steering}

* both pumps with their outputs held
xcpp     vdd 0 up upb dn dnb trim4 trim3 trim2 trim1 trim0 low low
+        ibias_cp vmid vtap_hi vtap_lo held_p cp_prop
xcpi     vdd 0 up upb dn dnb trim4 trim3 trim2 trim1 trim0 low low
+        ibias_cp vpre held_i cp_int
vheldp   held_p    0          dc {vctl_ref}
vheldi   held_i    0          dc {vctl_lock}

.control
set num_threads=1
{control}
quit
.endc
.end
"""

NODE_DECK = """
.options noopiter
* idle pumps into the VCO
xcpp     vdd 0 low vdd_clk low vdd_clk trim4 trim3 trim2 trim1 trim0 cal_up cal_dn
+        ibias_cp vmid vtap_hi vtap_lo vctl_p cp_prop
xcpi     vdd 0 low vdd_clk low vdd_clk trim4 trim3 trim2 trim1 trim0 hold preset
+        ibias_cp vpre vctl_i cp_int
xvco     vdd 0 pbias_vco vgate band2 band1 band0 vctl_i vctl_p tank_p tank_n vco
xcoil    tank_p tank_n 0 coil
xdiv     vdd 0 nbias_cml tank_p tank_n i_p i_n q_p q_n cml_div2
cw_tank_p  tank_p    0  8f
cw_tank_n  tank_n    0  8f
cw_vctl_p  vctl_p    0  5f
cw_vctl_i  vctl_i    0  8f
cw_pbias   pbias_vco 0  10f
cw_nbias   nbias_cml 0  10f
cl_i_p     i_p       0  40f
cl_i_n     i_n       0  40f
cl_q_p     q_p       0  40f
cl_q_n     q_n       0  40f

* vctl_i is held at its lock voltage through 1 GOhm, far above C_int's
* impedance in the band, so the loop's own DC state is kept without a load
vlock    lock_src  0          dc {vctl_lock}
rlock    lock_src  vctl_i     1g

* test currents
iinjp    0         vctl_p     dc 0 ac 0
iinji    0         vctl_i     dc 0 ac 0

* The clock blocks draw no current at the operating point, so their mean
* draw is stood in by a DC sink for the rail's supply transfer.
iclk     vdd_clk   0          dc 0

.control
set num_threads=1
{control}
quit
.endc
.end
"""

STATES = {"idle": (0, 0), "up": (1, 0), "dn": (0, 1)}
CURRENT_CODES = [0, 1, 2, 4, 8, 16, 31]
COMPLIANCE_GRID = [0.1, 0.3, 0.45, 0.9, 1.2, 1.3, 1.35, 1.4, 1.6]
SUPERPOSITION_LIMIT = 0.05    # code 31 against the sum of its bits
SUPPLY_NODES = ("vdd_clk", "pbias_vco", "vgate", "vctl_p", "vctl_i")
CLOCK_LOADS = [0.0, 2e-3, 4e-3, 6e-3, 8e-3, 10e-3]


def _steering(up, dn):
    levels = {"up": up, "upb": 1 - up, "dn": dn, "dnb": 1 - dn}
    lines = []
    for pin, level in levels.items():
        lines.append(f"alter rh_{pin} = {'1k' if level else '1g'}")
        lines.append(f"alter rl_{pin} = {'1g' if level else '1k'}")
    return "\n".join(lines)


def _trim(code, vdd):
    return "\n".join(f"alter vtrim{bit} dc = {vdd * level}"
                     for bit, level in enumerate(code_bits(code, 5)))


def _codes(vdd, band, trim):
    levels = {f"band{bit}": level for bit, level in enumerate(code_bits(band, 3))}
    levels.update({f"trim{bit}": level for bit, level in enumerate(code_bits(trim, 5))})
    lines = []
    for name in list(levels) + ["cal_up", "cal_dn", "hold", "preset", "low"]:
        source = "v" + name.replace("_", "")
        lines.append(f"{source:<9} {name}_s   0   dc {vdd * levels.get(name, 0)}")
        lines.append(f"r{name:<8} {name}_s   {name}   1k")
    return "\n".join(lines)


def _ac_lines(prefix, nodes):
    """Control lines that write every point of the last AC sweep."""
    lines = ["let k = 0", "while k < length(frequency)",
             say(f"{prefix}_f_$&k", "real(frequency[k])")]
    for node in nodes:
        lines.append(say(f"{prefix}_re_{node}_$&k", f"real(v({node})[k])"))
        lines.append(say(f"{prefix}_im_{node}_$&k", f"imag(v({node})[k])"))
    lines += ["let k = k + 1", "end", "destroy all"]
    return "\n".join(lines)


def _sweep(values, prefix, nodes):
    """Frequencies and complex node voltages of an AC sweep from the values."""
    count = 0
    while f"{prefix}_f_{count}" in values:
        count += 1
    if count < 2:
        raise MeasureError(f"AC sweep {prefix} wrote {count} points")
    freqs = np.array([values[f"{prefix}_f_{index}"] for index in range(count)])
    nodes_out = {}
    for node in nodes:
        try:
            nodes_out[node] = np.array([complex(values[f"{prefix}_re_{node}_{index}"],
                                                values[f"{prefix}_im_{node}_{index}"])
                                        for index in range(count)])
        except KeyError as missing:
            raise MeasureError(f"AC sweep {prefix}: {missing} missing") from missing
    return freqs, nodes_out


def parse_values(text, source):
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if not match:
            raise MeasureError(f"{source}: unparsed line {line!r}")
        value = float(match.group(2))
        if not np.isfinite(value):
            raise MeasureError(f"{source}: {match.group(1)} is {match.group(2)}")
        values[match.group(1)] = value
    return values


def current_deck(setup, vctl_lock):
    """Both pumps' up and dn currents at the codes of CURRENT_CODES."""
    steering = []
    for pin in ("up", "upb", "dn", "dnb"):
        steering.append(f"rh_{pin:<4} vdd_clk   {pin:<9}  1g")
        steering.append(f"rl_{pin:<4} 0         {pin:<9}  1k")
    control = []
    for code in CURRENT_CODES:
        control.append(_trim(code, setup.vdd))
        for state, (up, dn) in STATES.items():
            control.append(_steering(up, dn))
            control.append("op")
            control.append(say(f"prop_{state}_{code}", "i(vheldp)"))
            control.append(say(f"int_{state}_{code}", "i(vheldi)"))

    # Compliance: both outputs stepped together at one code. Each operating
    # point needs gmin stepping here, a DC sweep included, so the points are
    # few and packed near the stops.
    control.append(_trim(PFD_CODE, setup.vdd))
    for state, (up, dn) in STATES.items():
        control.append(_steering(up, dn))
        for index, level in enumerate(COMPLIANCE_GRID):
            control.append(f"alter vheldp dc = {level}\nalter vheldi dc = {level}\nop")
            control.append(say(f"reach_prop_{state}_{index}", "i(vheldp)"))
            control.append(say(f"reach_int_{state}_{index}", "i(vheldi)"))
    text = HEAD.format(title="model pump currents", header=setup.header,
                       netlist=setup.netlist)
    text += REFERENCES.format(vdd=setup.vdd, codes=_codes(setup.vdd, 0, 0))
    text += CURRENT_DECK.format(steering="\n".join(steering), vctl_ref=VCTL_REF,
                                vctl_lock=vctl_lock, control="\n".join(control))
    values = parse_values(run(setup, "currents", text), "currents deck")
    names = [f"{pump}_{state}_{code}" for pump in ("prop", "int") for state in STATES
             for code in CURRENT_CODES]
    names += [f"reach_{pump}_{state}_{index}" for pump in ("prop", "int") for state in STATES
              for index in range(len(COMPLIANCE_GRID))]
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"currents deck: {missing[0]} was not printed")
    currents = pump_currents(values)
    currents["compliance"] = pump_compliance(values, {"prop": VCTL_REF, "int": vctl_lock})
    return currents


def pump_compliance(values, references):
    """Each pump's up and dn current over its output voltage, as a share of
    the current at the voltage where the code table was taken."""
    grid = np.asarray(COMPLIANCE_GRID)
    shares = {"v": list(COMPLIANCE_GRID)}
    for pump in ("prop", "int"):
        for state, sign in (("up", -1.0), ("dn", 1.0)):
            current = np.array([sign * (values[f"reach_{pump}_{state}_{index}"]
                                        - values[f"reach_{pump}_idle_{index}"])
                                for index in range(grid.size)])
            reference = float(np.interp(references[pump], grid, current))
            if reference <= 0.0:
                raise MeasureError(f"{pump} pump {state} gives {reference:.3g} A at "
                                   f"{references[pump]:.3f} V")
            shares[f"{pump}_{state}"] = np.clip(current / reference, 0.0, None).tolist()
    return shares


def pump_currents(values):
    """Up and dn current of each pump at every code, as the current at code
    0 plus the measured step of each set bit, checked at code 31.

    ngspice reads a source's current as flowing into its positive node from
    the circuit, so a pump that draws current out of the held node (up)
    makes the reading more negative and one that charges it (dn) more
    positive."""
    currents = {}
    for pump in ("prop", "int"):
        for state, sign in (("up", -1.0), ("dn", 1.0)):
            measured = {code: sign * (values[f"{pump}_{state}_{code}"]
                                      - values[f"{pump}_idle_{code}"])
                        for code in CURRENT_CODES}
            for code, current in measured.items():
                if code > 0 and current <= 0.0:
                    raise MeasureError(f"{pump} pump at code {code}: {state} moves "
                                       f"{current:.3g} A the wrong way")
            steps = [measured[1 << bit] - measured[0] for bit in range(5)]
            table = [measured[0] + sum(step for bit, step in enumerate(steps)
                                       if (code >> bit) & 1) for code in range(CODES)]
            error = table[CODES - 1] / measured[CODES - 1] - 1.0
            if abs(error) > SUPERPOSITION_LIMIT:
                raise MeasureError(f"{pump} {state} at code 31 is {measured[31]:.4g} A, "
                                   f"the sum of its bits {table[31]:.4g} A")
            currents[f"{pump}_{state}"] = [max(value, 0.0) for value in table]
            currents[f"{pump}_{state}_sum_error"] = error
    return currents


def node_deck(setup, band, vctl_lock):
    """Taps at vctl_p, R_p, the preset path, the loop-filter node elements
    and the supply transfer to the VCO's inputs."""
    control = []

    # mid tap, references, and R_p from a test current
    for index, current in enumerate((0.0, TAP_CURRENT)):
        control.append(f"alter iinjp dc = {current}\nop")
        control.append(say(f"node_p_{index}", "v(vctl_p)"))
        control.append(say(f"buffer_p_{index}", "v(xcpp.tap_out)"))
        if index == 0:
            for node in ("vmid", "vtap_hi", "vtap_lo", "vpre", "vwin_lo", "vwin_hi",
                         "vdd_clk"):
                control.append(say(f"ref_{node}", f"v({node})"))
    control.append("alter iinjp dc = 0")

    # the other taps
    for name, source in (("hi", "vcalup"), ("lo", "vcaldn")):
        control.append(f"alter {source} dc = {setup.vdd}\nop")
        control.append(say(f"tap_{name}", "v(vctl_p)"))
        control.append(f"alter {source} dc = 0")

    # preset path
    control.append(f"alter vpreset dc = {setup.vdd}")
    for index, current in enumerate((0.0, PRESET_CURRENT)):
        control.append(f"alter iinji dc = {current}\nop")
        control.append(say(f"node_i_{index}", "v(vctl_i)"))
    control.append("alter iinji dc = 0\nalter vpreset dc = 0")

    # node impedances and the supply transfer
    control.append("alter iinjp acmag = 1")
    control.append(f"ac dec 10 {NODE_LOW:.3e} {NODE_HIGH:.3e}")
    control.append(_ac_lines("zp", ["vctl_p"]))
    control.append("alter iinjp acmag = 0\nalter iinji acmag = 1")
    control.append(f"ac dec 10 {NODE_LOW:.3e} {NODE_HIGH:.3e}")
    control.append(_ac_lines("zi", ["vctl_i"]))
    control.append("alter iinji acmag = 0\nalter vsup acmag = 1")
    control.append(f"ac dec 10 {RIPPLE_LOW:.3e} {RIPPLE_HIGH:.3e}")
    control.append(_ac_lines("supply", SUPPLY_NODES))

    # clock rail under load
    for index, load in enumerate(CLOCK_LOADS):
        control.append(f"alter iclk dc = {load}\nop")
        control.append(say(f"rail_{index}", "v(vdd_clk)"))
        control.append(f"ac dec 10 {RIPPLE_LOW:.3e} {RIPPLE_HIGH:.3e}")
        control.append(_ac_lines(f"load{index}", ["vdd_clk"]))

    text = HEAD.format(title="model taps, loop-filter nodes and supply transfer",
                       header=setup.header, netlist=setup.netlist)
    text += REFERENCES.format(vdd=setup.vdd, codes=_codes(setup.vdd, band, PFD_CODE))
    text += NODE_DECK.format(vctl_lock=vctl_lock, control="\n".join(control))
    values = parse_values(run(setup, "nodes", text), "nodes deck")
    return node_figures(values)


def node_figures(values):
    names = ["node_p_0", "node_p_1", "buffer_p_0", "buffer_p_1", "node_i_0", "node_i_1",
             "tap_hi", "tap_lo", "ref_vwin_lo", "ref_vwin_hi", "ref_vdd_clk"]
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"nodes deck: {missing[0]} was not printed")

    # R_p from the drop across it under a test current
    r_p = ((values["node_p_1"] - values["node_p_0"])
           - (values["buffer_p_1"] - values["buffer_p_0"])) / TAP_CURRENT
    r_preset = (values["node_i_1"] - values["node_i_0"]) / PRESET_CURRENT
    if r_p <= 0.0 or r_preset <= 0.0:
        raise MeasureError(f"R_p {r_p:.4g} or the preset resistance {r_preset:.4g} "
                           "is not positive")

    # vctl_p: R_p plus the buffer in parallel with the node capacitance
    freqs, nodes = _sweep(values, "zp", ["vctl_p"])
    admittance = 1.0 / nodes["vctl_p"]
    low = int(np.argmin(np.abs(freqs - R_FREQ)))
    high = int(np.argmin(np.abs(freqs - C_FREQ)))
    r_total = 1.0 / admittance.real[low]
    c_p = admittance.imag[high] / (2 * np.pi * freqs[high])
    freqs_i, nodes_i = _sweep(values, "zi", ["vctl_i"])
    index = int(np.argmin(np.abs(freqs_i - INT_FREQ)))
    c_i = (1.0 / nodes_i["vctl_i"][index]).imag / (2 * np.pi * freqs_i[index])
    if r_total <= 0.0 or c_p <= 0.0 or c_i <= 0.0:
        raise MeasureError("a loop-filter node is not a resistance and capacitance")

    ripple, transfer = _sweep(values, "supply", SUPPLY_NODES)
    loads = []
    for index, load in enumerate(CLOCK_LOADS):
        if f"rail_{index}" not in values:
            raise MeasureError(f"nodes deck: rail_{index} was not printed")
        freqs, rail = _sweep(values, f"load{index}", ["vdd_clk"])
        if freqs.size != ripple.size:
            raise MeasureError(f"nodes deck: load {index} swept {freqs.size} points")
        loads.append((load, values[f"rail_{index}"], rail["vdd_clk"]))
    return {
        "r_p": r_p,
        "r_tap": max(r_total - r_p, 0.0),
        "r_total_ac": r_total,
        "c_vctl_p": c_p,
        "c_vctl_i": c_i,
        "vmid": values["node_p_0"], "vtap_hi": values["tap_hi"], "vtap_lo": values["tap_lo"],
        "vpre": values["node_i_0"],
        "vwin_lo": values["ref_vwin_lo"], "vwin_hi": values["ref_vwin_hi"],
        "r_preset": r_preset,
        "vdd_clk": values["ref_vdd_clk"],
        "ripple_freqs": ripple,
        "transfer": transfer,
        "rail_loads": loads,
    }


def loaded_rail(loads, rail_voltage):
    """Supply transfer to vdd_clk at the DC load that brings the rail to the
    voltage the clock path runs on, interpolated between the two loads that
    bracket it. Returns the transfer and the load."""
    voltages = np.array([voltage for _, voltage, _ in loads])
    if np.any(np.diff(voltages) >= 0.0):
        raise MeasureError("vdd_clk does not fall as its load rises")
    if not voltages[-1] <= rail_voltage <= voltages[0]:
        raise MeasureError(f"vdd_clk of {rail_voltage:.4f} V lies outside the loaded "
                           f"range {voltages[-1]:.4f} to {voltages[0]:.4f} V")
    index = max(int(np.nonzero(voltages >= rail_voltage)[0][-1]), 0)
    index = min(index, len(loads) - 2)
    fraction = (voltages[index] - rail_voltage) / (voltages[index] - voltages[index + 1])
    transfer = (1 - fraction) * loads[index][2] + fraction * loads[index + 1][2]
    load = (1 - fraction) * loads[index][0] + fraction * loads[index + 1][0]
    return transfer, load


def rail_line(loads, rail_voltage):
    """DC load that brings vdd_clk to rail_voltage, and the rail's output
    resistance there (V/A), from the same bracketing loads."""
    _, load = loaded_rail(loads, rail_voltage)
    currents = np.array([current for current, _, _ in loads])
    voltages = np.array([voltage for _, voltage, _ in loads])
    index = min(int(np.searchsorted(currents, load, side="right")) - 1, len(loads) - 2)
    index = max(index, 0)
    resistance = (voltages[index] - voltages[index + 1]) / (currents[index + 1] - currents[index])
    return load, float(resistance)


# ---------------------------------------------------------------------------
# Phase detector behind ref_buf
# ---------------------------------------------------------------------------

PFD_DECK = """
.options method=trap klu

vsup     vdd       0          dc {vdd}
xbias    vdd 0 ibias_cp nbias_cml pbias_vco vmid vtap_hi vtap_lo vpre vwin_lo
+        vwin_hi vgate vclk_ref bias
xvreg    vdd 0 vclk_ref vdd_clk vreg_clk
cw_ibias ibias_cp  0 15f
cw_vclk  vclk_ref  0 10f

* mean draw of the clock buffers and dividers, which sets the rail the
* PFD and the pump drivers run on
iclk     vdd_clk   0          dc {clock_load:.6e}

* reference and feedback pads through 50 Ohm
vref     ref_s     0          pwl({ref_wave})
vfb      fb_s      0          pwl({fb_wave})
rref     ref_s     ref_in     50
rfb      fb_s      fb_in      50

* The feedback edge enters through a second ref_buf, so the offsets set at
* the sources reach the PFD pins with equal edges.
xrbuf    vdd_clk 0 ref_in ref ref_buf
xfbuf    vdd_clk 0 fb_in fb ref_buf
ren      vdd_clk   en         1k
xpfd     vdd_clk 0 ref fb en up upb dn dnb pfd
cw_ref   ref       0          10f
cw_fb    fb        0          10f
cw_up    up        0          6f
cw_upb   upb       0          6f
cw_dn    dn        0          6f
cw_dnb   dnb       0          6f

* both pumps as the load, outputs held
{codes}
vlow     low       0          dc 0
xcpp     vdd 0 up upb dn dnb trim4 trim3 trim2 trim1 trim0 low low
+        ibias_cp vmid vtap_hi vtap_lo held_p cp_prop
xcpi     vdd 0 up upb dn dnb trim4 trim3 trim2 trim1 trim0 low low
+        ibias_cp vpre held_i cp_int
vheldp   held_p    0          dc {held_p:.6f}
vheldi   held_i    0          dc {vctl_ref}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(ref_in) v(ref) v(fb) v(up) v(dn) v(vdd_clk) i(vheldp) i(vheldi)
tran {step} {stop:.6e} 0 {largest}
wrdata {data} v(ref_in) v(ref) v(fb) v(up) v(dn) v(vdd_clk) i(vheldp) i(vheldi)
quit
.endc
.end
"""


def _pulses(starts, high, width, edge):
    points = [(0.0, 0.0)]
    for start in starts:
        points += [(start, 0.0), (start + edge, high), (start + width, high),
                   (start + width + edge, 0.0)]
    return " ".join(f"{time:.6e} {level:.4f}" for time, level in points)


def pfd_deck(setup, clock_load, tap_level):
    """PFD and pump charge over the offsets, with vctl_p held at the tap
    level, so that no tap current through R_p adds to the pump's charge."""
    period = 1.0 / F_REF
    first = 2e-9
    starts = [first + index * period for index in range(len(PFD_OFFSETS))]
    ref_wave = _pulses(starts, setup.vdd, period / 2, PFD_EDGE)
    fb_wave = _pulses([start + offset for start, offset in zip(starts, PFD_OFFSETS)],
                      setup.vdd, period / 2, PFD_EDGE)
    codes = []
    for bit, level in enumerate(code_bits(PFD_CODE, 5)):
        codes.append(f"vtrim{bit}   trim{bit}_s 0 dc {setup.vdd * level}")
        codes.append(f"rtrim{bit}   trim{bit}_s trim{bit} 1k")
    data = os.path.join(setup.workdir, "pfd.txt")
    stop = starts[-1] + period
    text = HEAD.format(title="model phase detector gain and overlap", header=setup.header,
                       netlist=setup.netlist)
    text += PFD_DECK.format(vdd=setup.vdd, clock_load=clock_load, ref_wave=ref_wave,
                            fb_wave=fb_wave,
                            codes="\n".join(codes), vctl_ref=VCTL_REF, held_p=tap_level,
                            step=PFD_STEP,
                            largest=PFD_LARGEST, stop=stop, data=data)
    run(setup, "pfd", text)
    names = ["time", "v(ref_in)", "v(ref)", "v(fb)", "v(up)", "v(dn)", "v(vdd_clk)",
             "i(vheldp)", "i(vheldi)"]
    return pfd_figures(read_wrdata(data, names), starts, setup.vdd)


def pfd_figures(wave, starts, vdd):
    """Up and dn widths, the reset overlap, and the gain at the locked
    offset as the slope of up-minus-dn width and of the proportional pump's
    charge over the offset at the PFD pins. The locked offset is where the
    integral pump's charge a cycle crosses zero. The first cycle only
    starts the deck and is left out."""
    time = wave["time"]
    level = 0.5 * float(np.mean(wave["v(vdd_clk)"]))
    ref = crossings(time, wave["v(ref)"], level)
    fb = crossings(time, wave["v(fb)"], level)
    pad = crossings(time, wave["v(ref_in)"], 0.5 * vdd)
    up_rise = crossings(time, wave["v(up)"], level, "rise")
    up_fall = crossings(time, wave["v(up)"], level, "fall")
    dn_rise = crossings(time, wave["v(dn)"], level, "rise")
    dn_fall = crossings(time, wave["v(dn)"], level, "fall")

    period = 1.0 / F_REF
    offsets, widths, prop, integral, overlaps, buffer = [], [], [], [], [], []
    for start in starts[1:]:
        window = (start - 0.3 * period, start + 0.7 * period)

        def one(edges, label):
            inside = edges[(edges > window[0]) & (edges < window[1])]
            if inside.size != 1:
                raise MeasureError(f"PFD deck: {inside.size} {label} edges in the cycle "
                                   f"at {start * 1e9:.2f} ns")
            return float(inside[0])

        t_ref, t_fb = one(ref, "ref"), one(fb, "fb")
        up_width = one(up_fall, "up falling") - one(up_rise, "up rising")
        dn_width = one(dn_fall, "dn falling") - one(dn_rise, "dn rising")
        offsets.append(t_fb - t_ref)
        widths.append(up_width - dn_width)
        overlaps.append(min(up_width, dn_width))
        buffer.append(t_ref - one(pad, "pad"))
        inside = (time > window[0]) & (time < window[1])
        prop.append(float(np.trapezoid(wave["i(vheldp)"][inside], time[inside])))
        integral.append(float(np.trapezoid(wave["i(vheldi)"][inside], time[inside])))

    order = np.argsort(offsets)
    offsets = np.asarray(offsets)[order]
    widths, prop = np.asarray(widths)[order], np.asarray(prop)[order]
    integral, overlaps = np.asarray(integral)[order], np.asarray(overlaps)[order]
    if np.unique(np.round(offsets * 1e12)).size < FIT_POINTS:
        raise MeasureError("PFD deck: too few distinct offsets")

    # locked offset, then the gain over the offsets nearest it
    sign = np.sign(integral)
    change = np.nonzero(sign[:-1] * sign[1:] < 0)[0]
    if change.size:
        index = int(change[0])
        fraction = integral[index] / (integral[index] - integral[index + 1])
        locked = offsets[index] + fraction * (offsets[index + 1] - offsets[index])
    else:
        locked = offsets[int(np.argmin(np.abs(integral)))]
    nearest = np.argsort(np.abs(offsets - locked))[:FIT_POINTS]
    if np.ptp(offsets[nearest]) < 5e-12:
        raise MeasureError("PFD deck: the offsets nearest the lock point coincide")
    chord = np.abs(offsets) <= CHORD_SPAN
    zero = np.abs(offsets) < 2e-12
    if not np.any(zero):
        raise MeasureError("PFD deck: no cycle at zero offset")
    return {
        "width_gain": float(np.polyfit(offsets[nearest], widths[nearest], 1)[0]),
        "charge_slope": float(np.polyfit(offsets[nearest], prop[nearest], 1)[0]),
        "chord_slope": float((prop[chord][-1] - prop[chord][0])
                             / (offsets[chord][-1] - offsets[chord][0])),
        "charge_pairs": [[size, 0.5 * float(np.interp(size, offsets, prop)
                                            - np.interp(-size, offsets, prop))]
                         for size in TRANSFER
                         if -size >= offsets[0] and size <= offsets[-1]],
        "locked_offset": float(locked),
        "even_charge_p": float(np.mean(prop[zero])),
        "even_charge_i": float(np.mean(integral[zero])),
        "overlap": float(np.mean(overlaps[zero])),
        "ref_buf": float(np.mean(buffer)),
        "offsets": offsets.tolist(),
    }


# ---------------------------------------------------------------------------
# Clock path delays on the whole core
# ---------------------------------------------------------------------------

PATH_DECK = """
.include {core}

* A 1 TOhm shunt on every node and a set state of the CML divider let the
* operating point converge.
.options method=trap rshunt=1e12 klu

vsupply  vdd       0          dc {vdd}
vref     ref_s     0          pulse(0 {vdd} 1n {edge} {edge} {half} {period})
rref     ref_s     ref_in     50

{codes}

xcore    vdd 0 ref_in band2 band1 band0 trim4 trim3 trim2 trim1 trim0
+        pfd_en int_hold int_preset cal_up cal_dn
+        wck_p wck_n dqs_p dqs_n ref_div2 fb_div2 vi_low vi_high pll_core

* next-stage loads
cwck_p   wck_p     0          50f
cwck_n   wck_n     0          50f
cdqs_p   dqs_p     0          50f
cdqs_n   dqs_n     0          50f
crdiv2   ref_div2  0          20f
cfdiv2   fb_div2   0          20f
cvilow   vi_low    0          20f
cvihigh  vi_high   0          20f

.ic v(xcore.tank_p)={tank_p:.4f} v(xcore.tank_n)={tank_n:.4f}
+   v(xcore.i_p)={cml_low:.3f} v(xcore.i_n)={cml_high:.3f} v(xcore.q_p)={cml_high:.3f} v(xcore.q_n)={cml_low:.3f}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save {vectors}
tran {step} {stop:.6e} 0 {step}
wrdata {data} {vectors}
quit
.endc
.end
"""

PATH_VECTORS = ["v(xcore.tank_p)", "v(xcore.tank_n)", "v(xcore.i_p)", "v(xcore.i_n)",
                "v(xcore.fbclk)", "v(xcore.fb)", "v(wck_p)", "v(wck_n)", "v(ref_in)",
                "v(xcore.ref)", "v(xcore.vdd_clk)"]


def path_run(setup, name, vdd, band):
    controls = {"int_preset": 1, "int_hold": 0, "cal_up": 0, "cal_dn": 0, "pfd_en": 0}
    controls.update({f"band{bit}": level for bit, level in enumerate(code_bits(band, 3))})
    controls.update({f"trim{bit}": level for bit, level in enumerate(code_bits(PFD_CODE, 5))})
    codes = []
    for pin, level in controls.items():
        codes.append(f"v{pin:<11} {pin}_s 0 dc {vdd * level}")
        codes.append(f"r{pin:<11} {pin}_s {pin} 1k")
    data = os.path.join(setup.workdir, f"{name}.txt")
    period = 1.0 / F_REF
    stop = (np.floor(PATH_STOP / PATH_STEP) + 0.5) * PATH_STEP
    text = HEAD.format(title=f"model clock path delays at {vdd:.3f} V", header=setup.header,
                       netlist=setup.netlist)
    text += PATH_DECK.format(core=CORE, vdd=vdd, edge=PFD_EDGE,
                             half=period / 2 - PFD_EDGE, period=period,
                             codes="\n".join(codes), tank_p=TANK_COMMON + TANK_KICK,
                             tank_n=TANK_COMMON - TANK_KICK, cml_low=vdd - 0.5, cml_high=vdd,
                             vectors=" ".join(PATH_VECTORS), step=PATH_STEP, stop=stop,
                             data=data)
    run(setup, name, text)
    return path_delays(read_wrdata(data, ["time"] + PATH_VECTORS), vdd)


CORE = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                    "spice", "pll_core.sp")


def latest_before(events, edges):
    """For each edge, the latest event strictly before it."""
    index = np.searchsorted(events, edges) - 1
    if np.any(index < 0):
        raise MeasureError("an edge has no earlier event")
    return events[index]


def path_delays(wave, vdd):
    """Mean delay of each clock-path segment after PATH_SETTLE. The feedback
    divider segment runs from fbclk to fb at the PFD, so it holds tspc_div12
    and the ref_buf behind it."""
    time = wave["time"]
    late = time >= PATH_SETTLE
    rail = float(np.mean(wave["v(xcore.vdd_clk)"][late]))
    level = 0.5 * rail
    tank = crossings(time, wave["v(xcore.tank_p)"] - wave["v(xcore.tank_n)"], 0.0, "both")
    divided = crossings(time, wave["v(xcore.i_p)"] - wave["v(xcore.i_n)"], 0.0, "rise")
    fbclk = crossings(time, wave["v(xcore.fbclk)"], level, "rise")
    fb = crossings(time, wave["v(xcore.fb)"], level, "rise")
    wck = crossings(time, wave["v(wck_p)"] - wave["v(wck_n)"], 0.0, "rise")
    pad = crossings(time, wave["v(ref_in)"], 0.5 * vdd, "rise")
    ref = crossings(time, wave["v(xcore.ref)"], level, "rise")

    def settled(edges, label, least):
        edges = edges[edges >= PATH_SETTLE]
        if edges.size < least:
            raise MeasureError(f"path run at {vdd:.3f} V: {edges.size} {label} edges "
                               f"after {PATH_SETTLE * 1e9:.0f} ns, need {least}")
        return edges

    divided_late = settled(divided, "divided clock", 8)
    fb_late = settled(fb, "fb", 2)
    ref_late = settled(ref, "ref", 1)
    fbclk_late = settled(fbclk, "fbclk", 8)
    wck_late = settled(wck, "wck", 8)
    periods = np.diff(fb_late)
    ratio = float(np.mean(periods) * diff_frequency(time[late],
                                                    wave["v(xcore.tank_p)"][late],
                                                    wave["v(xcore.tank_n)"][late]))
    if abs(ratio - DIVIDE) > 0.5:
        raise MeasureError(f"path run at {vdd:.3f} V: fb divides the VCO by {ratio:.2f}, "
                           f"not {DIVIDE}")
    return {
        "vdd_clk": rail,
        "cml_div2": float(np.mean(divided_late - latest_before(tank, divided_late))),
        "fb_buffer": float(np.mean(fbclk_late - latest_before(divided, fbclk_late))),
        "out_buffer": float(np.mean(wck_late - latest_before(divided, wck_late))),
        "fb_divider": float(np.mean(fb_late - latest_before(fbclk, fb_late))),
        "ref_buf": float(np.mean(ref_late - latest_before(pad, ref_late))),
        "ratio": ratio,
    }


def path_sensitivity(low, high):
    """Delays at nominal supply and their change per volt of vdd, from the
    path runs PATH_DELTA either side."""
    names = ("cml_div2", "fb_buffer", "out_buffer", "fb_divider", "ref_buf", "vdd_clk")
    return {
        "delay": {name: 0.5 * (low[name] + high[name]) for name in names},
        "per_volt": {name: (high[name] - low[name]) / (2 * PATH_DELTA) for name in names},
    }
