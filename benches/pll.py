#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# pll.py : closed-loop lock bench of the dilcpll core
# ---------------------------------------------------------------------------

import argparse
import csv
import json
import os
import re
import subprocess
import sys

import numpy as np

BENCHES = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(BENCHES)
sys.path.insert(0, BENCHES)
from measure import (MeasureError, average_power, crossings,  # noqa: E402
                     diff_frequency, lock_ok, phase_errors, read_wrdata)
from simulate import run_ngspice  # noqa: E402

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
RUN_TIME       = 1.0e-6       # after pfd_en rises
TIME_STEP      = 4e-12        # about 50 points a cycle at 4.8 GHz
RETUNE_LIMIT   = 2e6          # free-running error that calls a second pre-roll (Hz)
LOCK_CYCLES    = 50
POWER_WINDOW   = 200e-9
VCO_WINDOW     = 100e-9
EDGE           = 50e-12       # 10 to 90 % of the reference and enable

VECTORS = ["v(xcore.ref)", "v(xcore.fb)", "v(xcore.vctl_i)", "v(xcore.vctl_p)",
           "v(xcore.tank_p)", "v(xcore.tank_n)", "v(xcore.vdd_clk)", "v(xcore.vgate)",
           "i(vsupply)"]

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
.options method=trap rshunt=1e12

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
tran {step} {stop:.6e} 0 {step}
wrdata {data} {vectors}
quit
.endc
.end
"""


def code_sources(band, trim):
    lines = []
    bits = [("band", index, (band >> index) & 1) for index in (2, 1, 0)]
    bits += [("trim", index, (trim >> index) & 1) for index in (4, 3, 2, 1, 0)]
    controls = [("int_hold", 0), ("int_preset", 0), ("cal_up", 0), ("cal_dn", 0)]
    for name, value in [(f"{kind}{index}", bit) for kind, index, bit in bits] + controls:
        level = "{vdd}" if value else "0"
        source = name + "_src"
        lines.append(f"v{name:<11} {source:<14} 0           dc {level}")
        lines.append(f"r{name:<11} {source:<14} {name:<11} 1k")
    return "\n".join(lines)


def write_deck(path, tag, setup, ref_delay, enable, stop, data):
    text = DECK.format(
        tag=tag, header=setup["header"], netlist=setup["netlist"],
        core=os.path.join(ROOT, "spice", "pll_core.sp"),
        ref_delay=ref_delay, frequency=F_REF,
        sharpness=np.arctanh(0.8) / (np.pi * F_REF * EDGE),
        codes=code_sources(setup["band"], setup["trim"]),
        enable=enable, enable_edge=EDGE / 2,
        vctl_p=VCTL_MID, vctl_i=setup["vctl_i_start"],
        tank_p=TANK_COMMON + TANK_KICK, tank_n=TANK_COMMON - TANK_KICK,
        cml_high=setup["vdd"], cml_low=setup["vdd"] - 0.5,
        vectors=" ".join(VECTORS), step=TIME_STEP, stop=stop, data=data)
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

    # two secant steps on the chosen band
    samples = [(level, freq) for level, freq in zip(levels, table[band])]
    guess = reach[band]
    for step in range(2):
        freq = tuning_sweep(header, netlist,
                            os.path.join(workdir, f"tune_lock{step}"),
                            [(band, guess, VCTL_MID)], vdd)[0]
        samples.append((guess, freq))
        others = sorted(samples[:-1], key=lambda sample: abs(sample[0] - guess))
        partner = next((sample for sample in others
                        if (sample[1] - F_TARGET) * (freq - F_TARGET) < 0), others[0])
        slope = (freq - partner[1]) / (guess - partner[0])
        guess = guess + (F_TARGET - freq) / slope
    vctl_lock = guess
    k_i_local = slope

    freq_low, freq_high = tuning_sweep(
        header, netlist, os.path.join(workdir, "tune_kp"),
        [(band, vctl_lock, KP_LOW), (band, vctl_lock, KP_HIGH)], vdd)
    k_p = (freq_high - freq_low) / (KP_HIGH - KP_LOW)
    if k_p == 0.0:
        raise MeasureError("proportional varactor shows no gain")
    trim = int(round(TARGET_GAIN / (UNIT_CURRENT * abs(k_p))))
    trim = min(max(trim, CODE_MIN), CODE_MAX)

    return {"band": band, "trim": trim, "vctl_i_lock": vctl_lock,
            "vctl_i_tuned": vctl_lock, "k_i_local": k_i_local, "k_p": k_p,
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
    """Short run with the PFD off: fb edge times, ref_buf delay, free-running
    frequency."""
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
    ref_buf_delay = float(np.mean(late % T_REF))
    steady = fb_edges[fb_edges > PREROLL / 2]
    if steady.size < 3:
        raise MeasureError("the feedback divider did not start in the pre-roll")
    f_vco = DIVIDE / float(np.mean(np.diff(steady)))
    return fb_edges, ref_buf_delay, f_vco


def edge_errors(ref_edges, fb_edges):
    """Nearest fb edge minus ref edge with no slip check, and the number of
    reference cycles that did not hold exactly one fb edge."""
    after = np.clip(np.searchsorted(fb_edges, ref_edges), 0, fb_edges.size - 1)
    before = np.clip(after - 1, 0, fb_edges.size - 1)
    late = fb_edges[after] - ref_edges
    early = fb_edges[before] - ref_edges
    nearest = np.abs(late) < np.abs(early)
    chosen = np.where(nearest, after, before)
    return np.where(nearest, late, early), int(np.count_nonzero(np.diff(chosen) != 1))


def loop_run(setup, workdir):
    fb_edges, ref_buf_delay, f_vco = pre_roll(setup, workdir, "preroll_tuned")

    # The whole core can run off the tuning bench's frequency, so the preset
    # is corrected once from the free-running frequency of the pre-roll.
    expected = F_TARGET + setup["k_i_local"] * START_OFFSET
    if abs(f_vco - expected) > RETUNE_LIMIT:
        setup["vctl_i_lock"] = (setup["vctl_i_start"]
                                + (F_TARGET - f_vco) / setup["k_i_local"])
        setup["vctl_i_start"] = setup["vctl_i_lock"] + START_OFFSET
        fb_edges, ref_buf_delay, f_vco = pre_roll(setup, workdir, "preroll")

    # enable half a period before the chosen fb edge, so the next ref edge
    # arrives first and is the only one before that fb edge
    chosen = fb_edges[fb_edges > PREROLL + T_REF / 2]
    if chosen.size == 0:
        raise MeasureError("no feedback edge after the pre-roll")
    fb_edge = float(chosen[0])
    enable = fb_edge - T_REF / 2
    ref_delay = (fb_edge - INITIAL_ERROR - ref_buf_delay) % T_REF
    stop = off_grid(enable + RUN_TIME)

    deck = os.path.join(workdir, "loop.sp")
    data = os.path.join(workdir, "loop.txt")
    write_deck(deck, "lock transient", setup, ref_delay=ref_delay, enable=enable,
               stop=stop, data=data)
    _, cpu = run_ngspice(deck, os.path.join(workdir, "loop.log"), workdir)

    wave = read_wrdata(data, ["time"] + VECTORS)
    time = wave["time"]
    stop = time[-1]
    level = edge_level(wave)
    ref_edges = crossings(time, wave["v(xcore.ref)"], level)
    ref_edges = ref_edges[(ref_edges > enable) & (ref_edges < stop - T_REF / 2)]
    fb_all = crossings(time, wave["v(xcore.fb)"], level)
    if fb_all.size == 0 or ref_edges.size < LOCK_CYCLES:
        raise MeasureError("too few reference or feedback edges in the loop run")
    try:
        errors = phase_errors(ref_edges, fb_all, T_REF)
        slips = 0
    except MeasureError:
        errors, slips = edge_errors(ref_edges, fb_all)

    # a slip during acquisition is allowed, a slip in the lock window is not
    try:
        ok, offset, spread = lock_ok(
            phase_errors(ref_edges[-LOCK_CYCLES:], fb_all, T_REF), LOCK_CYCLES)
    except MeasureError:
        window = errors[-LOCK_CYCLES:]
        ok, offset, spread = 0, float(np.mean(window)), float(np.ptp(window))

    figures = {
        "lock_ok": ok,
        "power_mw": 1e3 * average_power(time, wave["i(vsupply)"], setup["vdd"],
                                        stop - POWER_WINDOW, stop),
        "settled_offset_ps": 1e12 * offset,
        "settled_spread_ps": 1e12 * spread,
        "initial_error_ps": 1e12 * float(errors[0]),
        "start_offset_mhz": 1e-6 * (f_vco - F_TARGET),
        "cycle_slips": slips,
        "vco_ghz": 1e-9 * diff_frequency(time, wave["v(xcore.tank_p)"],
                                         wave["v(xcore.tank_n)"], stop - VCO_WINDOW),
        "band": setup["band"],
        "trim": setup["trim"],
        "vctl_i_lock_v": setup["vctl_i_lock"],
        "vctl_i_tuned_v": setup["vctl_i_tuned"],
        "k_p_mhz_per_v": 1e-6 * setup["k_p"],
        "k_i_mhz_per_v": 1e-6 * setup["k_i"],
        "cpu_s": cpu,
    }
    return figures, wave, ref_edges, errors, enable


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


def main():
    parser = argparse.ArgumentParser(description="dilcpll closed-loop bench")
    parser.add_argument("--loop", action="store_true",
                        help="run the closed-loop transient of the whole core")
    parser.add_argument("--plot", metavar="PATH",
                        help="write the lock transient as a PNG")
    parser.add_argument("--from", dest="source", metavar="DIR",
                        help="plot the loop run already in DIR instead of running")
    arguments = parser.parse_args()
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
        parser.error("only the closed-loop bench (--loop) is available")

    try:
        setup = environment()
        os.makedirs(setup["workdir"], exist_ok=True)
        setup.update(choose_preset(setup["header"], setup["netlist"],
                                   setup["workdir"], setup["vdd"]))
        setup["vctl_i_start"] = setup["vctl_i_lock"] + START_OFFSET
        figures, wave, ref_edges, errors, enable = loop_run(setup, setup["workdir"])
    except (MeasureError, OSError, subprocess.SubprocessError) as failure:
        print(f"pll.py: {failure}", file=sys.stderr)
        return 1

    kind = netlist_kind(setup["netlist"])
    write_csv(os.path.join(setup["workdir"], "loop_errors.csv"), wave, ref_edges,
              errors, enable)
    title = f"dilcpll lock transient, {setup['corner']}, {kind}"
    with open(os.path.join(setup["workdir"], "loop_run.json"), "w") as handle:
        json.dump({"enable": enable, "title": title}, handle)
    if arguments.plot:
        plot(arguments.plot, wave, errors, enable, title)

    print(f"# netlist: {kind}")
    for band in range(BANDS):
        row = " ".join(f"{1e-9 * freq:.4f}" for freq in setup["band_table"][band])
        print(f"# band {band} at vctl_i 0.45 0.9 1.35 V: {row} GHz")
    for name, value in figures.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
