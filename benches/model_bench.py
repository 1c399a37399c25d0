#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model_bench.py : loop model figures from the corner's block decks
# ---------------------------------------------------------------------------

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
from measure import MeasureError  # noqa: E402
from model import analysis, calibrate, supply  # noqa: E402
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
    return lines, figures


def main():
    try:
        values = environment()
        os.makedirs(values["workdir"], exist_ok=True)
        params, _ = characterise_corner(values["header"], values["netlist"],
                                            values["workdir"], values["vdd"],
                                            values["corner"])
        parameter_set.save(params, os.path.join(values["workdir"], "model_params.json"))
        lines, figures = report(params, values["workdir"])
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
