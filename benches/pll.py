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
from concurrent.futures import ThreadPoolExecutor

import numpy as np

BENCHES = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(BENCHES)
sys.path.insert(0, BENCHES)
sys.path.insert(1, ROOT)
from measure import (MeasureError, average_power, correction,  # noqa: E402
                     crossings, diff_frequency, edge_errors, judge_lock_phase,
                     ngspice_failed, read_wrdata, step_agreement, vco_counts)
from model import calibrate  # noqa: E402
from model import params as parameter_set  # noqa: E402
from simulate import SPICEINIT, run_ngspice  # noqa: E402

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

F_REF          = 200e6
T_REF          = 1.0 / F_REF
DIVIDE         = 24
F_TARGET       = F_REF * DIVIDE

VCTL_MID       = 0.9
BANDS          = 8
SHOWN_LEVELS   = [0.45, 0.9, 1.35]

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
PRESET_STEPS   = 4            # pre-rolls that may set the preset
# A pre-roll reads its frequency to about 0.3 MHz, so a secant over a few mV
# of vctl_i gives a slope that is mostly noise; below this step the model's
# own K_i is kept.
SLOPE_STEP     = 10e-3        # V
FREQ_TOLERANCE = 0.5e6        # start frequency against the intended one (Hz)
PRESET_HOLD    = 1e-3         # vctl_i at pfd_en against its preset (V)
LOCK_CYCLES    = 50
SETTLE_CYCLES  = 100
PIECE          = 200e-9       # run length between two judgements
EDGE           = 50e-12       # 10 to 90 % of the reference and enable

# settling run, oscillator and dividers behavioural
SETTLE_STEP    = 10e-12
SETTLE_LARGEST = 40e-12       # between edges, where only the filters move
MAX_CYCLES     = 600          # 3.0 us
RAIL_TOLERANCE = 2e-3         # stand-in's vdd_clk against the whole core's (V)

# ten cycles on transistors, started in lock
TIME_STEP      = 4e-12        # about 50 points a cycle at 4.8 GHz
SHORT_CYCLES   = 10
SHORT_ERROR    = 100e-12      # ref edge ahead of the fb edge at enable
POWER_CYCLES   = 8
VCO_WINDOW     = 8 * T_REF
# The varactor gates are AC-coupled with a time constant near 40 ns. The ten
# cycles start them, the tank and vctl_p at the levels that the last preset
# pre-roll ran at, so the pre-roll before pfd_en covers only the residue
# that the oscillator's own start-up leaves on them.
LONG_PREROLL   = 80e-9
RUNNING_SPAN   = 2 * T_REF    # end of a pre-roll whose means give the running levels
START_PERIODS  = 4            # reference periods before pfd_en that give the start frequency
# The preset is found on short pre-rolls, and the varactor gates' settling
# moves the frequency by up to about 5 MHz (ss) by the end of the long one.
START_REACH    = 10e6         # start frequency against F_TARGET (Hz)
TWIN_GAP       = 1e-12        # fb edges before pfd_en, closed run against its twin
TWIN_SHARE     = 0.2          # loop correction against the model's, as a share
NEVER          = 1.0          # enable time of a run whose PFD stays off (s)
PLACE_AHEAD    = 20e-9        # pause before pfd_en where the reference is placed
# A working loop never lets its error grow to twice the start error, so the
# settling run stops there and the ten cycles are not run. It is judged at
# the ends of the pieces only, because a further pause changes the run's
# time steps and moved its settled spread by up to 1.2 ps at ss.
ESCAPE         = 2 * INITIAL_ERROR

CORE_VECTORS   = ["v(xcore.ref)", "v(xcore.fb)", "v(xcore.fb_div12)",
                  "v(xcore.vctl_i)", "v(xcore.vctl_p)",
                  "v(xcore.tank_p)", "v(xcore.tank_n)", "v(xcore.vdd_clk)",
                  "v(xcore.vgate)", "i(vsupply)", "v(xcore.up)", "v(xcore.dn)",
                  "v(xcore.xvco.gi_p)", "v(xcore.xcpi.dummy)", "v(xcore.vmid)"]
SETTLE_VECTORS = ["v(xcore.ref)", "v(xcore.fb)", "v(xcore.vctl_i)", "v(xcore.vctl_p)",
                  "v(xcore.xosc.phase)", "v(xcore.vdd_clk)", "v(xcore.up)",
                  "v(xcore.dn)", "v(xcore.xcpi.dummy)", "v(xcore.vmid)",
                  "v(xcore.vgate)"]
SETTLE_JUDGED  = ["v(xcore.ref)", "v(xcore.fb)", "v(xcore.vctl_i)",
                  "v(xcore.xosc.phase)", "v(xcore.vdd_clk)"]


def say(text):
    """A progress line on stderr; it holds no 'name = number' pair, so
    signoff never reads it as a figure."""
    print(f"loop: {text}", file=sys.stderr, flush=True)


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
bref     ref_src   0          v = {{vdd}}*(0.5 + 0.5*tanh({sharpness:.4f}*sin(2*pi*{frequency:.6e}*(time - {ref_delay:.6e} - 1e-9*v(ref_shift)))))
+                             *(0.5 + 0.5*tanh((time - 1e-9)/{enable_edge:.3e}))
rref     ref_src   ref_in     50

* Further reference delay in ns, which a paused run may alter. The RC spreads
* the phase step over a few nanoseconds, so that no reference pulse is cut.
vshift   shift_src 0          dc 0
rshift   shift_src ref_shift  1k
cshift   ref_shift 0          2p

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

{initial}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save {vectors}
{commands}.endc
.end
"""

CORE_INITIAL = """\
* preset voltages and the tank kick; the operating point settles the rest
.ic v(xcore.vctl_p)={vctl_p:.6f} v(xcore.vctl_i)={vctl_i:.6f}
+   v(xcore.tank_p)={tank_p:.5f} v(xcore.tank_n)={tank_n:.5f}
+   v(xcore.i_p)={cml_low:.3f} v(xcore.i_n)={cml_high:.3f} v(xcore.q_p)={cml_high:.3f} v(xcore.q_n)={cml_low:.3f}
{gates}"""

# Each gate starts with the kick of its own tank side on top of vgate, so
# the coupling capacitors hold the running charge and no current flows
# into vgate at the operating point.
GATE_INITIAL = """\
+   v(xcore.xvco.gi_p)={high:.5f} v(xcore.xvco.gp_p)={high:.5f}
+   v(xcore.xvco.gi_n)={low:.5f} v(xcore.xvco.gp_n)={low:.5f}
"""

SETTLE_INITIAL = """\
* preset voltages; the operating point settles the rest
.ic v(xcore.vctl_p)={vctl_p:.6f} v(xcore.vctl_i)={vctl_i:.6f}
"""

BATCH = """tran {step} {stop:.6e} 0 {largest}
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


def vectors(setup):
    return SETTLE_VECTORS if setup["kind"] == "settle" else CORE_VECTORS


def steps(setup):
    """Printing step and largest time step of the run's transient."""
    if setup["kind"] == "settle":
        return SETTLE_STEP, SETTLE_LARGEST
    return TIME_STEP, TIME_STEP


def core_initial(setup):
    """Initial conditions of a transistor core, from the running levels of
    an earlier pre-roll where the setup holds them."""
    running = setup.get("running")
    common = TANK_COMMON if running is None else running["tank_common"]
    gates = "" if running is None else GATE_INITIAL.format(
        high=running["vgate"] + TANK_KICK, low=running["vgate"] - TANK_KICK)
    return CORE_INITIAL.format(
        vctl_p=VCTL_MID if running is None else running["vctl_p"],
        vctl_i=setup["vctl_i_start"],
        tank_p=common + TANK_KICK, tank_n=common - TANK_KICK,
        cml_high=setup["vdd"], cml_low=setup["vdd"] - 0.5, gates=gates)


def running_levels(wave, stop):
    """Tank common mode and vctl_p over the end of a core pre-roll, and
    vgate at its operating point."""
    time = wave["time"]
    start = stop - RUNNING_SPAN
    common = 0.5 * (wave["v(xcore.tank_p)"] + wave["v(xcore.tank_n)"])
    return {"tank_common": window_mean(time, common, start, stop),
            "vctl_p": window_mean(time, wave["v(xcore.vctl_p)"], start, stop),
            "vgate": float(wave["v(xcore.vgate)"][0])}


def write_deck(path, tag, setup, ref_delay, enable, stop=None, data=None):
    """A batch deck with stop and data, else a deck for piped commands."""
    step, largest = steps(setup)
    saved = " ".join(vectors(setup))
    commands = "" if stop is None else BATCH.format(
        step=step, largest=largest, stop=stop, data=data, vectors=saved)
    if setup["kind"] == "settle":
        initial = SETTLE_INITIAL.format(vctl_p=VCTL_MID, vctl_i=setup["vctl_i_start"])
    else:
        initial = core_initial(setup)
    text = DECK.format(
        tag=tag, header=setup["header"], netlist=setup["netlist"], core=setup["core"],
        ref_delay=ref_delay, frequency=F_REF,
        sharpness=np.arctanh(0.8) / (np.pi * F_REF * EDGE),
        codes=code_sources(setup["band"], setup["trim"], setup.get("hold", 0)),
        enable=enable, enable_edge=EDGE / 2, initial=initial,
        vectors=saved, commands=commands)
    with open(path, "w") as handle:
        handle.write(text)


# ---------------------------------------------------------------------------
# Preset from the corner's parameter set
# ---------------------------------------------------------------------------

def logic_trim(params, band, logic=None):
    """The logic's trim code for the D that the model counts in band, and D."""
    logic = calibrate.logic_parameters() if logic is None else logic
    _, _, d_count = calibrate.gain_count(params, band, logic)
    trim = calibrate.trim_code(d_count, logic)
    if trim is None:
        raise MeasureError(f"D = {d_count} lies outside the trim DAC's range")
    return trim, d_count


def preset_from_params(params, logic=None):
    """The band whose proportional table was measured, the logic's trim,
    the vctl_i that tunes the band to F_TARGET, and the local gains there,
    all from the tables the characterisation measured. That band is the one
    that the model bench counts D in, and the one nearest mid-range that the
    logic's band search ends in."""
    band = params["vco"]["p_band"]
    vctl_tuned = parameter_set.lock_voltage(params, band, F_TARGET)
    k_p = parameter_set.k_p(params, band, vctl_tuned, params["vmid"])
    oscillator = parameter_set.Oscillator(params)
    table = np.array([[oscillator(code, level, VCTL_MID) for level in SHOWN_LEVELS]
                      for code in range(BANDS)])
    trim, d_count = logic_trim(params, band, logic)
    return {"band": band, "trim": trim, "d_count": d_count, "vctl_i_tuned": vctl_tuned,
            "k_i_local": parameter_set.k_i(params, band, vctl_tuned), "k_p": k_p,
            "k_i": (table[band][-1] - table[band][0]) / (SHOWN_LEVELS[-1] - SHOWN_LEVELS[0]),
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
            elif words[0] == "*" and "extracted by magic" in line.lower():
                found.setdefault("_extracted", []).append(" ".join(words[1:]).split(",")[0])


def netlist_kind(path):
    found = {}
    scan_netlist(path, found, set())
    extracted = sorted(set(found.pop("_extracted", [])))
    behavioural = sorted(name for name, flag in found.items() if flag)
    if not behavioural:
        kind = "schematic"
    elif len(behavioural) == len([name for name in found if name != "coil"]):
        kind = "behavioural"
    else:
        kind = "mixed, behavioural " + " ".join(behavioural)
    if extracted:
        kind += " with the extracted " + " ".join(extracted)
    return kind


# ---------------------------------------------------------------------------
# Pre-rolls and preset
# ---------------------------------------------------------------------------

def off_grid(stop, step=TIME_STEP):
    """Stop half a step off the time-step grid. A stop time on the grid can
    leave a last step of 1e-23 s, which fails the transistor decks with
    "timestep too small"."""
    return (np.floor(stop / step) + 0.5) * step


def edge_level(wave):
    return 0.5 * float(np.mean(wave["v(xcore.vdd_clk)"]))


def pre_roll(setup, workdir, tag):
    """Short run with the PFD off: fb edges, ref_buf delay, free-running
    frequency, the clock rail, and the enable time with vctl_i there."""
    deck = os.path.join(workdir, f"{tag}.sp")
    data = os.path.join(workdir, f"{tag}.txt")
    stop = off_grid(PREROLL + 2.3 * T_REF, steps(setup)[0])
    write_deck(deck, "pre-roll", setup, ref_delay=0.0, enable=10 * stop,
               stop=stop, data=data)
    run_ngspice(deck, os.path.join(workdir, f"{tag}.log"), workdir)
    wave = read_wrdata(data, ["time"] + vectors(setup))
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
    rail = wave["v(xcore.vdd_clk)"][wave["time"] > PREROLL / 2]
    roll = {"fb_edge": float(chosen[0]), "fb_last": float(steady[-1]), "enable": enable,
            "ref_buf_delay": float(np.mean(late % T_REF)),
            "f_vco": DIVIDE / float(np.mean(np.diff(steady))),
            "vdd_clk": float(np.mean(rail)),
            "vctl_i": float(np.interp(enable, wave["time"], wave["v(xcore.vctl_i)"]))}
    if setup["kind"] == "settle":
        roll["vgate"] = float(wave["v(xcore.vgate)"][0])
    else:
        roll["running"] = running_levels(wave, float(wave["time"][-1]))
    return roll


class Halted(Exception):
    """The settling run failed while the ten cycles' pre-rolls ran."""


def find_preset(setup, workdir, first=None, halted=None):
    """vctl_i start for the intended start offset, by secant steps on
    pre-rolls with the PFD off. On transistors the VCO runs several MHz
    away from its bench, so the bench's crossing is only the first guess,
    and the start of the oscillation moves vctl_i by several mV, so the
    preset is the value the pre-roll reaches at pfd_en, not the one set at
    time zero. first is a pre-roll already run from the first guess. A
    pre-roll started from estimated running levels reads a frequency off
    the others, so no secant is taken across it. halted, if given, is
    asked before each pre-roll whether to give up."""
    offset = setup.get("start_offset", START_OFFSET)
    slope = setup["k_i_local"]
    start = setup["vctl_i_tuned"] + offset
    tried = []
    for step in range(PRESET_STEPS):
        setup["vctl_i_start"] = start
        estimated = bool(setup.get("running", {}).get("estimated"))
        if step == 0 and first is not None:
            roll = first
        else:
            if halted is not None and halted():
                raise Halted()
            say(f"{setup.get('label', 'preset')}: preset pre-roll {step + 1} from vctl_i {start:.4f} V")
            roll = pre_roll(setup, workdir, f"preroll{step}")
        tried.append((start, roll["f_vco"], estimated))
        if "running" in roll:
            setup["running"] = roll["running"]
        if (len(tried) > 1 and not (tried[-1][2] or tried[-2][2])
                and abs(tried[-1][0] - tried[-2][0]) > SLOPE_STEP):
            slope = (tried[-1][1] - tried[-2][1]) / (tried[-1][0] - tried[-2][0])
        intended = F_TARGET + slope * offset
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


def fit_rail(setup, params, workdir):
    """Stand-in's draw on vdd_clk that brings the rail to the voltage it
    has on the whole core, from the rail's own load line. Returns the last
    pre-roll, which started from the preset's first guess."""
    rail = params["clock_rail"]
    load = rail["load"]
    setup["vctl_i_start"] = setup["vctl_i_tuned"] + START_OFFSET
    for step in range(PRESET_STEPS):
        write_standin(setup, params, load)
        say(f"settling run: clock rail pre-roll {step + 1}, stand-in load {1e3 * load:.2f} mA")
        roll = pre_roll(setup, workdir, f"rail{step}")
        miss = roll["vdd_clk"] - rail["voltage"]
        if abs(miss) <= RAIL_TOLERANCE:
            setup["standin_load"] = load
            return roll
        load = max(load + miss / rail["resistance"], 0.0)
    raise MeasureError(f"vdd_clk of the settling core stays {1e3 * miss:.1f} mV from "
                       f"the whole core's {rail['voltage']:.4f} V")


def write_standin(setup, params, load):
    import settle

    standin = settle.standin_text(params, setup["band"], setup["c_var_i"],
                                  setup["c_var_p"], settle.standin_delay(params), load)
    settle.settle_core(setup["core"], standin)


def check_start(vctl_i_at_enable, preset, f_start, intended):
    """The loop must start from the preset it was given."""
    if abs(vctl_i_at_enable - preset) > PRESET_HOLD:
        raise MeasureError(
            f"vctl_i is {vctl_i_at_enable:.5f} V at pfd_en, preset {preset:.5f} V")
    if abs(f_start - intended) > FREQ_TOLERANCE:
        raise MeasureError(
            f"start frequency {1e-6 * (f_start - F_TARGET):.3f} MHz off target, "
            f"intended {1e-6 * (intended - F_TARGET):.3f} MHz")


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


# ---------------------------------------------------------------------------
# Settling run: behavioural oscillator and dividers, every other block on
# transistors
# ---------------------------------------------------------------------------

def judged(wave, enable, cycles):
    return judge_lock_phase(wave["time"], wave["v(xcore.ref)"], wave["v(xcore.fb)"],
                            DIVIDE * wave["v(xcore.xosc.phase)"]
                            + DIVIDE * F_REF * wave["time"],
                            edge_level(wave), T_REF, DIVIDE, start=enable, cycles=cycles)


def settle_run(setup, params, workdir, preset_found=None):
    """The settling run. preset_found, an Event, is set once the preset and
    vgate_op are known, which is all that the ten cycles take from it."""
    roll = find_preset(setup, workdir, first=fit_rail(setup, params, workdir))
    setup["vgate_op"] = roll["vgate"]
    if preset_found is not None:
        preset_found.set()
    enable = roll["enable"]
    ref_delay = (roll["fb_edge"] - INITIAL_ERROR - roll["ref_buf_delay"]) % T_REF
    f_vco, intended = roll["f_vco"], roll["intended"]

    deck = os.path.join(workdir, "loop.sp")
    data = os.path.join(workdir, "loop.txt")
    piece_data = os.path.join(workdir, "loop_piece.txt")
    write_deck(deck, "settling run, behavioural oscillator and dividers", setup,
               ref_delay=ref_delay, enable=enable)

    # pieces until lock holds over SETTLE_CYCLES, at most the cycles asked for
    most = setup.get("cycles", MAX_CYCLES)
    stop = off_grid(enable + most * T_REF + T_REF / 2, SETTLE_STEP)
    ends = [enable + length for length in np.arange(PIECE, most * T_REF, PIECE)
            if length >= (SETTLE_CYCLES + 1) * T_REF]
    run = PipedRun(deck, os.path.join(workdir, "loop.log"), workdir)
    try:
        settle, escaped = None, False
        for index, end in enumerate(ends + [None]):
            pause = [] if end is None else [f"stop when time > {end:.6e}"]
            if index == 0:
                run.command(*pause, f"tran {SETTLE_STEP} {stop:.6e} 0 {SETTLE_LARGEST}")
            else:
                run.command("delete all", *pause, "resume")
            run.command(f"wrdata {piece_data} {' '.join(SETTLE_JUDGED)}")
            wave = read_wrdata(piece_data, ["time"] + SETTLE_JUDGED)
            if index == 0:
                setup["vctl_i_enable"] = float(np.interp(enable, wave["time"],
                                                         wave["v(xcore.vctl_i)"]))
                check_start(setup["vctl_i_enable"], setup["vctl_i_preset"], f_vco, intended)
            reached = 1e9 * (float(wave["time"][-1]) - enable)
            escaped = escape(wave, enable)
            if escaped:
                say(f"settling run: piece {index + 1} to {reached:.0f} ns after pfd_en, "
                    f"the error has left {1e12 * ESCAPE:.0f} ps or slipped a cycle, so the "
                    "run stops there")
                break
            settle = judged(wave, enable, SETTLE_CYCLES)
            say(f"settling run: piece {index + 1} to {reached:.0f} ns after pfd_en, "
                f"lock over {SETTLE_CYCLES} cycles {'held' if settle['ok'] else 'not yet held'}")
            if settle["ok"]:
                break
        run.command(f"wrdata {data} {' '.join(SETTLE_VECTORS)}")
    finally:
        run.close()

    wave = read_wrdata(data, ["time"] + SETTLE_VECTORS)
    time = wave["time"]
    stop = time[-1]
    level = edge_level(wave)
    ref_edges = crossings(time, wave["v(xcore.ref)"], level)
    ref_edges = ref_edges[(ref_edges > enable) & (ref_edges < stop - T_REF / 2)]
    fb_all = crossings(time, wave["v(xcore.fb)"], level)
    if fb_all.size == 0 or ref_edges.size < (3 if escaped else SETTLE_CYCLES):
        raise MeasureError("too few reference or feedback edges in the settling run")
    errors, slips = edge_errors(ref_edges, fb_all)
    figures = {"settle_lock_ok": 0, "settled": 0, "loop_cycles": int(ref_edges.size)}
    if not escaped:
        lock = judged(wave, enable, LOCK_CYCLES)
        figures.update({
            "settle_lock_ok": lock["ok"],
            "settled": settle["ok"],
            "settled_offset_ps": 1e12 * lock["offset"],
            "settled_spread_ps": 1e12 * lock["spread"],
            "worst_error_ps": 1e12 * lock["worst"],
            "vco_count_error": lock["count_error"],
            "window_slips": lock["slips"],
            "spread_100_ps": 1e12 * settle["spread"]})
    figures.update({
        "initial_error_ps": 1e12 * float(errors[0]),
        "largest_error_ps": 1e12 * float(np.max(np.abs(errors))),
        "start_offset_mhz": 1e-6 * (f_vco - F_TARGET),
        "intended_offset_mhz": 1e-6 * (intended - F_TARGET),
        "cycle_slips": slips,
        "vctl_i_lock_v": setup["vctl_i_lock"],
        "vctl_i_preset_v": setup["vctl_i_preset"],
        "vctl_i_enable_v": setup["vctl_i_enable"],
        "standin_load_ma": 1e3 * setup["standin_load"],
        "c_var_i_pf": 1e12 * setup["c_var_i"],
        "c_var_p_pf": 1e12 * setup["c_var_p"],
    })
    start = {"vctl_i": setup["vctl_i_enable"], "frequency": f_vco,
             "vctl_p": float(np.interp(enable, time, wave["v(xcore.vctl_p)"]))}
    return figures, wave, ref_edges, errors, enable, start


def escape(wave, enable):
    """True once the settling run has slipped a cycle or let its error grow
    past ESCAPE, which no working loop does."""
    time = wave["time"]
    level = edge_level(wave)
    ref_edges = crossings(time, wave["v(xcore.ref)"], level)
    ref_edges = ref_edges[(ref_edges > enable) & (ref_edges < time[-1] - T_REF / 2)]
    fb_edges = crossings(time, wave["v(xcore.fb)"], level)
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise MeasureError("no reference or feedback edges after pfd_en in the settling run")
    errors, slips = edge_errors(ref_edges, fb_edges)
    return bool(slips > 0 or np.max(np.abs(errors)) > ESCAPE)


# ---------------------------------------------------------------------------
# Ten reference cycles on transistors, started in lock
# ---------------------------------------------------------------------------

def window_frequency(time, vp, vn, start, stop):
    """Frequency of a differential signal from its rising zero crossings
    between start and stop."""
    edges = crossings(time, np.asarray(vp) - np.asarray(vn), 0.0, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise MeasureError(f"{edges.size} oscillator crossings between {1e9 * start:.2f} "
                           f"and {1e9 * stop:.2f} ns")
    return (edges.size - 1) / (edges[-1] - edges[0])


def window_mean(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"no samples between {1e9 * start:.2f} and {1e9 * stop:.2f} ns")
    return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def edges_per_period(ref_edges, edges, period):
    """Number of edges in the reference period centred on each ref edge."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if ref_edges.size == 0:
        raise MeasureError("no reference edges to count against")
    low = np.searchsorted(edges, ref_edges - period / 2, side="left")
    high = np.searchsorted(edges, ref_edges + period / 2, side="left")
    return high - low


def drift_removed(closed, twin):
    """Movement of each error from the first, less the twin's own."""
    closed = np.asarray(closed, dtype=float)
    twin = np.asarray(twin, dtype=float)
    if closed.size != twin.size or closed.size < 3:
        raise MeasureError(f"{closed.size} closed and {twin.size} twin errors")
    return (closed - closed[0]) - (twin - twin[0])


def twin_agreement(closed, twin, model, model_open):
    """The loop's own correction on transistors and in the model, each with
    its free-running twin removed: both corrections towards zero (s) and
    the largest gap between them in percent of the model's."""
    measured = drift_removed(closed, twin)
    modelled = drift_removed(model, model_open)
    if measured.size != modelled.size:
        raise MeasureError(f"{measured.size} measured and {modelled.size} modelled errors")
    sign = np.sign(closed[0])
    if sign == 0.0:
        raise MeasureError("the run starts at zero error, so no correction can show")
    moved = float(-sign * measured[-1])
    model_moved = float(-sign * modelled[-1])
    if model_moved <= 0.0:
        raise MeasureError("the model does not correct its start error")
    gap = float(np.max(np.abs(measured - modelled)))
    return moved, model_moved, 100.0 * gap / model_moved


def long_start(roll):
    """Enable time for a run whose PFD stays off for LONG_PREROLL, half a
    period before the fb edge that a short pre-roll's frequency predicts.
    The varactor gates move that edge by up to about 150 ps before pfd_en,
    so the reference is placed later, from the run's own edges."""
    period = DIVIDE / roll["f_vco"]
    count = np.ceil((LONG_PREROLL + T_REF / 2 - roll["fb_last"]) / period)
    return roll["fb_last"] + count * period - T_REF / 2


def reference_shift(time, ref, fb, level, enable):
    """Further reference delay (s) that puts a reference edge SHORT_ERROR
    ahead of the first fb edge after pfd_en, from the edges of the last
    START_PERIODS reference periods."""
    fb_edges = crossings(time, fb, level)
    ref_edges = crossings(time, ref, level)
    recent = fb_edges[fb_edges > time[-1] - START_PERIODS * T_REF]
    shown = ref_edges[ref_edges > time[-1] - START_PERIODS * T_REF]
    if recent.size < 2 or shown.size < 1:
        raise MeasureError("too few edges before the reference is placed")
    period = float(np.mean(np.diff(recent)))
    count = np.ceil((enable + SHORT_ERROR - recent[-1]) / period)
    predicted = recent[-1] + count * period
    return float((predicted - SHORT_ERROR - shown[-1]) % T_REF)


def placed_run(setup, workdir, name, title, enable, run_enable, stop):
    """A run paused PLACE_AHEAD before pfd_en, where the reference is moved
    to lead the coming fb edge by SHORT_ERROR, then run on to stop. Runs
    that differ only in run_enable take the same steps and the same move."""
    deck = os.path.join(workdir, f"{name}.sp")
    data = os.path.join(workdir, f"{name}.txt")
    piece = os.path.join(workdir, f"{name}_placed.txt")
    write_deck(deck, title, setup, ref_delay=0.0, enable=run_enable)
    placed = ["v(xcore.ref)", "v(xcore.fb)", "v(xcore.vdd_clk)"]
    run = PipedRun(deck, os.path.join(workdir, f"{name}.log"), workdir)
    try:
        run.command(f"stop when time > {enable - PLACE_AHEAD:.6e}",
                    f"tran {TIME_STEP} {stop:.6e} 0 {TIME_STEP}")
        run.command(f"wrdata {piece} {' '.join(placed)}")
        wave = read_wrdata(piece, ["time"] + placed)
        shift = reference_shift(wave["time"], wave["v(xcore.ref)"], wave["v(xcore.fb)"],
                                edge_level(wave), enable)
        run.command(f"alter vshift dc = {1e9 * shift:.6f}", "delete all", "resume")
        run.command(f"wrdata {data} {' '.join(CORE_VECTORS)}")
    finally:
        run.close()
    return read_wrdata(data, ["time"] + CORE_VECTORS), shift


def short_preset(setup, workdir, halted=None):
    """Preset pre-rolls of the ten cycles and the time of pfd_en."""
    roll = find_preset(setup, workdir, halted=halted)
    return long_start(roll)


def short_run(setup, workdir, enable):
    """The ten cycles and their twin with pfd_en held low, one deck that
    differs only in its enable time, so that both share every step up to
    pfd_en."""
    stop = off_grid(enable + (SHORT_CYCLES + 1) * T_REF)
    say(f"ten cycles: closed run and its twin with pfd_en held low, side by side, "
        f"pfd_en at {1e9 * enable:.1f} ns")
    with ThreadPoolExecutor(max_workers=2) as pool:
        closed = pool.submit(placed_run, setup, workdir, "short", "ten cycles on transistors",
                             enable, enable, stop)
        paired = pool.submit(placed_run, setup, workdir, "twin", "ten cycles, PFD-off twin",
                             enable, NEVER, stop)
        (wave, shift), (twin, twin_shift) = closed.result(), paired.result()
    if shift != twin_shift:
        raise MeasureError(f"the twin moved its reference by {1e12 * twin_shift:.2f} ps, "
                           f"the closed run by {1e12 * shift:.2f} ps")
    figures, errors, twin_errors, start = short_figures(setup, wave, twin, enable)
    figures["reference_shift_ps"] = 1e12 * shift
    running = setup.get("running", {})
    figures["start_tank_common_v"] = running.get("tank_common", TANK_COMMON)
    figures["start_vctl_p_v"] = running.get("vctl_p", VCTL_MID)
    return figures, errors, twin_errors, start


def short_figures(setup, wave, twin, enable):
    """Figures, errors and start of the ten cycles and their twin."""
    fb_twin = crossings(twin["time"], twin["v(xcore.fb)"], edge_level(twin))
    time = wave["time"]
    level = edge_level(wave)
    fb_edges = crossings(time, wave["v(xcore.fb)"], level)

    # same start as the twin, at a frequency measured just before pfd_en
    before = (enable - START_PERIODS * T_REF, enable)
    shown = fb_edges[(fb_edges > before[0]) & (fb_edges < before[1])]
    twin_shown = fb_twin[(fb_twin > before[0]) & (fb_twin < before[1])]
    if shown.size == 0 or shown.size != twin_shown.size:
        raise MeasureError(f"{shown.size} fb edges before pfd_en in the closed run, "
                           f"{twin_shown.size} in its twin")
    twin_gap = float(np.max(np.abs(shown - twin_shown)))
    f_start = window_frequency(time, wave["v(xcore.tank_p)"], wave["v(xcore.tank_n)"],
                               *before)
    f_twin = window_frequency(twin["time"], twin["v(xcore.tank_p)"],
                              twin["v(xcore.tank_n)"], *before)
    if abs(f_start - F_TARGET) > START_REACH:
        raise MeasureError(f"the ten cycles start {1e-6 * (f_start - F_TARGET):.3f} MHz "
                           f"from lock, more than {1e-6 * START_REACH:.0f} MHz")

    ref_edges = crossings(time, wave["v(xcore.ref)"], level)
    ref_edges = ref_edges[(ref_edges > enable) & (ref_edges < time[-1] - T_REF / 2)]
    if ref_edges.size < SHORT_CYCLES:
        raise MeasureError(f"{ref_edges.size} reference edges in the ten-cycle run")
    ref_edges = ref_edges[:SHORT_CYCLES]
    errors, slips = edge_errors(ref_edges, fb_edges)
    twin_errors, _ = edge_errors(ref_edges, fb_twin)
    vco = wave["v(xcore.tank_p)"] - wave["v(xcore.tank_n)"]
    counts = vco_counts(ref_edges, crossings(time, vco, 0.0))
    divided = edges_per_period(ref_edges, crossings(time, wave["v(xcore.fb_div12)"], level),
                               T_REF)
    moved, largest_step = correction(errors)
    net = float(-np.sign(errors[0]) * drift_removed(errors, twin_errors)[-1])
    stop = float(ref_edges[-1])
    figures = {
        # The correction itself moves the VCO by a few hundredths of a
        # period each cycle, so the count is judged to the nearest period.
        "short_count_ok": int(np.all(np.abs(counts - DIVIDE) < 0.5)),
        "short_div12_ok": int(np.all(divided == 1)),
        # judged on the move less the twin's drift
        "short_sign_ok": int(net > 0.0 and slips == 0),
        "short_moved_ps": 1e12 * moved,
        "twin_moved_ps": 1e12 * float(np.sign(errors[0]) * (twin_errors[0] - twin_errors[-1])),
        "twin_gap_ps": 1e12 * twin_gap,
        "short_first_error_ps": 1e12 * float(errors[0]),
        "short_last_error_ps": 1e12 * float(errors[-1]),
        "short_largest_step_ps": 1e12 * largest_step,
        "short_count_error": float(np.max(np.abs(counts - DIVIDE))),
        "short_slips": slips,
        "short_start_offset_mhz": 1e-6 * (f_start - F_TARGET),
        "twin_start_offset_mhz": 1e-6 * (f_twin - F_TARGET),
        "short_preroll_ns": 1e9 * enable,
        "gate_offset_mv": 1e3 * (window_mean(time, wave["v(xcore.xvco.gi_p)"], *before)
                                 - window_mean(time, wave["v(xcore.vgate)"], *before)),
        "power_mw": 1e3 * average_power(time, wave["i(vsupply)"], setup["vdd"],
                                        stop - POWER_CYCLES * T_REF, stop),
        "vco_ghz": 1e-9 * diff_frequency(time, wave["v(xcore.tank_p)"],
                                         wave["v(xcore.tank_n)"], stop - VCO_WINDOW),
        "vctl_i_short_v": float(np.interp(enable, time, wave["v(xcore.vctl_i)"])),
        "k_i_core_mhz_per_v": 1e-6 * setup.get("k_i_core", float("nan")),
        "short_preset_steps": setup.get("preset_steps", 0),
    }
    if twin_gap > TWIN_GAP:
        raise MeasureError(f"fb edges before pfd_en lie {1e12 * twin_gap:.2f} ps from the "
                           f"twin's, more than {1e12 * TWIN_GAP:.1f} ps")
    start = {"vctl_i": figures["vctl_i_short_v"], "frequency": f_start,
             "vctl_p": float(np.interp(enable, time, wave["v(xcore.vctl_p)"]))}
    return figures, errors, twin_errors, start


# ---------------------------------------------------------------------------
# Comparison with the model
# ---------------------------------------------------------------------------

def characterise(setup):
    """The block figures that the step-response model and the stand-in
    need, at this corner."""
    from model_bench import characterise_params

    return characterise_params(setup["header"], setup["netlist"],
                               os.path.join(setup["workdir"], "model"), setup["vdd"],
                               setup["corner"], step_only=True)


def varactor_loads(setup, params):
    import characterise as blocks
    import settle

    bench = blocks.Setup(setup["header"], setup["netlist"],
                         os.path.join(setup["workdir"], "model"), setup["vdd"],
                         setup["corner"])
    return settle.varactor_loads(bench, setup["band"], setup["vctl_i_tuned"],
                                 params["vmid"])


def modelled_errors(setup, params, errors, start, enabled=True):
    """The model's PFD errors from a run's own start, as many as the run's."""
    from model.response import step_errors

    return step_errors(params, setup["band"], setup["trim"], start["vctl_i"],
                       start["vctl_p"], start["frequency"], float(errors[0]), errors.size,
                       enabled)


def compare_with_model(setup, params, errors, start):
    """Model started from the deck's own frequency, phase and voltages; both
    error sequences compared after their settled offsets. Both paths are
    fitted to each sequence by the same fit, because the 200 ps step is
    large enough that the fit returns less than the small-signal omega_p
    of a loop whose charge and K_p bend over the step, the model's own
    loop included."""
    from model.analysis import loop_constants
    from model.response import fit_crossover

    modelled = modelled_errors(setup, params, errors, start)
    constants = loop_constants(params, setup["trim"], setup["band"])
    fits = {}
    for name, sequence in (("deck", errors), ("model", modelled)):
        offset = float(np.mean(sequence[-LOCK_CYCLES:]))
        fits[name] = fit_crossover(sequence - offset, T_REF, constants["tau_ripple"],
                                   constants["delay"])
    omega_p, omega_n, residual = fits["deck"]
    model_p, model_n, model_residual = fits["model"]
    return {
        "settle_agree_pct": step_agreement(errors, modelled, LOCK_CYCLES),
        "wp_ratio": model_p / omega_p,
        "wn_ratio": omega_n / model_n,
        "fit_wp_mrad_s": 1e-6 * omega_p,
        "fit_wn_mrad_s": 1e-6 * omega_n,
        "model_fit_wp_mrad_s": 1e-6 * model_p,
        "model_fit_wn_mrad_s": 1e-6 * model_n,
        "model_wp_mrad_s": 1e-6 * constants["omega_p"],
        "model_wn_mrad_s": 1e-6 * constants["omega_n"],
        "wp_ratio_small_signal": constants["omega_p"] / omega_p,
        "wn_ratio_small_signal": omega_n / constants["omega_n"],
        "fit_residual_ps": 1e12 * residual,
        "model_fit_residual_ps": 1e12 * model_residual,
    }


def short_model(setup, params, errors, twin_errors, start):
    """The ten cycles against the model from the same start, each with its
    PFD-off twin removed."""
    modelled = modelled_errors(setup, params, errors, start)
    drift = modelled_errors(setup, params, errors, start, enabled=False)
    moved, model_moved, agreement = twin_agreement(errors, twin_errors, modelled, drift)
    return {"agree_pct": agreement,
            "short_twin_ok": int(abs(moved - model_moved) <= TWIN_SHARE * model_moved),
            "short_net_moved_ps": 1e12 * moved,
            "short_model_moved_ps": 1e12 * model_moved,
            "short_model_last_error_ps": 1e12 * float(modelled[-1]),
            "short_model_drift_ps": 1e12 * float(drift[0] - drift[-1])}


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


def read_errors(path, least, column="error_ps"):
    errors = []
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            errors.append(1e-12 * float(row[column]))
    if len(errors) < least:
        raise MeasureError(f"{path}: {len(errors)} cycles, need {least}")
    return np.asarray(errors)


def plot(path, wave, errors, short_errors, twin_errors, enable, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time = wave["time"]
    shown = time >= enable
    step = max(1, int(np.count_nonzero(shown) // 20000))
    t_ns = 1e9 * (time[shown][::step] - enable)

    figure, axes = plt.subplots(3, 1, sharex=False, figsize=(7, 7))
    axes[0].plot(np.arange(len(errors)), 1e12 * errors, ".-", markersize=3,
                 label="settling run, behavioural oscillator and dividers")
    axes[0].plot(np.arange(len(short_errors)), 1e12 * short_errors, "o-",
                 markersize=3, label="ten cycles, every block on transistors")
    axes[0].plot(np.arange(len(twin_errors)), 1e12 * twin_errors, "x:", markersize=3,
                 label="their twin with pfd_en held low")
    axes[0].axhline(50, color="grey", linewidth=0.5)
    axes[0].axhline(-50, color="grey", linewidth=0.5)
    axes[0].set_xlabel("reference cycle after pfd_en")
    axes[0].set_ylabel("fb - ref (ps)")
    axes[0].legend(fontsize=7)
    axes[1].plot(t_ns, wave["v(xcore.vctl_i)"][shown][::step])
    axes[1].set_ylabel("vctl_i (V)")
    axes[2].plot(t_ns, wave["v(xcore.vctl_p)"][shown][::step], linewidth=0.5)
    axes[2].set_ylabel("vctl_p (V)")
    axes[2].set_xlabel("time after pfd_en, settling run (ns)")
    axes[1].set_xlabel("time after pfd_en, settling run (ns)")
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
    wave = read_wrdata(os.path.join(folder, "loop.txt"), ["time"] + SETTLE_VECTORS)
    errors = read_errors(os.path.join(folder, "loop_errors.csv"), LOCK_CYCLES)
    short_path = os.path.join(folder, "short_errors.csv")
    short_errors, twin_errors = np.zeros(0), np.zeros(0)
    if run.get("short_run", True):
        short_errors = read_errors(short_path, SHORT_CYCLES)
        twin_errors = read_errors(short_path, SHORT_CYCLES, "twin_error_ps")
    plot(path, wave, errors, short_errors, twin_errors, float(run["enable"]), run["title"])


def write_short_csv(path, errors, twin_errors):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cycle", "error_ps", "twin_error_ps"])
        for index, (error, twin) in enumerate(zip(errors, twin_errors)):
            writer.writerow([index, f"{1e12 * error:.3f}", f"{1e12 * twin:.3f}"])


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


def settled_ok(settled):
    return "settled_offset_ps" in settled[0]


def both_runs(setup, params):
    """The settling run, and beside it the ten transistor cycles' preset
    pre-rolls, which take only the settling core's preset and vgate from
    it; then the ten cycles unless the settling run has plainly failed. The
    bench never holds more than two ngspice runs: the pair of the ten
    cycles starts once the settling run has ended."""
    import threading

    workdir = setup["workdir"]
    setup["c_var_i"], setup["c_var_p"] = varactor_loads(setup, params)
    settling = dict(setup, kind="settle", core=os.path.join(workdir, "settle_core.sp"),
                    label="settling run")
    short = dict(setup, kind="core", core=os.path.join(ROOT, "spice", "pll_core.sp"),
                 start_offset=0.0, label="ten cycles")
    found = threading.Event()
    with ThreadPoolExecutor(max_workers=1) as pool:
        pending = pool.submit(settle_run, settling, params, workdir, found)
        while not found.wait(1.0):
            if pending.done():
                break
        if not found.is_set():
            settled = pending.result()      # raises the settling run's own failure
        else:
            def halted():
                return pending.done() and (pending.exception() is not None
                                           or not settled_ok(pending.result()))

            # The first pre-roll starts from the tank level of the
            # oscillator's own deck, vctl_p at vmid and vgate at the
            # operating point of the settling core, whose bias block is
            # the same. Every later start takes the levels that the
            # pre-roll before it ran at.
            import characterise as blocks
            model_dir = blocks.Setup(setup["header"], setup["netlist"],
                                     os.path.join(workdir, "model"), setup["vdd"],
                                     setup["corner"])
            short["running"] = {"tank_common": blocks.lock_band_common(model_dir),
                                "vctl_p": params["vmid"], "vgate": settling["vgate_op"],
                                "estimated": True}
            os.makedirs(os.path.join(workdir, "short"), exist_ok=True)
            try:
                enable = short_preset(short, os.path.join(workdir, "short"), halted)
            except Halted:
                enable = None
            except Exception:
                # the settling run's own failure comes first, and a failed
                # settling run leaves the ten cycles unrun, as they would be
                # had they waited for it
                if settled_ok(pending.result()):
                    raise
                enable = None
            settled = pending.result()
    if not settled_ok(settled):
        say("ten cycles not run, the settling run has failed")
        return settled, None, short
    return settled, short_run(short, os.path.join(workdir, "short"), enable), short


def main():
    parser = argparse.ArgumentParser(description="dilcpll closed-loop bench")
    parser.add_argument("--loop", action="store_true",
                        help="run the settling run and the ten transistor cycles")
    parser.add_argument("--model", action="store_true",
                        help="run the model bench instead")
    parser.add_argument("--int-hold", action="store_true",
                        help="hold the integral pump for the whole run (a run that must fail lock_ok)")
    parser.add_argument("--cycles", type=int, default=MAX_CYCLES,
                        help=f"most reference cycles of the settling run (default {MAX_CYCLES})")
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
        say(f"plot written to {arguments.plot}")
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
        say(f"characterisation of the step-response model at {setup['corner']}")
        params = characterise(setup)
        parameter_set.save(params, os.path.join(setup["workdir"], "model_params.json"))
        setup.update(preset_from_params(params))
        say(f"characterisation done: band {setup['band']}, D {setup['d_count']} "
            f"counted on the model, trim {setup['trim']} by the logic's rule")
        settled, shortened, short = both_runs(setup, params)
        figures, wave, ref_edges, errors, enable, start = settled
        if shortened is None:
            short_figures, short_start = {}, None
            short_errors, twin_errors = np.zeros(0), np.zeros(0)
        else:
            short_figures, short_errors, twin_errors, short_start = shortened
    except (MeasureError, OSError, subprocess.SubprocessError) as failure:
        print(f"pll.py: {failure}", file=sys.stderr)
        return 1
    except Exception as failure:  # noqa: BLE001, the model's own errors
        print(f"pll.py: {type(failure).__name__}: {failure}", file=sys.stderr)
        return 1

    figures.update(short_figures)
    figures.update(band=setup["band"], trim=setup["trim"], d_count=setup["d_count"],
                   vctl_i_tuned_v=setup["vctl_i_tuned"],
                   k_p_mhz_per_v=1e-6 * setup["k_p"], k_i_mhz_per_v=1e-6 * setup["k_i"])

    # The twin check needs the model, so lock_ok stays 0 when the model
    # cannot follow the ten cycles.
    say("model from the same starts as both runs")
    comparison = "the integral path is held" if setup["hold"] else None
    if shortened is None:
        comparison = "the settling run has failed, so it has no step response to fit"
    if comparison is None:
        try:
            figures.update(compare_with_model(setup, params, errors, start))
        except Exception as failure:  # noqa: BLE001, the model's own errors
            comparison = f"settling run, {type(failure).__name__}: {failure}"
    if shortened is not None:
        try:
            figures.update(short_model(short, params, short_errors, twin_errors,
                                       short_start))
        except Exception as failure:  # noqa: BLE001, the model's own errors
            figures["short_twin_ok"] = 0
            comparison = f"ten cycles, {type(failure).__name__}: {failure}"
    if comparison:
        print(f"pll.py: no model comparison, {comparison}", file=sys.stderr)

    # lock on the two runs together
    short_ok = shortened is not None and all(
        figures[name] for name in ("short_count_ok", "short_div12_ok", "short_sign_ok",
                                   "short_twin_ok"))
    figures = dict({"lock_ok": int(bool(figures["settle_lock_ok"]) and short_ok)}, **figures)

    kind = netlist_kind(setup["netlist"])
    if setup["hold"]:
        kind += ", int_hold high"
    write_csv(os.path.join(setup["workdir"], "loop_errors.csv"), wave, ref_edges,
              errors, enable)
    if shortened is not None:
        write_short_csv(os.path.join(setup["workdir"], "short_errors.csv"), short_errors,
                        twin_errors)
    title = f"dilcpll lock transient, {setup['corner']}, {kind}"
    if arguments.plot:
        plot(arguments.plot, wave, errors, short_errors, twin_errors, enable, title)
        say(f"plot written to {arguments.plot}")
    figures["cpu_s"] = cpu_seconds()

    print(f"# netlist: {kind}")
    print("# settling run: oscillator, quadrature divider, its buffers and tspc_div12 "
          "behavioural, fitted to this corner's block decks; every other block on "
          "transistors (settle_*, settled*, loop_cycles, offsets, errors, comparison)")
    if shortened is None:
        print("# short run: not run, because the settling run slipped a cycle or let its "
              f"error pass {1e12 * ESCAPE:.0f} ps")
    else:
        print("# short run: ten reference cycles with every block on transistors, started "
              f"at the lock frequency after {1e9 * LONG_PREROLL:.0f} ns with pfd_en low "
              "from the running levels of its last preset pre-roll, and its twin with "
              "pfd_en held low from the same start (short_*, twin_*, power_mw, vco_ghz, "
              "agree_pct)")
    print(f"# trim {setup['trim']} from the logic's rule for D = {setup['d_count']} "
          f"counted on the model in band {setup['band']}")
    for band in range(BANDS):
        row = " ".join(f"{1e-9 * freq:.4f}" for freq in setup["band_table"][band])
        print(f"# band {band} at vctl_i 0.45 0.9 1.35 V: {row} GHz")
    print("# short run errors (ps): " + " ".join(f"{1e12 * value:.1f}"
                                                for value in short_errors))
    print("# twin errors (ps): " + " ".join(f"{1e12 * value:.1f}" for value in twin_errors))
    for name, value in figures.items():
        if isinstance(value, (int, np.integer)):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6g}")

    # written last, so that its presence marks a finished loop run
    with open(status, "w") as handle:
        json.dump({"enable": enable, "title": title, "figures": figures,
                   "comparison_failure": comparison, "short_run": shortened is not None},
                  handle)
    return 0


if __name__ == "__main__":
    sys.exit(main())
