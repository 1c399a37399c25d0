#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model_bench.py : loop model figures from the corner's block decks
# ---------------------------------------------------------------------------

import json
import os
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

BENCHES = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(BENCHES)
for path in (BENCHES, ROOT, os.path.join(ROOT, "tb")):
    if path not in sys.path:
        sys.path.insert(0, path)

import characterise  # noqa: E402
import loop_noise  # noqa: E402
from measure import MeasureError, read_wrdata  # noqa: E402
from model import analysis, calibrate, noise, supply  # noqa: E402
from model import params as parameter_set  # noqa: E402

BW_LOW         = 3e6          # the specification's bandwidth window
BW_HIGH        = 6e6


# ---------------------------------------------------------------------------
# Characterisation
# ---------------------------------------------------------------------------

def characterise_corner(header, netlist, workdir, vdd, corner, step_only=False):
    """Run the block decks of one corner and return the parameter set and
    the raw figures behind it. step_only leaves out the supply-pushing
    runs, which only the supply-jitter figure needs."""
    setup = characterise.Setup(header, netlist, workdir, vdd, corner)
    target = characterise.F_REF * characterise.DIVIDE

    # bands, then the lock band's own points beside the pump and node decks
    with ThreadPoolExecutor(max_workers=characterise.WORKERS) as pool:
        lower = pool.submit(characterise.band_tables, setup, [0, 1, 2, 3])
        upper = pool.submit(characterise.band_tables, setup, [4, 5, 6, 7])
        tables = np.vstack([lower.result(), upper.result()])
    for band in range(characterise.BANDS):
        if np.any(np.diff(tables[band]) >= 0.0):
            raise MeasureError(f"band {band}: frequency does not fall with vctl_i")
    band = characterise.choose_band(tables, target)
    vctl_lock = characterise.lock_voltage(tables[band], target)

    with ThreadPoolExecutor(max_workers=characterise.WORKERS) as pool:
        if step_only:
            runs = [pool.submit(characterise.path_run, setup, "path", vdd, band)]
        else:
            runs = [pool.submit(characterise.path_run, setup, name, level, band)
                    for name, level in (("path_low", vdd - characterise.PATH_DELTA),
                                        ("path_high", vdd + characterise.PATH_DELTA))]
        lock = pool.submit(characterise.lock_band_points, setup, band, vctl_lock,
                           step_only)
        currents = pool.submit(characterise.current_deck, setup, vctl_lock)
        nodes = pool.submit(characterise.node_deck, setup, band, vctl_lock)
        runs = [future.result() for future in runs]
        lock, currents, nodes = lock.result(), currents.result(), nodes.result()
    if step_only:
        delays = runs[0]
    else:
        path = characterise.path_sensitivity(*runs)
        delays = path["delay"]

    # the PFD on the clock rail as the loaded core has it
    load, resistance = characterise.rail_line(nodes["rail_loads"], delays["vdd_clk"])
    pfd = characterise.pfd_deck(setup, load, nodes["vmid"])

    prop = currents["prop_up"][characterise.PFD_CODE] + currents["prop_dn"][characterise.PFD_CODE]
    gain = -pfd["charge_slope"] / (0.5 * prop)
    params = {
        "corner": corner,
        "f_ref": characterise.F_REF,
        "divide": characterise.DIVIDE,
        "vdd": vdd,
        "vco": {"vctl_i": list(characterise.VCTL_GRID),
                "bands": tables.tolist(),
                "vctl_p": list(characterise.VCTL_P_GRID),
                "f_p": list(lock["f_p"]),
                "vctl_p_ref": characterise.VCTL_REF,
                "p_band": band,
                "p_vctl_i": vctl_lock},
        "pump": dict({name: currents[name] for name in ("prop_up", "prop_dn", "int_up",
                                                        "int_dn")},
                     compliance=currents["compliance"]),
        "r_p": nodes["r_p"],
        "r_tap": nodes["r_tap"],
        "c_vctl_p": nodes["c_vctl_p"],
        "c_vctl_i": nodes["c_vctl_i"],
        "vmid": nodes["vmid"], "vtap_hi": nodes["vtap_hi"], "vtap_lo": nodes["vtap_lo"],
        "vpre": nodes["vpre"], "vwin_lo": nodes["vwin_lo"], "vwin_hi": nodes["vwin_hi"],
        "r_preset": nodes["r_preset"],
        "pfd": {"gain": gain, "overlap": pfd["overlap"], "width_gain": pfd["width_gain"],
                "chord_gain": -pfd["chord_slope"] / (0.5 * prop),
                "transfer": {"offset": [size for size, _ in pfd["charge_pairs"]],
                             "width": [-charge / (0.5 * prop)
                                       for _, charge in pfd["charge_pairs"]]},
                "locked_offset": pfd["locked_offset"],
                "even_charge_p": pfd["even_charge_p"],
                "even_charge_i": pfd["even_charge_i"]},
        "delay": {"fb_path": delays["cml_div2"] + delays["fb_buffer"] + delays["fb_divider"],
                  "ref_buf": delays["ref_buf"],
                  "cml_div2": delays["cml_div2"], "fb_buffer": delays["fb_buffer"],
                  "out_buffer": delays["out_buffer"], "fb_divider": delays["fb_divider"]},
    }
    params["clock_rail"] = {"voltage": delays["vdd_clk"], "load": load,
                            "resistance": resistance}
    if not step_only:
        rail, load = characterise.loaded_rail(nodes["rail_loads"], delays["vdd_clk"])
        nodes["transfer"]["vdd_clk"] = rail
        k_p = parameter_set.k_p(params, band, vctl_lock, params["vmid"])
        k_i = parameter_set.k_i(params, band, vctl_lock)
        params["supply"] = {
            "freqs": nodes["ripple_freqs"].tolist(),
            "transfer": {node: [[value.real, value.imag] for value in values]
                         for node, values in nodes["transfer"].items()},
            "vco": {"vdd": lock["vdd"], "pbias_vco": lock["pbias_vco"],
                    "vgate": lock["vgate"], "vctl_p": k_p, "vctl_i": k_i},
            "delay_per_volt": path["per_volt"],
            "f_vco": target,
            "clock_load": load,
        }
    parameter_set.check(params)
    return params, setup


def characterise_params(header, netlist, workdir, vdd, corner, step_only=False):
    """Parameter set of one corner (see characterise_corner)."""
    return characterise_corner(header, netlist, workdir, vdd, corner, step_only)[0]


def supply_inputs(params):
    """The parameter set's supply section with its transfers as complex."""
    inputs = dict(params["supply"])
    inputs["transfer"] = {node: [complex(real, imag) for real, imag in values]
                          for node, values in inputs["transfer"].items()}
    return inputs


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def trim_cases(params, band, d_count, logic):
    """Bandwidth and peaking at the trim the logic's rule gives for D and
    for D one count high and one count low."""
    cases = {}
    for name, count in (("d_nominal", d_count), ("d_high", d_count + 1),
                        ("d_low", d_count - 1)):
        code = calibrate.trim_code(count, logic)
        if code is None:
            raise MeasureError(f"D = {count} lies outside the trim DAC's range")
        constants = analysis.loop_constants(params, code, band)
        bandwidth, peaking = analysis.bandwidth_and_peaking(constants)
        cases[name] = {"d": count, "trim": code, "bw": bandwidth, "peaking": peaking,
                       "constants": constants}
    return cases


def worst_cases(cases):
    """Name of the case with the least bandwidth margin inside the window
    and of the case with the most peaking."""
    margin = {name: min(case["bw"] - BW_LOW, BW_HIGH - case["bw"])
              for name, case in cases.items()}
    bw_name = min(margin, key=margin.get)
    peaking_name = max(cases, key=lambda name: cases[name]["peaking"])
    return bw_name, peaking_name


def lock_figures(params, workdir):
    """lock_us and the logic's own band, trim and D, or None with the
    reason when the logic's lock bench is missing or the logic never locks
    the model. A failed Icarus run raises."""
    try:
        from lock import LockError, lock_time_us
    except ImportError:
        return None, "the logic's lock bench (tb/lock.py) is not in the project"
    try:
        return lock_time_us(params, os.path.join(workdir, "lock")), ""
    except LockError as failure:
        return None, f"the logic did not lock the model: {failure}"


# ---------------------------------------------------------------------------
# Random jitter estimate
# ---------------------------------------------------------------------------

FLOOR_STAND_INS = 4           # tspc_div12 output, feedback ref_buf, both PFD flip-flops


def _on_log(frequencies, density, offsets):
    """density interpolated log-log onto offsets."""
    logged = np.log(np.maximum(np.asarray(density, dtype=float), 1e-300))
    return np.exp(np.interp(np.log(offsets), np.log(frequencies), logged))


def pump_sources(params, constants, pumps, offsets):
    """Input-referred time densities of both pumps and of the proportional
    node's continuous sources (R_p, tap buffer, vmid and the bias).

    At lock both sides of a pump conduct for the PFD's reset overlap, and
    one side for the extra time that carries the pump's even charge. The
    noise of each state is taken above the idle node's own noise."""
    period = 1.0 / params["f_ref"]
    gain = params["pfd"]["gain"]
    overlap = params["pfd"]["overlap"]
    if not 0.0 < overlap < 0.5 * period:
        raise MeasureError(f"PFD overlap of {overlap * 1e12:.1f} ps")
    frequencies = pumps["frequency"]
    white_band = (params["f_ref"], 0.5 / overlap)
    sources = {}
    for pump, current, even in (("prop", constants["i_p"], params["pfd"]["even_charge_p"]),
                                ("int", constants["i_i"], params["pfd"]["even_charge_i"])):
        idle = pumps[(pump, "idle")] ** 2
        both = np.maximum(pumps[(pump, "both")] ** 2 - idle, 0.0)
        side = "up" if even < 0.0 else "dn"
        alone = np.maximum(pumps[(pump, side)] ** 2 - idle, 0.0)
        extra = min(abs(even) / current, 0.5 * period)
        density = (noise.gated(frequencies, both, overlap / period, white_band)
                   + noise.gated(frequencies, alone, extra / period, white_band))
        if pump == "int":
            density = density + idle
        sources[f"pump_{pump}"] = _on_log(frequencies,
                                          noise.current_to_time(density, period, gain, current),
                                          offsets)
    # The deck's own code and steering resistors fall in 'other' and are left out.
    for group in ("rp", "tap_buffer", "vmid"):
        density = pumps["idle_groups"][group] ** 2
        sources[group] = _on_log(frequencies, noise.current_to_time(density, period, gain,
                                                                    constants["i_p"]), offsets)
    return sources


def floor_sources(params, floors, slopes, offsets):
    """Time densities of the buffer and gate edges: at the PFD for those
    between the pads and the PFD, and at wck for the output cml2cmos.
    ref_buf and cml2cmos are simulated. The tspc_div12 output, the feedback
    ref_buf and both PFD flip-flops are each stood in by the ref_buf's
    figure at the slope of a ref_buf output, which drives each of them. tspc_div2 only clocks the
    logic, so it adds nothing here."""
    ref_buf, cml = floors["ref_buf"], floors["cml2cmos"]

    def edge(table, slope, rate):
        return noise.gate_jitter(table["frequency"], table["inoise_spectrum"],
                                 table["onoise_spectrum"], slope, rate, offsets)

    rate = params["f_ref"]
    feedback = (edge(ref_buf, slopes["ref_pad"], rate) + edge(cml, slopes["cml"], rate)
                + FLOOR_STAND_INS * edge(ref_buf, slopes["ref"], rate))
    output_rate = 0.5 * params["f_ref"] * params["divide"]
    return feedback, edge(cml, slopes["cml"], output_rate)


def vco_sources(estimate, offsets):
    """Free-running time densities of the oscillator and of the cml_div2
    floor, both at the tank, from the phase-noise estimate. The loop sees
    the divider's jitter as the oscillator's, so both are high-passed."""
    for key in ("offset_hz", "sources", "total_dbc_hz", "f0_hz"):
        if key not in estimate:
            raise MeasureError(f"the phase-noise estimate lacks {key}")
    if "buffer_floor" not in estimate["sources"]:
        raise MeasureError("the phase-noise estimate has no buffer_floor")
    frequencies = np.asarray(estimate["offset_hz"], dtype=float)
    if frequencies[0] > offsets[0] or frequencies[-1] < offsets[-1]:
        raise MeasureError("the phase-noise estimate does not cover 10 kHz to 100 MHz")
    total = 10.0 ** (np.asarray(estimate["total_dbc_hz"], dtype=float) / 10.0)
    floor = 10.0 ** (np.asarray(estimate["sources"]["buffer_floor"], dtype=float) / 10.0)
    if total.shape != frequencies.shape or floor.shape != frequencies.shape:
        raise MeasureError("the phase-noise estimate's curves differ in length")
    oscillator = np.maximum(total - floor, 1e-30 * total)
    carrier = estimate["f0_hz"]
    return (_on_log(frequencies, noise.phase_to_time(10.0 * np.log10(oscillator), carrier),
                    offsets),
            _on_log(frequencies, noise.phase_to_time(10.0 * np.log10(floor), carrier),
                    offsets))


def noise_inputs(params, setup, case, band):
    """Densities of every source at the corner's lock point and the
    phase-noise estimate they were taken with."""
    from phase_noise import estimate as phase_noise_estimate

    constants = case["constants"]
    vctl_i, vctl_p = constants["vctl_i"], params["vmid"]
    with ThreadPoolExecutor(max_workers=characterise.WORKERS) as pool:
        pumps = pool.submit(loop_noise.pump_deck, setup, band, case["trim"], vctl_i, vctl_p)
        floors = pool.submit(loop_noise.floor_deck, setup)
        pumps, floors = pumps.result(), floors.result()
    waves = read_wrdata(os.path.join(setup.workdir, "path_low.txt"),
                        ["time"] + characterise.PATH_VECTORS)
    slopes = loop_noise.path_slopes(waves, floors["trip"])
    estimate = phase_noise_estimate(setup.header, setup.netlist,
                                    os.path.join(setup.workdir, "phase_noise"), setup.corner,
                                    setup.vdd, band, vctl_i, vctl_p,
                                    log=lambda text: print(text, file=sys.stderr))

    offsets = noise.offsets_grid()
    sources = pump_sources(params, constants, pumps, offsets)
    sources["feedback"], sources["output_buffer"] = floor_sources(params, floors, slopes,
                                                                  offsets)
    sources["vco"], sources["cml_div2"] = vco_sources(estimate, offsets)
    sources["reference"] = noise.phase_to_time(noise.reference_profile(offsets),
                                               params["f_ref"])
    return offsets, sources, estimate


def noise_report(params, setup, case, band):
    """rj_ps and its shares at the logic's trim, or no figures with the
    reason, which leaves the jitter row unmeasured."""
    try:
        import phase_noise  # noqa: F401
    except ImportError as failure:
        reason = f"the phase-noise estimate (benches/phase_noise.py) cannot be loaded: {failure}"
        print(f"model_bench.py: {reason}", file=sys.stderr)
        return [f"# rj_ps not printed: {reason}"], []
    # A failed estimate leaves the other rows standing.
    start = cpu_seconds()
    try:
        offsets, sources, estimate = noise_inputs(params, setup, case, band)
        result = noise.output_jitter(case["constants"], offsets, sources)
    except (MeasureError, noise.NoiseError, analysis.AnalysisError, OSError, ValueError,
            KeyError, subprocess.SubprocessError) as failure:
        reason = f"the jitter estimate failed: {type(failure).__name__}: {failure}"
        print(f"model_bench.py: {reason}", file=sys.stderr)
        return [f"# rj_ps not printed: {reason}"], []
    parts = noise.shares(result)

    carrier = params["f_ref"] * params["divide"]
    profile = {"corner": setup.corner, "carrier_hz": carrier,
               "offset_hz": offsets.tolist(),
               "sources": {name: value.tolist() for name, value in result["sources"].items()},
               "total": result["total"].tolist(), "rj_ps": result["total_rms"] * 1e12}
    with open(os.path.join(setup.workdir, "noise_profile.json"), "w") as handle:
        json.dump(profile, handle)

    lines = [f"# random jitter: model estimate from .noise densities and the phase-noise "
             f"estimate at band {band}, trim {case['trim']}, "
             f"vctl_i {case['constants']['vctl_i']:.3f} V; 10 kHz to 100 MHz at the wck "
             f"rising edges (2.4 GHz); the reference profile is assumed",
             "# each source alone: " + ", ".join(f"{name} {value * 1e12:.4f} ps"
                                                  for name, value in result["rms"].items())]
    figures = [("rj_ps", result["total_rms"] * 1e12)]
    figures += [(f"rj_{name}_ps", value * 1e12) for name, value in parts.items()]
    figures += [("pn_1mhz_dbc_hz", float(estimate["estimate_1mhz_dbc_hz"])),
                ("leeson_1mhz_dbc_hz", float(estimate["leeson_1mhz_dbc_hz"])),
                ("noise_cpu_s", cpu_seconds() - start)]
    return lines, figures


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def environment():
    values = {}
    for key, name in (("header", "SIGNOFF_HEADER"), ("netlist", "SIGNOFF_NETLIST"),
                      ("workdir", "SIGNOFF_DIR"), ("vdd", "SIGNOFF_VDD")):
        value = os.environ.get(name)
        if not value:
            raise MeasureError(f"{name} is not set")
        values[key] = value
    values["vdd"] = float(values["vdd"])
    values["corner"] = os.environ.get("SIGNOFF_CORNER", "unnamed")
    return values


def report(params, workdir):
    lines = []
    logic = calibrate.logic_parameters()
    band = params["vco"]["p_band"]
    count_high, count_low, d_count = calibrate.gain_count(params, band, logic)
    lines.append(f"# model counts at band {band}: {count_high} at vtap_hi, "
                 f"{count_low} at vtap_lo, D = {d_count}")

    locked, reason = lock_figures(params, workdir)
    if locked is None:
        lines.append(f"# lock_us not printed, trim from the model's own count: {reason}")
    else:
        lines.append(f"# logic: band {locked['band']}, trim {locked['trim']}, "
                     f"D {locked['d_count']}")
        band, d_count = locked["band"], locked["d_count"]
        if calibrate.trim_code(d_count, logic) != locked["trim"]:
            raise MeasureError(f"the logic chose trim {locked['trim']} for D = {d_count}, "
                               f"the model's rule gives {calibrate.trim_code(d_count, logic)}")

    transfer = params["pfd"].get("transfer")
    if transfer is not None:
        pairs = ", ".join(f"{1e12 * size:.0f} ps {1e12 * width:.1f} ps" for size, width
                          in zip(transfer["offset"], transfer["width"]))
        lines.append(f"# PFD and pump charge as an up-minus-dn width: {pairs}")

    cases = trim_cases(params, band, d_count, logic)
    bw_name, peaking_name = worst_cases(cases)
    for name, case in cases.items():
        constants = case["constants"]
        lines.append(f"# case {name}: D {case['d']}, trim {case['trim']}, "
                     f"I_p {constants['i_p'] * 1e6:.1f} uA, "
                     f"K_p {constants['k_p'] / 1e6:.1f} MHz/V, "
                     f"K_i {constants['k_i'] / 1e6:.1f} MHz/V, "
                     f"w_p/2pi {constants['omega_p'] / 2 / np.pi / 1e6:.3f} MHz, "
                     f"w_n/2pi {constants['omega_n'] / 2 / np.pi / 1e6:.3f} MHz")

    jitter = None
    if "supply" in params:
        inputs = supply_inputs(params)
        results = {name: supply.supply_jitter(case["constants"], inputs)
                   for name, case in cases.items()}
        worst = max(results, key=lambda name: results[name]["pp"])
        jitter = results[worst]
        paths = ", ".join(f"{name} {value * 1e12:.3f} ps" for name, value
                          in jitter["paths"].items())
        lines.append(f"# supply jitter worst in case {worst} at "
                     f"{jitter['frequency'] / 1e6:.2f} MHz; each path alone: {paths}")
        rail = inputs["transfer"]["vdd_clk"]
        lines.append(f"# vdd_clk from vdd at {params['supply']['clock_load'] * 1e3:.2f} mA "
                     f"of clock load: {abs(rail[0]):.4f} at 1 MHz, {abs(rail[-1]):.4f} at "
                     f"50 MHz; static from the path runs "
                     f"{params['supply']['delay_per_volt']['vdd_clk']:.4f}")
        lines.append(f"# VCO pushing {abs(jitter['pushing_low']) / 1e6:.2f} MHz/V at 1 MHz, "
                     f"{abs(jitter['pushing_high']) / 1e6:.2f} MHz/V at 50 MHz")

    figures = [("bw_mhz", cases[bw_name]["bw"] / 1e6),
               ("peaking_db", cases[peaking_name]["peaking"])]
    for name, case in cases.items():
        figures.append((f"bw_mhz_{name}", case["bw"] / 1e6))
        figures.append((f"peaking_db_{name}", case["peaking"]))
        figures.append((f"trim_{name}", case["trim"]))
    if jitter is not None:
        figures.append(("sij_pp_ps", jitter["pp"] * 1e12))
        figures.append(("sij_bound_pp_ps", jitter["bound"] * 1e12))
    if locked is not None:
        figures.append(("lock_us", locked["lock_us"]))
    figures += [("d_count", d_count), ("band", band),
                ("pfd_gain", params["pfd"]["gain"]),
                ("pfd_chord_gain", params["pfd"]["chord_gain"]),
                ("pfd_locked_offset_ps", params["pfd"]["locked_offset"] * 1e12),
                ("pfd_overlap_ps", params["pfd"]["overlap"] * 1e12),
                ("even_charge_p_fc", params["pfd"]["even_charge_p"] * 1e15),
                ("even_charge_i_fc", params["pfd"]["even_charge_i"] * 1e15),
                ("r_p_kohm", params["r_p"] / 1e3),
                ("r_tap_ohm", params["r_tap"]),
                ("c_vctl_p_pf", params["c_vctl_p"] * 1e12),
                ("c_vctl_i_pf", params["c_vctl_i"] * 1e12),
                ("fb_path_ps", params["delay"]["fb_path"] * 1e12)]
    return lines, figures, cases["d_nominal"], band


def main():
    try:
        values = environment()
        os.makedirs(values["workdir"], exist_ok=True)
        params, setup = characterise_corner(values["header"], values["netlist"],
                                            values["workdir"], values["vdd"],
                                            values["corner"])
        parameter_set.save(params, os.path.join(values["workdir"], "model_params.json"))
        lines, figures, case, band = report(params, values["workdir"])
        noise_lines, noise_values = noise_report(params, setup, case, band)
        lines += noise_lines
        figures += noise_values
    except (MeasureError, parameter_set.ParamsError, analysis.AnalysisError,
            supply.SupplyError, calibrate.CalibrationError, OSError, ValueError, KeyError,
            subprocess.SubprocessError) as failure:
        print(f"model_bench.py: {failure}", file=sys.stderr)
        return 1
    except Exception as failure:  # lock bench errors carry their own classes
        print(f"model_bench.py: {type(failure).__name__}: {failure}", file=sys.stderr)
        return 1

    print(f"# corner {values['corner']}: loop model figures, fitted to block decks "
          f"on {values['netlist']}")
    for line in lines:
        print(line)
    for name, value in figures:
        if isinstance(value, (int, np.integer)):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
