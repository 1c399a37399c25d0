#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# pll.py : closed-loop lock bench of the dilcpll core
# ---------------------------------------------------------------------------

import argparse
import csv
import json
import os
import resource
import subprocess
import sys

import numpy as np

BENCHES = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(BENCHES)
sys.path.insert(0, BENCHES)
sys.path.insert(1, ROOT)
from measure import (MeasureError, average_power, crossings,  # noqa: E402
                     diff_frequency, edge_errors, judge_lock, ngspice_failed,
                     read_wrdata, step_agreement)
from simulate import SPICEINIT, run_ngspice  # noqa: E402

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

F_REF          = 200e6
T_REF          = 1.0 / F_REF
DIVIDE         = 24
F_TARGET       = F_REF * DIVIDE

VCTL_MID       = 0.9
VCTL_LOW       = 0.45
VCTL_HIGH      = 1.35
BANDS          = 8
KP_LOW         = 0.8
KP_HIGH        = 1.0

UNIT_CURRENT   = 28e-6        # proportional pump current per trim step (A)
TARGET_GAIN    = 500e-6 * 200e6   # I_p times |K_p| (A Hz/V)
CODE_MIN       = 8
CODE_MAX       = 31

# A dead integral path leaves about 90 ps of static error from this start,
# which fails lock_ok, so the offset must stay.
START_OFFSET   = 0.030        # vctl_i preset above its lock value (V)
TANK_KICK      = 0.02         # .ic imbalance either side of TANK_COMMON
# The tank starts at the common mode it keeps while oscillating. Started at
# 0.75 V, the step coupled into the AC-coupled varactor gates and vgate and
# took microseconds to bleed off, so the loop tracked a drifting oscillator.
TANK_COMMON    = 0.61

PREROLL        = 20e-9        # PFD held off while the VCO and dividers start
INITIAL_ERROR  = 200e-12      # ref edge ahead of the fb edge at enable
TIME_STEP      = 4e-12        # about 50 points a cycle at 4.8 GHz
PRESET_STEPS   = 3            # whole-core pre-rolls that may set the preset
FREQ_TOLERANCE = 0.5e6        # start frequency against the intended one (Hz)
PRESET_HOLD    = 1e-3         # vctl_i at pfd_en against its preset (V)
LOCK_CYCLES    = 50
SETTLE_CYCLES  = 100
MAX_CYCLES     = 200          # 1.0 us, what the CPU budget of CI allows
PIECE          = 200e-9       # run length between two judgements
POWER_WINDOW   = 200e-9
VCO_WINDOW     = 100e-9
EDGE           = 50e-12       # 10 to 90 % of the reference and enable

VECTORS = ["v(xcore.ref)", "v(xcore.fb)", "v(xcore.vctl_i)", "v(xcore.vctl_p)",
           "v(xcore.tank_p)", "v(xcore.tank_n)", "v(xcore.vdd_clk)", "v(xcore.vgate)",
           "i(vsupply)", "v(xcore.up)", "v(xcore.dn)", "v(xcore.xvco.gi_p)",
           "v(xcore.xcpi.dummy)", "v(xcore.vmid)"]
JUDGED = ["v(xcore.ref)", "v(xcore.fb)", "v(xcore.tank_p)", "v(xcore.tank_n)",
          "v(xcore.vdd_clk)", "v(xcore.vctl_i)"]

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

DECK = """\
* dilcpll closed loop {tag}
.include {header}
.include {netlist}
.include {core}

* A 1 TOhm shunt on every node and a set state of the CML divider let the
* operating point converge in gmin stepping. Without them it fell back to a
* pseudo-transient that ran for over ten minutes at ff.
.options method=trap rshunt=1e12 klu

* supply
vsupply  vdd       0          dc {{vdd}}

* 200 MHz reference through 50 Ohm, 50 ps edges
* The clock and enable are smooth B sources because the breakpoints of pulse
* and pwl sources let ngspice take a vanishing step and fail the deck. The
* reference is held low for its first nanosecond, so the operating point
* never finds it at mid-rail, where the dividers have no stable solution.
bref     ref_src   0          v = {{vdd}}*(0.5 + 0.5*tanh({sharpness:.4f}*sin(2*pi*{frequency:.6e}*(time - {ref_delay:.6e}))))
+                             *(0.5 + 0.5*tanh((time - 1e-9)/{enable_edge:.3e}))
rref     ref_src   ref_in     50

* static codes through 1 kOhm
{codes}

* PFD held off during the pre-roll
ben      en_src    0          v = {{vdd}}*(0.5 + 0.5*tanh((time - {enable:.6e})/{enable_edge:.3e}))
ren      en_src    pfd_en     1k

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

* preset voltages and the tank kick; the operating point settles the rest
.ic v(xcore.vctl_p)={vctl_p:.6f} v(xcore.vctl_i)={vctl_i:.6f}
+   v(xcore.tank_p)={tank_p:.4f} v(xcore.tank_n)={tank_n:.4f}
+   v(xcore.i_p)={cml_low:.3f} v(xcore.i_n)={cml_high:.3f} v(xcore.q_p)={cml_high:.3f} v(xcore.q_n)={cml_low:.3f}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save {vectors}
{commands}.endc
.end
"""

BATCH = """tran {step} {stop:.6e} 0 {step}
wrdata {data} {vectors}
quit
"""


def code_sources(band, trim, hold=0):
    lines = []
    bits = [("band", index, (band >> index) & 1) for index in (2, 1, 0)]
    bits += [("trim", index, (trim >> index) & 1) for index in (4, 3, 2, 1, 0)]
    controls = [("int_hold", hold), ("int_preset", 0), ("cal_up", 0), ("cal_dn", 0)]
    for name, value in [(f"{kind}{index}", bit) for kind, index, bit in bits] + controls:
        level = "{vdd}" if value else "0"
        source = name + "_src"
        lines.append(f"v{name:<11} {source:<14} 0           dc {level}")
        lines.append(f"r{name:<11} {source:<14} {name:<11} 1k")
    return "\n".join(lines)


def write_deck(path, tag, setup, ref_delay, enable, stop=None, data=None):
    """A batch deck with stop and data, else a deck for piped commands."""
    commands = "" if stop is None else BATCH.format(
        step=TIME_STEP, stop=stop, data=data, vectors=" ".join(VECTORS))
    text = DECK.format(
        tag=tag, header=setup["header"], netlist=setup["netlist"],
        core=os.path.join(ROOT, "spice", "pll_core.sp"),
        ref_delay=ref_delay, frequency=F_REF,
        sharpness=np.arctanh(0.8) / (np.pi * F_REF * EDGE),
        codes=code_sources(setup["band"], setup["trim"], setup.get("hold", 0)),
        enable=enable, enable_edge=EDGE / 2,
        vctl_p=VCTL_MID, vctl_i=setup["vctl_i_start"],
        tank_p=TANK_COMMON + TANK_KICK, tank_n=TANK_COMMON - TANK_KICK,
        cml_high=setup["vdd"], cml_low=setup["vdd"] - 0.5,
        vectors=" ".join(VECTORS), commands=commands)
    with open(path, "w") as handle:
        handle.write(text)


# ---------------------------------------------------------------------------
# Preset from the VCO tuning at this corner
# ---------------------------------------------------------------------------

def crossing_voltage(vctl, freq):
    """vctl_i where a falling tuning curve meets F_TARGET, extrapolated
    from the end segments when the band misses it."""
    order = np.argsort(vctl)
    vctl = np.asarray(vctl, dtype=float)[order]
    freq = np.asarray(freq, dtype=float)[order]
    for index in range(len(vctl) - 1):
        high, low = freq[index], freq[index + 1]
        if min(high, low) <= F_TARGET <= max(high, low) and high != low:
            return vctl[index] + (F_TARGET - high) * (vctl[index + 1] - vctl[index]) / (low - high)
    index = 0 if F_TARGET > freq[0] else len(vctl) - 2
    slope = (freq[index + 1] - freq[index]) / (vctl[index + 1] - vctl[index])
    if slope == 0.0:
        raise MeasureError("flat tuning curve")
    return vctl[index] + (F_TARGET - freq[index]) / slope


def choose_preset(header, netlist, workdir, vdd):
    from vco import tuning_sweep

    levels = [VCTL_LOW, VCTL_MID, VCTL_HIGH]
    points = [(band, level, VCTL_MID) for band in range(BANDS) for level in levels]
    freqs = tuning_sweep(header, netlist, os.path.join(workdir, "tune_bands"),
                         points, vdd)
    if len(freqs) != len(points):
        raise MeasureError("tuning sweep returned the wrong number of points")
    table = np.asarray(freqs, dtype=float).reshape(BANDS, len(levels))
    reach = [crossing_voltage(levels, table[band]) for band in range(BANDS)]
    band = int(np.argmin([abs(level - VCTL_MID) for level in reach]))
    vctl_tuned = reach[band]

    # local gains at the crossing
    freq_low, freq_high, freq_below, freq_above = tuning_sweep(
        header, netlist, os.path.join(workdir, "tune_local"),
        [(band, vctl_tuned, KP_LOW), (band, vctl_tuned, KP_HIGH),
         (band, vctl_tuned - START_OFFSET, VCTL_MID),
         (band, vctl_tuned + START_OFFSET, VCTL_MID)], vdd)
    k_i_local = (freq_above - freq_below) / (2 * START_OFFSET)
    k_p = (freq_high - freq_low) / (KP_HIGH - KP_LOW)
    if k_p == 0.0:
        raise MeasureError("proportional varactor shows no gain")
    trim = int(round(TARGET_GAIN / (UNIT_CURRENT * abs(k_p))))
    trim = min(max(trim, CODE_MIN), CODE_MAX)

    return {"band": band, "trim": trim, "vctl_i_tuned": vctl_tuned,
            "k_i_local": k_i_local, "k_p": k_p,
            "k_i": (table[band][2] - table[band][0]) / (VCTL_HIGH - VCTL_LOW),
            "band_table": table}


# ---------------------------------------------------------------------------
# Netlist description for the plot title
# ---------------------------------------------------------------------------

BEHAVIOURAL_ELEMENTS = ("a", "b", "e", "f", "g", "h", "s", "w")


def scan_netlist(path, found, seen):
    path = os.path.abspath(path)
    if path in seen or not os.path.isfile(path):
        return
    seen.add(path)
    current = None
    with open(path, errors="replace") as handle:
        for line in handle:
            words = line.strip().lower().split()
            if not words:
                continue
            if words[0] == ".include" and len(words) > 1:
                target = words[1].strip("'\"")
                scan_netlist(os.path.join(os.path.dirname(path), target), found, seen)
            elif words[0] == ".subckt" and len(words) > 1:
                current = words[1]
                found.setdefault(current, False)
            elif words[0] == ".ends":
                current = None
            elif current and words[0][0] in BEHAVIOURAL_ELEMENTS:
                found[current] = True


def netlist_kind(path):
    found = {}
    scan_netlist(path, found, set())
    behavioural = sorted(name for name, flag in found.items() if flag)
    if not behavioural:
        return "schematic"
    if len(behavioural) == len([name for name in found if name != "coil"]):
        return "behavioural"
    return "mixed, behavioural " + " ".join(behavioural)


# ---------------------------------------------------------------------------
# Loop run
# ---------------------------------------------------------------------------

def off_grid(stop):
    """Stop half a step off the time-step grid. A stop time on the grid can
    leave a last step of 1e-23 s, which fails the transistor decks with
    "timestep too small"."""
    return (np.floor(stop / TIME_STEP) + 0.5) * TIME_STEP


def edge_level(wave):
    return 0.5 * float(np.mean(wave["v(xcore.vdd_clk)"]))


def pre_roll(setup, workdir, tag):
    """Short run with the PFD off: fb edges, ref_buf delay, free-running
    frequency, and the enable time with vctl_i there."""
    deck = os.path.join(workdir, f"{tag}.sp")
    data = os.path.join(workdir, f"{tag}.txt")
    stop = off_grid(PREROLL + 2.3 * T_REF)
    write_deck(deck, "pre-roll", setup, ref_delay=0.0, enable=10 * stop,
               stop=stop, data=data)
    run_ngspice(deck, os.path.join(workdir, f"{tag}.log"), workdir)
    wave = read_wrdata(data, ["time"] + VECTORS)
    level = edge_level(wave)
    fb_edges = crossings(wave["time"], wave["v(xcore.fb)"], level)
    ref_edges = crossings(wave["time"], wave["v(xcore.ref)"], level)
    late = ref_edges[ref_edges > PREROLL / 2]
    if late.size == 0:
        raise MeasureError("no reference edge in the pre-roll")
    steady = fb_edges[fb_edges > PREROLL / 2]
    if steady.size < 3:
        raise MeasureError("the feedback divider did not start in the pre-roll")

    # enable half a period before the first fb edge after the pre-roll, so
    # the next ref edge arrives first and is the only one before that fb edge
    chosen = fb_edges[fb_edges > PREROLL + T_REF / 2]
    if chosen.size == 0:
        raise MeasureError("no feedback edge after the pre-roll")
    enable = float(chosen[0]) - T_REF / 2
    return {"fb_edge": float(chosen[0]), "enable": enable,
            "ref_buf_delay": float(np.mean(late % T_REF)),
            "f_vco": DIVIDE / float(np.mean(np.diff(steady))),
            "vctl_i": float(np.interp(enable, wave["time"], wave["v(xcore.vctl_i)"]))}


def find_preset(setup, workdir):
    """vctl_i start for the intended start offset, by secant steps on whole
    core pre-rolls with the PFD off. The VCO bench alone runs several MHz
    away from the core, so its crossing is only the first guess. The start
    of the oscillation also moves vctl_i by several mV, so the preset is the
    value the pre-roll reaches at pfd_en, not the one set at time zero."""
    slope = setup["k_i_local"]
    start = setup["vctl_i_tuned"] + START_OFFSET
    tried = []
    for step in range(PRESET_STEPS):
        setup["vctl_i_start"] = start
        roll = pre_roll(setup, workdir, f"preroll{step}")
        tried.append((start, roll["f_vco"]))
        if len(tried) > 1 and abs(tried[-1][0] - tried[-2][0]) > 1e-4:
            slope = (tried[-1][1] - tried[-2][1]) / (tried[-1][0] - tried[-2][0])
        intended = F_TARGET + slope * START_OFFSET
        if abs(roll["f_vco"] - intended) <= FREQ_TOLERANCE:
            setup["vctl_i_preset"] = roll["vctl_i"]
            setup["vctl_i_lock"] = roll["vctl_i"] + (F_TARGET - roll["f_vco"]) / slope
            setup["k_i_core"] = slope
            setup["preset_steps"] = step + 1
            roll["intended"] = intended
            return roll
        start += (intended - roll["f_vco"]) / slope
    raise MeasureError(
        f"start frequency {1e-9 * roll['f_vco']:.5f} GHz still misses the intended "
        f"{1e-9 * intended:.5f} GHz after {PRESET_STEPS} pre-rolls")


class PipedRun:
    """ngspice in pipe mode, so that a transient can stop, be judged and
    resume from its own state."""

    MARKER = "end_of_command_group"

    def __init__(self, deck, log, workdir):
        os.makedirs(workdir, exist_ok=True)
        with open(os.path.join(workdir, ".spiceinit"), "w") as handle:
            handle.write(SPICEINIT)
        self.log = open(log, "w")
        self.process = subprocess.Popen(
            ["ngspice", "-p", deck], stdin=subprocess.PIPE, stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT, cwd=workdir, text=True,
            env=dict(os.environ, HOME=workdir))

    def command(self, *lines):
        for line in lines + (f"echo {self.MARKER}",):
            self.process.stdin.write(line + "\n")
        self.process.stdin.flush()
        text = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(text))
                raise MeasureError(f"ngspice ended during: {'; '.join(lines)}")
            if line.strip() == self.MARKER:
                break
            text.append(line)
        text = "".join(text)
        self.log.write(text)
        self.log.flush()
        if ngspice_failed(text):
            raise MeasureError(f"ngspice failed during: {'; '.join(lines)}")
        return text

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
            self.process.stdin.close()
            self.log.write(self.process.stdout.read())
        status = self.process.wait()
        self.log.close()
        return status


def check_start(vctl_i_at_enable, preset, f_start, intended):
    """The loop must start from the preset it was given."""
    if abs(vctl_i_at_enable - preset) > PRESET_HOLD:
        raise MeasureError(
            f"vctl_i is {vctl_i_at_enable:.5f} V at pfd_en, preset {preset:.5f} V")
    if abs(f_start - intended) > FREQ_TOLERANCE:
        raise MeasureError(
            f"start frequency {1e-6 * (f_start - F_TARGET):.3f} MHz off target, "
            f"intended {1e-6 * (intended - F_TARGET):.3f} MHz")


def judged(wave, enable, cycles):
    return judge_lock(wave["time"], wave["v(xcore.ref)"], wave["v(xcore.fb)"],
                      wave["v(xcore.tank_p)"], wave["v(xcore.tank_n)"],
                      edge_level(wave), T_REF, DIVIDE, start=enable, cycles=cycles)


def loop_run(setup, workdir):
    roll = find_preset(setup, workdir)
    enable = roll["enable"]
    ref_delay = (roll["fb_edge"] - INITIAL_ERROR - roll["ref_buf_delay"]) % T_REF
    f_vco, intended = roll["f_vco"], roll["intended"]

    deck = os.path.join(workdir, "loop.sp")
    data = os.path.join(workdir, "loop.txt")
    piece_data = os.path.join(workdir, "loop_piece.txt")
    write_deck(deck, "lock transient", setup, ref_delay=ref_delay, enable=enable)

    # pieces until lock holds over SETTLE_CYCLES, at most MAX_CYCLES
    most = setup.get("cycles", MAX_CYCLES)
    stop = off_grid(enable + most * T_REF + T_REF / 2)
    ends = [enable + length for length in np.arange(PIECE, most * T_REF, PIECE)
            if length >= (SETTLE_CYCLES + 1) * T_REF]
    run = PipedRun(deck, os.path.join(workdir, "loop.log"), workdir)
    try:
        settle = None
        for index, end in enumerate(ends + [None]):
            pause = [] if end is None else [f"stop when time > {end:.6e}"]
            if index == 0:
                run.command(*pause, f"tran {TIME_STEP} {stop:.6e} 0 {TIME_STEP}")
            else:
                run.command("delete all", *pause, "resume")
            run.command(f"wrdata {piece_data} {' '.join(JUDGED)}")
            wave = read_wrdata(piece_data, ["time"] + JUDGED)
            if index == 0:
                setup["vctl_i_enable"] = float(np.interp(enable, wave["time"],
                                                         wave["v(xcore.vctl_i)"]))
                check_start(setup["vctl_i_enable"], setup["vctl_i_preset"], f_vco, intended)
            settle = judged(wave, enable, SETTLE_CYCLES)
            if settle["ok"]:
                break
        run.command(f"wrdata {data} {' '.join(VECTORS)}")
    finally:
        run.close()

    wave = read_wrdata(data, ["time"] + VECTORS)
    time = wave["time"]
    stop = time[-1]
    level = edge_level(wave)
    ref_edges = crossings(time, wave["v(xcore.ref)"], level)
    ref_edges = ref_edges[(ref_edges > enable) & (ref_edges < stop - T_REF / 2)]
    fb_all = crossings(time, wave["v(xcore.fb)"], level)
    if fb_all.size == 0 or ref_edges.size < SETTLE_CYCLES:
        raise MeasureError("too few reference or feedback edges in the loop run")
    errors, slips = edge_errors(ref_edges, fb_all)
    lock = judged(wave, enable, LOCK_CYCLES)

    figures = {
        "lock_ok": lock["ok"],
        "settled": settle["ok"],
        "loop_cycles": int(ref_edges.size),
        "power_mw": 1e3 * average_power(time, wave["i(vsupply)"], setup["vdd"],
                                        stop - POWER_WINDOW, stop),
        "settled_offset_ps": 1e12 * lock["offset"],
        "settled_spread_ps": 1e12 * lock["spread"],
        "worst_error_ps": 1e12 * lock["worst"],
        "vco_count_error": lock["count_error"],
        "window_slips": lock["slips"],
        "spread_100_ps": 1e12 * settle["spread"],
        "initial_error_ps": 1e12 * float(errors[0]),
        "start_offset_mhz": 1e-6 * (f_vco - F_TARGET),
        "intended_offset_mhz": 1e-6 * (intended - F_TARGET),
        "cycle_slips": slips,
        "vco_ghz": 1e-9 * diff_frequency(time, wave["v(xcore.tank_p)"],
                                         wave["v(xcore.tank_n)"], stop - VCO_WINDOW),
        "band": setup["band"],
        "trim": setup["trim"],
        "vctl_i_lock_v": setup["vctl_i_lock"],
        "vctl_i_preset_v": setup["vctl_i_preset"],
        "vctl_i_enable_v": setup["vctl_i_enable"],
        "vctl_i_ic_v": setup["vctl_i_start"],
        "vctl_i_tuned_v": setup["vctl_i_tuned"],
        "preset_steps": setup["preset_steps"],
        "k_p_mhz_per_v": 1e-6 * setup["k_p"],
        "k_i_mhz_per_v": 1e-6 * setup["k_i"],
        "k_i_core_mhz_per_v": 1e-6 * setup["k_i_core"],
    }
    start = {"vctl_i": setup["vctl_i_enable"], "frequency": f_vco,
             "vctl_p": float(np.interp(enable, time, wave["v(xcore.vctl_p)"]))}
    return figures, wave, ref_edges, errors, enable, start


# ---------------------------------------------------------------------------
# Comparison with the model
# ---------------------------------------------------------------------------

def characterise(setup):
    """The block figures that the step-response model needs, at this corner."""
    from model_bench import characterise_params

    return characterise_params(setup["header"], setup["netlist"],
                               os.path.join(setup["workdir"], "model"), setup["vdd"],
                               setup["corner"], step_only=True)


def compare_with_model(setup, params, errors, start):
    """Model started from the deck's own frequency, phase and voltages; both
    error sequences compared after their settled offsets, and both paths
    fitted to the transistor sequence."""
    from model.analysis import loop_constants
    from model.response import fit_crossover, step_errors

    modelled = step_errors(params, setup["band"], setup["trim"], start["vctl_i"],
                           start["vctl_p"], start["frequency"], float(errors[0]),
                           errors.size)
    constants = loop_constants(params, setup["trim"], setup["band"])
    offset = float(np.mean(errors[-LOCK_CYCLES:]))
    omega_p, omega_n, residual = fit_crossover(errors - offset, T_REF,
                                               constants["tau_ripple"], constants["delay"])
    return {
        "agree_pct": step_agreement(errors, modelled, LOCK_CYCLES),
        "wp_ratio": constants["omega_p"] / omega_p,
        "wn_ratio": omega_n / constants["omega_n"],
        "fit_wp_mrad_s": 1e-6 * omega_p,
        "fit_wn_mrad_s": 1e-6 * omega_n,
        "model_wp_mrad_s": 1e-6 * constants["omega_p"],
        "model_wn_mrad_s": 1e-6 * constants["omega_n"],
        "fit_residual_ps": 1e12 * residual,
    }


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------

def write_csv(path, wave, ref_edges, errors, enable):
    time = wave["time"]
    vctl_i = np.interp(ref_edges, time, wave["v(xcore.vctl_i)"])
    vctl_p = np.interp(ref_edges, time, wave["v(xcore.vctl_p)"])
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cycle", "t_ns", "error_ps", "vctl_i_v", "vctl_p_v"])
        for index, edge in enumerate(ref_edges):
            writer.writerow([index, f"{1e9 * (edge - enable):.4f}",
                             f"{1e12 * errors[index]:.3f}",
                             f"{vctl_i[index]:.5f}", f"{vctl_p[index]:.5f}"])


def plot(path, wave, errors, enable, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time = wave["time"]
    shown = time >= enable
    step = max(1, int(np.count_nonzero(shown) // 20000))
    t_ns = 1e9 * (time[shown][::step] - enable)

    figure, axes = plt.subplots(3, 1, sharex=False, figsize=(7, 7))
    axes[0].plot(np.arange(len(errors)), 1e12 * errors, ".-", markersize=3)
    axes[0].axhline(50, color="grey", linewidth=0.5)
    axes[0].axhline(-50, color="grey", linewidth=0.5)
    axes[0].set_xlabel("reference cycle after pfd_en")
    axes[0].set_ylabel("fb - ref (ps)")
    axes[1].plot(t_ns, wave["v(xcore.vctl_i)"][shown][::step])
    axes[1].set_ylabel("vctl_i (V)")
    axes[2].plot(t_ns, wave["v(xcore.vctl_p)"][shown][::step], linewidth=0.5)
    axes[2].set_ylabel("vctl_p (V)")
    axes[2].set_xlabel("time after pfd_en (ns)")
    axes[1].set_xlabel("time after pfd_en (ns)")
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def replot(folder, path):
    """Plot a finished loop run from its own folder."""
    with open(os.path.join(folder, "loop_run.json")) as handle:
        run = json.load(handle)
    wave = read_wrdata(os.path.join(folder, "loop.txt"), ["time"] + VECTORS)
    errors = []
    with open(os.path.join(folder, "loop_errors.csv"), newline="") as handle:
        for row in csv.DictReader(handle):
            errors.append(1e-12 * float(row["error_ps"]))
    if len(errors) < LOCK_CYCLES:
        raise MeasureError(f"{folder}: too few cycles in loop_errors.csv")
    plot(path, wave, np.asarray(errors), float(run["enable"]), run["title"])


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def environment():
    setup = {}
    for key, name in (("header", "SIGNOFF_HEADER"), ("netlist", "SIGNOFF_NETLIST"),
                      ("workdir", "SIGNOFF_DIR"), ("vdd", "SIGNOFF_VDD")):
        value = os.environ.get(name)
        if not value:
            raise MeasureError(f"{name} is not set")
        setup[key] = value
    setup["header"] = os.path.abspath(setup["header"])
    setup["netlist"] = os.path.abspath(setup["netlist"])
    setup["workdir"] = os.path.abspath(setup["workdir"])
    setup["vdd"] = float(setup["vdd"])
    setup["corner"] = os.environ.get("SIGNOFF_CORNER", "unnamed corner")
    return setup


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def model_main():
    """The model bench shares this command line."""
    try:
        from model_bench import main as bench_main
    except ImportError as failure:
        print(f"pll.py: the model bench cannot be loaded ({failure})", file=sys.stderr)
        return 1
    return bench_main()


def main():
    parser = argparse.ArgumentParser(description="dilcpll closed-loop bench")
    parser.add_argument("--loop", action="store_true",
                        help="run the closed-loop transient of the whole core")
    parser.add_argument("--model", action="store_true",
                        help="run the model bench instead")
    parser.add_argument("--int-hold", action="store_true",
                        help="hold the integral pump for the whole run (a run that must fail lock_ok)")
    parser.add_argument("--cycles", type=int, default=MAX_CYCLES,
                        help=f"most reference cycles after pfd_en (default {MAX_CYCLES})")
    parser.add_argument("--plot", metavar="PATH",
                        help="write the lock transient as a PNG")
    parser.add_argument("--from", dest="source", metavar="DIR",
                        help="plot the loop run already in DIR instead of running")
    arguments = parser.parse_args()
    if arguments.model:
        return model_main()
    if arguments.source:
        if not arguments.plot:
            parser.error("--from needs --plot")
        try:
            replot(arguments.source, arguments.plot)
        except (MeasureError, OSError, ValueError, KeyError) as failure:
            print(f"pll.py: {failure}", file=sys.stderr)
            return 1
        return 0
    if not arguments.loop:
        parser.error("choose --loop, --model or --from")

    try:
        setup = environment()
        setup["hold"] = int(arguments.int_hold)
        if not SETTLE_CYCLES < arguments.cycles <= MAX_CYCLES:
            raise MeasureError(f"--cycles must lie above {SETTLE_CYCLES} and "
                               f"at most {MAX_CYCLES}")
        setup["cycles"] = arguments.cycles
        os.makedirs(setup["workdir"], exist_ok=True)
        status = os.path.join(setup["workdir"], "loop_run.json")
        if os.path.exists(status):
            os.remove(status)
        setup.update(choose_preset(setup["header"], setup["netlist"],
                                   setup["workdir"], setup["vdd"]))
        figures, wave, ref_edges, errors, enable, start = loop_run(setup, setup["workdir"])
    except (MeasureError, OSError, subprocess.SubprocessError) as failure:
        print(f"pll.py: {failure}", file=sys.stderr)
        return 1

    # Without the model the agreement figures stay unprinted, so their rows
    # fail as unmeasured while the loop's own figures still count. A failed
    # simulation in the characterisation fails the whole bench.
    comparison, status_code = None, 0
    if setup["hold"]:
        comparison = "the integral path is held"
    try:
        params = None if comparison else characterise(setup)
    except (MeasureError, OSError, subprocess.SubprocessError) as failure:
        comparison, status_code = f"{type(failure).__name__}: {failure}", 1
    except ImportError as failure:
        comparison = f"{type(failure).__name__}: {failure}"
    if comparison is None:
        try:
            figures.update(compare_with_model(setup, params, errors, start))
        except Exception as failure:  # noqa: BLE001, the model's own errors
            comparison = f"{type(failure).__name__}: {failure}"
    if comparison:
        print(f"pll.py: no model comparison, {comparison}", file=sys.stderr)

    kind = netlist_kind(setup["netlist"])
    if setup["hold"]:
        kind += ", int_hold high"
    write_csv(os.path.join(setup["workdir"], "loop_errors.csv"), wave, ref_edges,
              errors, enable)
    title = f"dilcpll lock transient, {setup['corner']}, {kind}"
    if arguments.plot:
        plot(arguments.plot, wave, errors, enable, title)
    figures["cpu_s"] = cpu_seconds()

    print(f"# netlist: {kind}")
    for band in range(BANDS):
        row = " ".join(f"{1e-9 * freq:.4f}" for freq in setup["band_table"][band])
        print(f"# band {band} at vctl_i 0.45 0.9 1.35 V: {row} GHz")
    for name, value in figures.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6g}")

    # written last, so that its presence marks a finished loop run
    with open(status, "w") as handle:
        json.dump({"enable": enable, "title": title, "figures": figures,
                   "comparison_failure": comparison}, handle)
    return status_code


if __name__ == "__main__":
    sys.exit(main())
