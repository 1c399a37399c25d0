# ---------------------------------------------------------------------------
# loop_noise.py : .noise decks for the loop's noise sources
# ---------------------------------------------------------------------------

import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import characterise  # noqa: E402
from measure import MeasureError, crossings, read_wrdata  # noqa: E402

NOISE_LOW      = 1e3
NOISE_HIGH     = 1e10
NOISE_DECADE   = 10
STATES         = {"idle": (0, 0), "up": (1, 0), "dn": (0, 1), "both": (1, 1)}
PUMPS          = {"prop": "sense_p", "int": "sense_i"}
TRIP_COARSE    = 0.01         # ref_buf input sweeps for its switching point (V)
TRIP_STEP      = 0.0002
GATE_LOAD      = 20e-15
CML_COMMON     = 1.4          # the buffer's input is AC-coupled, so any level serves
SUM_LIMIT      = 0.05         # device sum against the total spectrum
BOLTZMANN      = 1.380649e-23

# The vmid switch carries no current at lock, and at some corners ngspice
# returns NaN for its channel noise and leaves it out of the total. It is
# then stood in by 4kT/g_ds in series with vmid, carried by the measured
# transfer from a voltage in series with the vmid pin.
TAP_SWITCH     = "xcpp.xsmd.msky130_fd_pr__nfet_03v3_nvt"

# Device groups of the idle proportional pump, by instance path. Every other
# device of cp_prop counts as tap buffer.
GROUPS = (("rp", re.compile(r"^xcpp\.xrp\.")),
          ("vmid", re.compile(r"^x(bias|vreg)\.")),
          ("tap_buffer", re.compile(r"^xcpp\.")))

# Parts of a device's noise that ngspice lists beside the device total.
PART = re.compile(r"(_1overf|_thermal|\.1overf|\.id|\.igb|\.igd|\.igs|\.rbdb|\.rbpb|"
                  r"\.rbpd|\.rbps|\.rbsb|\.rd|\.rg|\.rs)$")


# ---------------------------------------------------------------------------
# Pump and node deck
# ---------------------------------------------------------------------------

PUMP_DECK = """
.options noopiter
* steering inputs, each pin pulled to vdd_clk or ground through 1 kOhm
{steering}

* both pumps at the lock point with their outputs held, and the currents
* in the holding sources read as voltages
xcpp     vdd 0 up upb dn dnb trim4 trim3 trim2 trim1 trim0 cal_up cal_dn
+        ibias_cp vmid_p vtap_hi vtap_lo held_p cp_prop
xcpi     vdd 0 up upb dn dnb trim4 trim3 trim2 trim1 trim0 hold preset
+        ibias_cp vpre held_i cp_int
vmidser  vmid      vmid_p     dc 0 ac 0
vheldp   held_p    0          dc {vctl_p:.6f}
vheldi   held_i    0          dc {vctl_i:.6f}
hsensep  sense_p   0          vheldp 1
hsensei  sense_i   0          vheldi 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=8
{control}
quit
.endc
.end
"""

FLOOR_DECK = """
.options noopiter
* ref_buf held at its switching point, cml2cmos self-biased at its own
vrbin    rb_in     0          dc 0.7 ac 1
xrb      vdd_clk 0 rb_in rb_out ref_buf
crb      rb_out    0          {load:.3e}
vcbp     cb_inp    0          dc {common} ac 1
vcbn     cb_inn    0          dc {common}
xcb      vdd_clk 0 cb_inp cb_inn cb_outp cb_outn cml2cmos
ccbp     cb_outp   0          {load:.3e}
ccbn     cb_outn   0          {load:.3e}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=8
dc vrbin 0.2 {top:.4f} {coarse}
let half = v(vdd_clk)[0] / 2
meas dc near when v(rb_out)=half
let low = near - {coarse}
let high = near + {coarse}
dc vrbin $&low $&high {step}
let half = v(vdd_clk)[0] / 2
meas dc trip when v(rb_out)=half
{say_trip}
{say_half}
alter vrbin dc = $&trip
noise v(rb_out) vrbin dec {decade} {low:.3e} {high:.3e}
setplot previous
wrdata {ref_buf} frequency inoise_spectrum onoise_spectrum
noise v(cb_outp) vcbp dec {decade} {low:.3e} {high:.3e}
setplot previous
wrdata {cml2cmos} frequency inoise_spectrum onoise_spectrum
quit
.endc
.end
"""


def _sweep_line(output):
    return f"noise v({output}) vsup dec {NOISE_DECADE} {NOISE_LOW:.3e} {NOISE_HIGH:.3e}"


def pump_deck(setup, band, trim, vctl_i, vctl_p):
    """Output current noise of both pumps in each steering state and the
    idle proportional node's noise by device, as spectra (A/sqrt(Hz))."""
    steering = []
    for pin in ("up", "upb", "dn", "dnb"):
        steering.append(f"rh_{pin:<4} vdd_clk   {pin:<9}  1g")
        steering.append(f"rl_{pin:<4} 0         {pin:<9}  1k")
    transfer = os.path.join(setup.workdir, "noise_vmid_transfer.txt")
    if os.path.exists(transfer):
        os.remove(transfer)
    control = [characterise._steering(0, 0), "op",
               characterise.say("switch_gds", f"@m.{TAP_SWITCH}[gds]"),
               "alter vmidser acmag = 1",
               f"ac dec {NOISE_DECADE} {NOISE_LOW:.3e} {NOISE_HIGH:.3e}",
               "let transfer = mag(v(sense_p))",
               f"wrdata {transfer} transfer",
               "alter vmidser acmag = 0"]
    files = {}
    for state, (up, dn) in STATES.items():
        control.append(characterise._steering(up, dn))
        for pump, output in PUMPS.items():
            detail = pump == "prop" and state == "idle"
            path = os.path.join(setup.workdir, f"noise_{pump}_{state}.txt")
            if os.path.exists(path):
                os.remove(path)
            files[(pump, state)] = path
            control.append(_sweep_line(output) + (" 1" if detail else ""))
            control.append("setplot previous")
            control.append(f"wrdata {path} " + ("all" if detail else
                                                "frequency onoise_spectrum"))
    text = characterise.HEAD.format(title="model pump and node noise", header=setup.header,
                                    netlist=setup.netlist)
    text += characterise.REFERENCES.format(vdd=setup.vdd,
                                           codes=characterise._codes(setup.vdd, band, trim))
    text += PUMP_DECK.format(steering="\n".join(steering), vctl_p=vctl_p, vctl_i=vctl_i,
                             control="\n".join(control))
    values = characterise.parse_values(characterise.run(setup, "noise_pumps", text),
                                       "pump noise deck")
    if not values.get("switch_gds", 0.0) > 0.0:
        raise MeasureError("pump noise deck: no g_ds of the vmid switch")

    spectra = {key: read_noise(path) for key, path in files.items()}
    freqs = spectra[("prop", "idle")]["frequency"]
    result = {"frequency": freqs}
    for key, table in spectra.items():
        if table["frequency"].size != freqs.size or np.any(table["frequency"] != freqs):
            raise MeasureError(f"noise deck: {key[0]} {key[1]} has its own frequencies")
        if not np.all(np.isfinite(table["onoise_spectrum"])):
            raise MeasureError(f"noise deck: {key[0]} {key[1]} total is not finite")
        result[key] = table["onoise_spectrum"]
    gain = read_wrdata(transfer, ["frequency", "transfer"])
    if gain["frequency"].size != freqs.size:
        raise MeasureError("noise deck: the vmid transfer has its own frequencies")
    switch = (np.sqrt(4.0 * BOLTZMANN * kelvin(setup.header) / values["switch_gds"])
              * gain["transfer"])
    result["idle_groups"] = device_groups(spectra[("prop", "idle")], {TAP_SWITCH: switch})
    return result


def kelvin(header):
    """Temperature of the corner from its header's .temp line (K)."""
    with open(header) as handle:
        for line in handle:
            match = re.match(r"^\s*\.temp\s+([-+0-9.eE]+)\s*$", line, re.IGNORECASE)
            if match:
                return float(match.group(1)) + 273.15
    raise MeasureError(f"{header}: no .temp line")


def read_noise(path):
    """Columns of a wrdata file of one noise plot by vector name."""
    if not os.path.exists(path):
        raise MeasureError(f"noise deck wrote no {os.path.basename(path)}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: {len(lines)} lines")
    names = lines[0]
    try:
        data = np.array([[float(value) for value in line] for line in lines[1:]])
    except ValueError as failure:
        raise MeasureError(f"{path}: {failure}") from failure
    if data.shape[1] != len(names):
        raise MeasureError(f"{path}: {data.shape[1]} columns under {len(names)} names")
    # A device's own vector may be NaN, which device_groups deals with.
    if np.any(data[:, 1:] < 0.0) or not np.all(np.isfinite(data[:, 0])):
        raise MeasureError(f"{path}: a density is negative or a frequency not finite")
    table = {}
    for index, name in enumerate(names):
        table.setdefault(name, data[:, index])
    for name in ("frequency", "onoise_spectrum"):
        if name not in table:
            raise MeasureError(f"{path}: no {name} column")
    if not np.all(np.isfinite(table["onoise_spectrum"])):
        raise MeasureError(f"{path}: the total density is not finite")
    if np.any(np.diff(table["frequency"]) <= 0.0):
        raise MeasureError(f"{path}: frequencies do not rise")
    return table


def device_groups(table, stand_ins=None):
    """Power sum of each device group's output spectrum (V/sqrt(Hz)), the
    groups named in GROUPS and the rest as 'other'. A device whose noise
    ngspice gave as NaN is rebuilt from its finite parts and its stand-in,
    and fails without one. The groups must add up to the total spectrum
    and the stand-ins."""
    stand_ins = stand_ins or {}
    power = {name: np.zeros_like(table["frequency"]) for name, _ in GROUPS}
    power["other"] = np.zeros_like(table["frequency"])
    added = np.zeros_like(table["frequency"])
    for name, values in table.items():
        if not name.startswith("onoise") or name == "onoise_spectrum" or PART.search(name):
            continue
        device = re.sub(r"^onoise[._][a-z]\.?", "", name)
        if not np.all(np.isfinite(values)):
            if device not in stand_ins:
                raise MeasureError(f"noise deck: ngspice gave no noise for {device}")
            parts = [part for key, part in table.items()
                     if key.startswith(name) and key != name and PART.search(key)
                     and np.all(np.isfinite(part))]
            values = np.sqrt(sum(part ** 2 for part in parts) + stand_ins[device] ** 2)
            added = added + stand_ins[device] ** 2
        group = next((label for label, pattern in GROUPS if pattern.search(device)), "other")
        power[group] = power[group] + values ** 2
    total = table["onoise_spectrum"] ** 2 + added
    summed = sum(power.values())
    if np.any(np.abs(summed - total) > SUM_LIMIT * total):
        raise MeasureError("noise deck: the device spectra do not add up to the total")
    return {name: np.sqrt(value) for name, value in power.items()}


# ---------------------------------------------------------------------------
# Buffer floors
# ---------------------------------------------------------------------------

def floor_deck(setup):
    """Input-referred noise and gain of ref_buf at its switching point and
    of cml2cmos at its self-biased point."""
    files = {name: os.path.join(setup.workdir, f"noise_{name}.txt")
             for name in ("ref_buf", "cml2cmos")}
    for path in files.values():
        if os.path.exists(path):
            os.remove(path)
    text = characterise.HEAD.format(title="model buffer noise at the switching point",
                                    header=setup.header, netlist=setup.netlist)
    text += characterise.REFERENCES.format(vdd=setup.vdd,
                                           codes=characterise._codes(setup.vdd, 0, 0))
    text += FLOOR_DECK.format(load=GATE_LOAD, common=CML_COMMON, top=setup.vdd,
                              coarse=TRIP_COARSE, step=TRIP_STEP, decade=NOISE_DECADE,
                              low=NOISE_LOW, high=NOISE_HIGH, ref_buf=files["ref_buf"],
                              cml2cmos=files["cml2cmos"],
                              say_trip=characterise.say("trip", "trip"),
                              say_half=characterise.say("half", "half"))
    values = characterise.parse_values(characterise.run(setup, "noise_floor", text),
                                       "noise floor deck")
    for name in ("trip", "half"):
        if name not in values:
            raise MeasureError(f"noise floor deck: {name} was not printed")
    result = {name: read_noise(path) for name, path in files.items()}
    result["trip"] = values["trip"]
    return result


def edge_slope(time, wave, level, start):
    """Mean slope (V/s) of the rising crossings of level after start."""
    edges = crossings(time, wave, level, "rise")
    edges = edges[edges >= start]
    if edges.size < 2:
        raise MeasureError(f"{edges.size} rising edges to take a slope from")
    slopes = []
    for edge in edges:
        index = int(np.searchsorted(time, edge))
        if index < 1 or index >= time.size:
            continue
        slopes.append((wave[index] - wave[index - 1]) / (time[index] - time[index - 1]))
    slope = float(np.mean(slopes))
    if not slope > 0.0:
        raise MeasureError("an edge slope is not positive")
    return slope


def path_slopes(waves, trip):
    """Input edge slopes of the clock-path gates from the path run's
    waveform: the reference pad at ref_buf's switching point, one side of
    the divider's I output at the cml2cmos inputs, and ref at mid-rail,
    which drives the PFD and stands in for the tspc_div12 output."""
    time = waves["time"]
    start = characterise.PATH_SETTLE
    rail = float(np.mean(waves["v(xcore.vdd_clk)"][time >= start]))
    divided = waves["v(xcore.i_p)"] - waves["v(xcore.i_n)"]
    return {
        "ref_pad": edge_slope(time, waves["v(ref_in)"], trip, start),
        "cml": 0.5 * edge_slope(time, divided, 0.0, start),
        "ref": edge_slope(time, waves["v(xcore.ref)"], 0.5 * rail, start),
    }
