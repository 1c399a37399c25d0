#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# pump.py : control ripple and reference spur bench
# ---------------------------------------------------------------------------

import os
import resource
import sys

import numpy as np

BENCHES = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(BENCHES)
sys.path.insert(0, BENCHES)
sys.path.insert(1, ROOT)
from measure import MeasureError, read_wrdata  # noqa: E402
from model import calibrate  # noqa: E402
from model import params as parameter_set  # noqa: E402
from simulate import run_ngspice  # noqa: E402

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

F_REF          = 200e6
T_REF          = 1.0 / F_REF
F_TARGET       = 24 * F_REF

VCTL_MID       = 0.9
VCTL_LOW       = 0.45
VCTL_HIGH      = 1.25
K_STEP         = 0.1          # half-width of the K_i chord about mid-range (V)
KP_STEP        = 0.05         # half-width of the K_p difference about vmid (V)

CASES          = os.path.join(ROOT, "tests", "cases")

TANK_COMMON    = 0.61         # running common mode of the tank (V)
CLOCK_LOAD     = 230.0        # stands in for about 6 mA of buffers and dividers on vdd_clk (Ohm)
EDGE           = 40e-12       # 0 to 100 % of the reference and feedback edges
START          = 1e-9         # first reference edge

ENABLE         = 0.3e-9       # pfd_en rises here, so the operating point finds the PFD in reset

# net integral charge is measured at two fb-after-ref offsets, then the
# ripple run sits at the secant's zero
OFFSETS        = (-20e-12, 40e-12)
SEARCH_CYCLES  = 7
SEARCH_SKIP    = 3            # cycles left to settle before the charge is integrated
RIPPLE_CYCLES  = 12
RIPPLE_SKIP    = 6            # the FFT takes the cycles after these
HARMONICS      = 4
# A 40 ps step limit moves the first ripple harmonic by 4 % (0.3 dB)
# against 5 ps at tt and takes a fifth of the CPU time.
TIME_STEP      = 40e-12

# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------


def harmonic_phasors(t, v, frequency, start, periods, harmonics):
    """Complex peak amplitudes of v at 1..harmonics times frequency, from a
    transform over exactly `periods` whole periods starting at `start`."""
    t = np.asarray(t, dtype=float).ravel()
    v = np.asarray(v, dtype=float).ravel()
    if t.size != v.size or t.size < 2:
        raise MeasureError("time and values differ in length or hold fewer than 2 samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds a non-finite value")
    if np.any(np.diff(t) <= 0.0):
        raise MeasureError("time is not strictly increasing")
    if not frequency > 0.0:
        raise MeasureError(f"frequency must be positive, got {frequency}")
    if int(periods) != periods or periods < 1:
        raise MeasureError(f"periods must be a positive integer, got {periods}")
    if int(harmonics) != harmonics or harmonics < 1:
        raise MeasureError(f"harmonics must be a positive integer, got {harmonics}")
    periods, harmonics = int(periods), int(harmonics)
    stop = start + periods / frequency
    if start < t[0] or stop > t[-1] * (1.0 + 1e-12):
        raise MeasureError(f"window {start:.4e}..{stop:.4e} s lies outside the data "
                           f"{t[0]:.4e}..{t[-1]:.4e} s")

    # resample on a uniform grid of whole periods, then one real FFT
    points = 4096 * periods
    grid = start + np.arange(points) * (stop - start) / points
    spectrum = np.fft.rfft(np.interp(grid, t, v)) * 2.0 / points
    if harmonics * periods >= spectrum.size:
        raise MeasureError(f"harmonic {harmonics} is beyond the sampled band")
    return spectrum[periods * np.arange(1, harmonics + 1)]


def spur_dbc(deviation_hz, harmonic, f_ref):
    """Sideband of a narrowband FM carrier, in dBc, for a sinusoidal frequency
    deviation of peak amplitude deviation_hz at harmonic times f_ref."""
    if not f_ref > 0.0:
        raise MeasureError(f"f_ref must be positive, got {f_ref}")
    if int(harmonic) != harmonic or harmonic < 1:
        raise MeasureError(f"harmonic must be a positive integer, got {harmonic}")
    deviation = abs(complex(deviation_hz))
    if not np.isfinite(deviation):
        raise MeasureError("deviation is not finite")
    if deviation == 0.0:
        raise MeasureError("zero deviation has no spur in dB")
    modulation_index = deviation / (harmonic * f_ref)
    return 20.0 * np.log10(modulation_index / 2.0)


def reference_spurs(k_p, k_i, ripple_p, ripple_i, f_ref):
    """Spur in dBc at each harmonic of f_ref from the complex ripple phasors
    of vctl_p and vctl_i (V) and the gains k_p and k_i (Hz/V)."""
    ripple_p = np.atleast_1d(np.asarray(ripple_p, dtype=complex))
    ripple_i = np.atleast_1d(np.asarray(ripple_i, dtype=complex))
    if ripple_p.size != ripple_i.size or ripple_p.size == 0:
        raise MeasureError("ripple phasors of vctl_p and vctl_i differ in number or are empty")
    deviation = k_p * ripple_p + k_i * ripple_i
    return [spur_dbc(value, index + 1, f_ref) for index, value in enumerate(deviation)]


def worst_spur(spurs):
    """Highest spur in dBc and its harmonic number."""
    spurs = np.asarray(spurs, dtype=float).ravel()
    if spurs.size == 0 or not np.all(np.isfinite(spurs)):
        raise MeasureError("no finite spur to pick from")
    index = int(np.argmax(spurs))
    return float(spurs[index]), index + 1


def zero_charge_offset(offset_a, charge_a, offset_b, charge_b, reach=200e-12):
    """Offset at which the net integral charge a cycle is zero, by the secant
    through two runs. Net charge is linear in the offset while both pumps
    overlap, so one secant step is exact to first order."""
    values = (offset_a, charge_a, offset_b, charge_b)
    if not all(np.isfinite(value) for value in values):
        raise MeasureError("offset search holds a non-finite value")
    if offset_a == offset_b:
        raise MeasureError("the two search offsets are equal")
    if charge_a == charge_b:
        raise MeasureError("net charge does not change with the offset")
    offset = offset_a - charge_a * (offset_b - offset_a) / (charge_b - charge_a)
    if min(abs(offset - offset_a), abs(offset - offset_b)) > reach:
        raise MeasureError(f"zero net charge lies at {offset * 1e12:.0f} ps, more than "
                           f"{reach * 1e12:.0f} ps from both search offsets")
    return float(offset)


def crossing_voltage(v_low, f_low, v_high, f_high, target):
    """Control voltage where a straight tuning line through two points meets target."""
    if f_high == f_low:
        raise MeasureError("flat tuning line")
    return v_low + (target - f_low) * (v_high - v_low) / (f_high - f_low)


def logic_trim(corner, cases=CASES, logic=None):
    """The logic's trim code at a corner, TRIM_PRODUCT over the D that the
    model counts on the corner's recorded parameter set, which the logic
    bench runs against too. Returns the code, D, the band that D was
    counted in and the file."""
    path = os.path.join(cases, f"logic_params_{corner}.json")
    params = parameter_set.load(path)
    if params["corner"] != corner:
        raise MeasureError(f"{path} holds corner {params['corner']}, not {corner}")
    logic = calibrate.logic_parameters() if logic is None else logic
    _, _, d_count = calibrate.gain_count(params, params["vco"]["p_band"], logic)
    code = calibrate.trim_code(d_count, logic)
    if code is None:
        raise MeasureError(f"D = {d_count} at {corner} lies outside the trim DAC's range")
    return code, d_count, params["vco"]["p_band"], path


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

DECK = """\
* pump bench {tag}
.include {header}
.include {netlist}

.options method=trap klu

vsupply  vdd       0          dc {{vdd}}

* references, the clock rail and its other loads
xbias    vdd 0 ibias_cp nbias_cml pbias_vco vmid vtap_hi vtap_lo vpre vwin_lo
+        vwin_hi vgate vclk_ref bias
xvreg    vdd 0 vclk_ref vdd_clk vreg_clk
rclk     vdd_clk   0          {clock_load}
xmnb     nbias_cml nbias_cml 0 0 sky130_fd_pr__nfet_01v8_lvt
+        w=10 l=0.5 nf=2 ad=2.175 as=2.175 pd=16.35 ps=16.35

* reference and feedback through 50 Ohm and their own receivers
vref     ref_src   0          pulse(0 {{vdd}} {start:.6e} {edge:.3e} {edge:.3e} {half:.6e} {period:.6e})
rref     ref_src   ref_in     50
vfb      fb_src    0          pulse(0 {{vdd}} {fb_start:.6e} {edge:.3e} {edge:.3e} {half:.6e} {period:.6e})
rfb      fb_src    fb_in      50
xrefbuf  vdd_clk 0 ref_in ref ref_buf
xfbbuf   vdd_clk 0 fb_in fb ref_buf
xrdbuf   vdd_clk 0 ref ref_log ref_buf
xfdbuf   vdd_clk 0 fb fb_log ref_buf
xrdiv2   vdd_clk 0 ref_log ref_div2 tspc_div2
xfdiv2   vdd_clk 0 fb_log fb_div2 tspc_div2

* static codes through 1 kOhm
{codes}

* phase detector and pumps
xpfd     vdd_clk 0 ref fb pfd_en up upb dn dnb pfd
xcpp     vdd 0 up upb dn dnb trim4 trim3 trim2 trim1 trim0 cal_up cal_dn
+        ibias_cp vmid vtap_hi vtap_lo vctl_p cp_prop
xcpi     vdd 0 up upb dn dnb trim4 trim3 trim2 trim1 trim0 int_hold int_preset
+        ibias_cp vpre vctl_i cp_int
xvwin    vdd 0 vctl_i vwin_lo vwin_hi vi_low vi_high vwin

* The oscillator loads both control nodes through its own varactor branches.
* Its tank is held at the running common mode, which makes it AC ground for
* the coupling capacitors.
xvco     vdd 0 pbias_vco vgate band2 band1 band0 vctl_i vctl_p tank_p tank_n vco
vtankp   tank_p    0          dc {tank}
vtankn   tank_n    0          dc {tank}

* vctl_i is held through rhold while the offset is searched, then let go
vhold    hold_src  0          dc {vctl_i:.6f}
rhold    hold_src  vctl_i     1
.ic v(vctl_i)={vctl_i:.6f}

* tap buffer impedance probe, AC only
iztap    0         xcpp.tap_out dc 0 ac 1

* estimated wire capacitance, as in the core
cw_ref   ref       0          10f
cw_fb    fb        0          10f
cw_up    up        0          6f
cw_upb   upb       0          6f
cw_dn    dn        0          6f
cw_dnb   dnb       0          6f
cw_vp    vctl_p    0          5f
cw_vi    vctl_i    0          8f
cw_ib    ibias_cp  0          15f
cw_vmid  vmid      0          10f
cw_thi   vtap_hi   0          10f
cw_tlo   vtap_lo   0          10f
cw_vpre  vpre      0          10f
cw_wlo   vwin_lo   0          10f
cw_whi   vwin_hi   0          10f
cw_vg    vgate     0          8f
cw_pb    pbias_vco 0          10f
cw_rlog  ref_log   0          4f
cw_flog  fb_log    0          4f
cw_rd2   ref_div2  0          20f
cw_fd2   fb_div2   0          20f
cw_vil   vi_low    0          20f
cw_vih   vi_high   0          20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
{body}
quit
.endc
.end
"""

SEARCH_BODY = """
ac lin 1 30meg 30meg
let tap_ohm = mag(v(xcpp.tap_out))
echo "pump tap_ohm $&tap_ohm"
destroy all
"""

SEARCH_POINT = """
* offset {index}
alter @vfb[pulse] = [ 0 {vdd} {fb_start:.6e} {edge:.3e} {edge:.3e} {half:.6e} {period:.6e} ]
tran {step} {stop:.6e} 0 {step}
meas tran q_net integ i(vhold) from={begin:.6e} to={stop_window:.6e}
echo "pump charge {index} $&q_net"
wrdata {data} v(vctl_p)
destroy all
"""

RIPPLE_BODY = """
alter rhold = 1e15
save v(vctl_p) v(vctl_i) v(vmid) v(vdd_clk)
tran {step} {stop:.6e} 0 {step}
wrdata {data} v(vctl_p) v(vctl_i) v(vmid) v(vdd_clk)
"""


def code_sources(band, trim, vdd):
    lines = []
    levels = {f"band{bit}": (band >> bit) & 1 for bit in (2, 1, 0)}
    levels.update({f"trim{bit}": (trim >> bit) & 1 for bit in (4, 3, 2, 1, 0)})
    levels.update({"int_hold": 0, "int_preset": 0, "cal_up": 0, "cal_dn": 0})
    for name, bit in levels.items():
        source = name + "_src"
        lines.append(f"v{name:<11} {source:<14} 0           dc {vdd if bit else 0}")
        lines.append(f"r{name:<11} {source:<14} {name:<11} 1k")
    lines.append(f"vpfd_en      pfd_en_src     0           pulse(0 {vdd} {ENABLE:.3e} {EDGE:.3e} {EDGE:.3e} 1 2)")
    lines.append("rpfd_en      pfd_en_src     pfd_en      1k")
    return "\n".join(lines)


def write_deck(path, setup, tag, body, fb_offset):
    text = DECK.format(
        tag=tag, header=setup["header"], netlist=setup["netlist"],
        clock_load=CLOCK_LOAD, start=START, edge=EDGE, half=T_REF / 2 - EDGE,
        period=T_REF, fb_start=START + fb_offset, tank=TANK_COMMON,
        codes=code_sources(setup["band"], setup["trim"], setup["vdd"]),
        vctl_i=setup["vctl_i"], body=body)
    with open(path, "w") as handle:
        handle.write(text)


def clock_times(cycles):
    """Stop time of a run of whole reference cycles, half a step off the grid."""
    return START + cycles * T_REF + TIME_STEP / 2


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def tune(setup, band):
    """Lock vctl_i of the band, K_i and K_p (Hz/V)."""
    from vco import tuning_sweep

    workdir = setup["workdir"]

    points = [(band, VCTL_MID - K_STEP, VCTL_MID), (band, VCTL_MID + K_STEP, VCTL_MID),
              (band, VCTL_MID, VCTL_MID - KP_STEP), (band, VCTL_MID, VCTL_MID + KP_STEP)]
    freqs = tuning_sweep(setup["header"], setup["netlist"],
                         os.path.join(workdir, "tune_gain"), points, setup["vdd"])
    if len(freqs) != len(points):
        raise MeasureError("gain sweep returned the wrong number of points")
    k_i = (freqs[1] - freqs[0]) / (2 * K_STEP)
    k_p = (freqs[3] - freqs[2]) / (2 * KP_STEP)
    if not (k_i < 0.0 and k_p < 0.0):
        raise MeasureError(f"tuning gains K_i {k_i:.4g} and K_p {k_p:.4g} Hz/V must both be negative")
    reach = crossing_voltage(VCTL_MID - K_STEP, freqs[0], VCTL_MID + K_STEP, freqs[1], F_TARGET)
    return {"band": band, "vctl_i": float(np.clip(reach, VCTL_LOW, VCTL_HIGH)),
            "k_i": k_i, "k_p": k_p}


def search_file(workdir, index):
    return os.path.join(workdir, f"pump_search_{index}.txt")


def search_offset(setup):
    """Tap buffer impedance, the net integral charge a cycle at both search
    offsets, and the offset of zero net charge."""
    workdir = setup["workdir"]
    body = SEARCH_BODY
    for index in range(len(OFFSETS)):
        if os.path.exists(search_file(workdir, index)):
            os.remove(search_file(workdir, index))
    for index, offset in enumerate(OFFSETS):
        body += SEARCH_POINT.format(
            index=index, vdd=setup["vdd"], fb_start=START + offset, edge=EDGE,
            half=T_REF / 2 - EDGE, period=T_REF, step=TIME_STEP,
            stop=clock_times(SEARCH_CYCLES), begin=START + SEARCH_SKIP * T_REF,
            stop_window=START + SEARCH_CYCLES * T_REF, data=search_file(workdir, index))
    deck = os.path.join(workdir, "pump_search.sp")
    write_deck(deck, setup, "offset search", body, OFFSETS[0])
    text, _ = run_ngspice(deck, os.path.join(workdir, "pump_search.log"), workdir)

    tap = None
    charges = {}
    for line in text.splitlines():
        cells = line.split()
        if len(cells) == 3 and cells[:2] == ["pump", "tap_ohm"]:
            tap = float(cells[2])
        elif len(cells) == 4 and cells[:2] == ["pump", "charge"]:
            charges[int(cells[2])] = float(cells[3])
    if tap is None:
        raise MeasureError("the search deck printed no tap impedance")
    missing = [index for index in range(len(OFFSETS)) if index not in charges]
    if missing:
        raise MeasureError(f"the search deck printed no charge for offsets {missing}")

    # current into vhold is charge taken off vctl_i, so the pumps' net
    # charge onto vctl_i is its negative
    cycles = SEARCH_CYCLES - SEARCH_SKIP
    per_cycle = [-charges[index] / cycles for index in range(len(OFFSETS))]
    offset = zero_charge_offset(OFFSETS[0], per_cycle[0], OFFSETS[1], per_cycle[1])

    # first ripple harmonic of vctl_p at each search offset, for the log
    ripple = []
    for index in range(len(OFFSETS)):
        wave = read_wrdata(search_file(workdir, index), ["time", "v(vctl_p)"])
        ripple.append(harmonic_phasors(wave["time"], wave["v(vctl_p)"], F_REF,
                                       START + SEARCH_SKIP * T_REF,
                                       SEARCH_CYCLES - SEARCH_SKIP, 1)[0])
    return offset, per_cycle, ripple, tap


def ripple_run(setup, offset):
    workdir = setup["workdir"]
    data = os.path.join(workdir, "pump_ripple.txt")
    if os.path.exists(data):
        os.remove(data)
    body = RIPPLE_BODY.format(step=TIME_STEP, stop=clock_times(RIPPLE_CYCLES), data=data)
    deck = os.path.join(workdir, "pump_ripple.sp")
    write_deck(deck, setup, "ripple at the static offset", body, offset)
    run_ngspice(deck, os.path.join(workdir, "pump_ripple.log"), workdir)
    names = ["v(vctl_p)", "v(vctl_i)", "v(vmid)", "v(vdd_clk)"]
    return read_wrdata(data, ["time"] + names)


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
    for key in ("header", "netlist", "workdir"):
        setup[key] = os.path.abspath(setup[key])
    setup["vdd"] = float(setup["vdd"])
    setup["corner"] = os.environ.get("SIGNOFF_CORNER", "unnamed corner")
    os.makedirs(setup["workdir"], exist_ok=True)
    return setup


def main():
    setup = environment()
    setup["trim"], d_count, band, source = logic_trim(setup["corner"])
    setup.update(tune(setup, band))

    offset, charges, search_ripple, tap = search_offset(setup)
    wave = ripple_run(setup, offset)

    time = wave["time"]
    begin = START + RIPPLE_SKIP * T_REF
    periods = RIPPLE_CYCLES - RIPPLE_SKIP
    ripple_p = harmonic_phasors(time, wave["v(vctl_p)"], F_REF, begin, periods, HARMONICS)
    ripple_i = harmonic_phasors(time, wave["v(vctl_i)"], F_REF, begin, periods, HARMONICS)
    spurs = reference_spurs(setup["k_p"], setup["k_i"], ripple_p, ripple_i, F_REF)
    worst, harmonic = worst_spur(spurs)

    # first and second half of the window, to show the ripple has settled
    half = periods // 2
    early = harmonic_phasors(time, wave["v(vctl_p)"], F_REF, begin, half, 1)[0]
    late = harmonic_phasors(time, wave["v(vctl_p)"], F_REF, begin + half * T_REF, half, 1)[0]
    window = (time >= begin) & (time <= begin + periods * T_REF)
    drift = (np.interp(begin + periods * T_REF, time, wave["v(vctl_i)"])
             - np.interp(begin, time, wave["v(vctl_i)"]))

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# corner {setup['corner']}, band {setup['band']}, trim {setup['trim']}, "
          f"schematic, ngspice CPU {cpu.ru_utime + cpu.ru_stime:.1f} s")
    print(f"# trim {setup['trim']} from the logic's rule for D = {d_count} counted on the "
          f"model's parameter set {os.path.relpath(source, ROOT)}")
    for value, charge, ripple in zip(OFFSETS, charges, search_ripple):
        alone = spur_dbc(setup["k_p"] * ripple, 1, F_REF)
        print(f"# fb {value * 1e12:+.0f} ps after ref: net integral charge {charge * 1e15:+.3f} fC "
              f"a cycle, vctl_p ripple {1e3 * abs(ripple):.3f} mV at f_ref, "
              f"{alone:.1f} dBc through K_p alone")
    print(f"spur_dbc = {worst:.2f}")
    print(f"spur_harmonic = {harmonic}")
    for index, value in enumerate(spurs):
        print(f"spur_{index + 1}_dbc = {value:.2f}")
    for index in range(HARMONICS):
        print(f"vctl_p_ripple_{index + 1}_mv = {1e3 * abs(ripple_p[index]):.4f}")
        print(f"vctl_i_ripple_{index + 1}_mv = {1e3 * abs(ripple_i[index]):.5f}")
    print(f"vctl_p_ripple_1_early_mv = {1e3 * abs(early):.4f}")
    print(f"vctl_p_ripple_1_late_mv = {1e3 * abs(late):.4f}")
    print(f"static_offset_ps = {offset * 1e12:.2f}")
    print(f"vctl_i_drift_uv = {1e6 * drift:.2f}")
    print(f"vctl_i_v = {setup['vctl_i']:.4f}")
    print(f"vctl_p_mean_v = {float(np.mean(wave['v(vctl_p)'][window])):.4f}")
    print(f"vmid_v = {float(np.mean(wave['v(vmid)'][window])):.4f}")
    print(f"vdd_clk_v = {float(np.mean(wave['v(vdd_clk)'][window])):.4f}")
    print(f"k_p_mhz_per_v = {setup['k_p'] / 1e6:.1f}")
    print(f"k_i_mhz_per_v = {setup['k_i'] / 1e6:.1f}")
    print(f"band = {setup['band']}")
    print(f"trim = {setup['trim']}")
    print(f"d_count = {d_count}")
    print(f"tap_ohm = {tap:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, parameter_set.ParamsError, calibrate.CalibrationError, KeyError,
            ValueError, OSError) as failure:
        print(f"pump bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
