# dilcpll

dilcpll is the 4.8 GHz clock source of a DRAM PHY on SKY130. It multiplies a
200 MHz reference by 24 in an integer-N charge-pump PLL and delivers a 2.4 GHz
write clock and its quadrature strobe through a CML divide-by-2. The loop has
separate proportional and integral paths, the oscillator is a complementary LC
VCO with a 3-bit capacitor bank, and every timing node is kept away from the
memory controller's supply: the varactors are AC-coupled and biased from
ground-referred references, and the CMOS clock path runs from vdd_clk, a
native-follower rail. It runs from 1.8 V ±5 % over -40 to 125 °C. With
slow transistors below 45 °C at 1.71 V and below 20 °C at 1.89 V, and with
typical transistors below -20 °C at 1.71 V, the cml2cmos buffers do not
switch, so wck, dqs and the feedback clock carry no clock and the loop does
not lock (datasheet section 10).

Every analog block is a hand-written SPICE subcircuit on the SKY130 devices
(spice/). In ngspice the loop settles with every block on transistors but
the oscillator and dividers, which are fitted stand-ins there, and corrects
a phase error with every block on transistors. The control
logic (rtl/, SystemVerilog) starts the loop, searches the band, trims the pump
current and detects lock; its cocotb bench closes its loops around the
sampled z-domain loop model (model/), which is fitted at each corner to block
benches run in the same command. The CML divider is drawn in Magic from the
kit's device generators (layout/cml_div2.tcl), signed off on its own with
its extraction, and simulated from that extraction in every bench that
holds it, the loop's included. The logic goes through the kit's stock
OpenROAD flow (flow/), and the random jitter row rests on a Kurokawa estimate
of the oscillator's phase noise carried through the loop model. The
quadrature row is missed after six recorded attempts, and the output buffer
with a differential first decision is not built. They are listed in
signoff/pending. The datasheet is doc/datasheet.rst.

## 1 Block diagram

The signal path is shown below.

```
ref_in ─ ref_buf ─┬─ pfd ─┬─ cp_prop ─ vctl_p ─ small varactor ─┐
                  │       └─ cp_int ── vctl_i ─ large varactor ─┤
                  │                      └─ vwin (window flags) vco ═ coil (pi model)
                  │    ┌────────────────────────────────────────┘
                  │    cml_div2 (I, Q at 2.4 GHz, clock AC-coupled)
                  │      ├─ cml2cmos ×2 ── wck_p/n, dqs_p/n
                  │      ├─ cml2cmos (I) ── tspc_div12 ── ref_buf ── fb (200 MHz) ── pfd
                  │      └─ cml2cmos (Q, dummy load)
                  ├─ ref_buf ── tspc_div2 ── ref_div2 (100 MHz logic clock)
                  fb ── ref_buf ── tspc_div2 ── fb_div2 (100 MHz, counted)
bias feeds the pumps, VCO tail, CML tails, tap and window references, vgate
vreg_clk makes vdd_clk for the buffers, pfd, cml2cmos and the TSPC dividers
pll_ctrl (rtl/) sets band, trim, pfd_en, int_hold, int_preset, cal_up, cal_dn
```

The frequency falls as either control voltage rises, because more control
voltage inverts more of the varactor channel. Both pumps therefore discharge
their control node on up and charge it on dn. Band code 0 is the fastest band.
fb reaches the PFD through a ref_buf of its own with the same load as ref, so
both PFD inputs see the same edge. Each pump stops sourcing current near
1.3 V (1.26 V at ss, 1.35 V at ff), which keeps the varactors' gate-to-well
voltage at or under 1.95 V, so the usable range of vctl_i is 0.45 to 1.25 V.

## 2 Results

The figures below come from one run of `.ci/run` in a fresh clone with an
empty HOME (8 cores), on commit 2cde8da; the same run on commit ca04911,
whose decks are unchanged, gave the same figures. Rows marked model come from the
z-domain loop model fitted to block benches at the same corner. Rows marked
ext come from the extracted layout of cml_div2 (Magic, capacitance only):
since that layout key is in signoff/dilcpll.toml, every bench that holds the
divider simulates its extraction (vco, pump, model, loop, cml, div, quad,
clockpath) and the rest of each deck is schematic. signoff's table labels those rows
"on the schematic", although the netlist it wrote for cml_div2 is the
extraction. Rows marked settling come from the loop bench's settling run,
whose oscillator and dividers are behavioural. All other rows come from the
schematic, with junction areas and estimated wire loads. doc/datasheet.rst
gives every row of the run.

| Figure | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Lowest frequency, all bands (GHz), ext | ≤ 4.68 | 4.415 | 4.258 | 4.564 | vco |
| Highest frequency, all bands (GHz), ext | ≥ 4.92 | 5.236 | 5.092 | 5.332 | vco |
| Least adjacent band overlap (%), ext | ≥ 30 | 70.2 | 68.1 | 70.4 | vco |
| Varactor gate-to-well voltage, worst (V), ext | ≤ 1.95 | 1.875 | 1.769 | 1.927 | vco |
| Random jitter estimate, 10 kHz to 100 MHz (ps rms), model, ext | ≤ 1.5 | 1.04 | 0.88 | 1.39 | model |
| Bandwidth after trim, worst of D and D ± 1 (MHz), model, ext | 3 to 6 | 3.66 | 3.89 | 3.68 | model |
| Peaking, worst of D and D ± 1 (dB), model, ext | ≤ 1.5 | 0.92 | 0.67 | 1.16 | model |
| Supply-induced jitter, 20 mV pp 1 to 50 MHz (ps pp), model, ext | ≤ 5 | 4.24 | 3.45 | 1.42 | model |
| Lock from reset, RTL against the model (µs) | ≤ 12 | 9.77 | 9.77 | 9.77 | model |
| Reference spur (dBc), ext | ≤ -42 | -60.7 | -59.9 | -64.0 | pump |
| Quadrature error, worst of 30 seeds, every seed measured (deg), ext | ±3 | 5.41 | -6.91 | -5.15 | quad |
| Closed loop lock_ok, both runs and the PFD-off twin, ext | 1 | 1 | 1 | 1 | loop |
| Ten transistor cycles: model against the closed run less its twin (%), ext | ≤ 20 | 3.8 | 5.3 | 2.0 | loop |
| Ten cycles: error moved, closed run less twin (ps), ext | | 65.0 | 52.3 | 64.5 | loop |
| Model ω_p over fitted ω_p, both fitted to the step, settling | 0.8 to 1.2 | 1.03 | 1.11 | 0.91 | loop |
| Fitted ω_n over the model's, settling | 0.7 to 1.3 | 1.01 | 0.98 | 1.11 | loop |
| Settling run against the model, phase-step gap (%), settling | ≤ 20 | 11.4 | 15.1 | 6.0 | loop |
| Settling run: offset, spread of the last 50 PFD errors (ps), settling | ±50, < 10 | 7.9, 3.9 | 12.7, 3.1 | 2.0, 1.7 | loop |
| Power, ten transistor cycles (mW), ext | ≤ 40 at tt | 27.1 | 22.2 | 33.0 | loop |
| Loop bench band, D, trim | | 3, 11, 14 | 1, 12, 13 | 5, 10, 15 | loop |
| Logic bench failures, reset unknowns | 0, 0 | 0, 0 | | | logic |
| Route violations, worst setup and hold slack over slow and fast with 5 % derate (ns) | 0, ≥ 0, ≥ 0 | 0, 0.428, 0.151 | | | flow |
| vdd to vdd_clk rejection, worst of 1 to 50 MHz (dB) | ≥ 26 | 28.3 | 26.2 | 30.2 | bias |
| Tap buffer output impedance at 30 MHz (Ω) | ≤ 250 | 87.5 | 210.2 | 36.1 | cp |
| Integral pump offset behind the real PFD, worst of codes 8, 13, 14, 15, 17, 31 (ps) | ±15 | 5.9 | 10.4 | -5.4 | cp_offset |
| vi_high and vi_low trip against vwin_hi and vwin_lo (mV) | ±10 | -2.3, 1.2 | -2.1, 1.0 | -3.2, 1.5 | cp_window |
| vctl_i preset settling to 1 % (ns), hold droop (mV/µs) | ≤ 1200, ±1 | 761, -0.003 | 1019, 0.002 | 564, -0.004 | cp_window |
| Feedback buffer duty at tspc_div12 (%), ext | 45 to 55 | 49.3 | 49.1 | 50.3 | div |
| Output-path delay pushing (ps/V of vdd), ext | | -40.2 | -53.5 | -29.4 | cml |
| Clock path runs at 1.71 and 1.89 V and -40, 27 and 125 °C (wck, dqs, fb_div2), ext; `signoff sim` on commit 70f1411 | 1 at each | 0 at 1.71 V, -40 °C | 0 at -40 °C, and at 1.71 V, 27 °C | 1 | clockpath |
| Divider: highest clock still halved (GHz), ext | ≥ 5.4 | 11.6 | 9.6 | 11.6 | divider |

Every row of the specification is met except the quadrature row, which is
listed with its figures and attempts in signoff/pending. The project's
clock_path_cold and clock_path_room rows are missed at the crossings named
above and are listed there too. The stretch rows of
random jitter (1.2 ps) and supply-induced jitter (3 ps) are missed at ff and
at tt and ss. The divider's own crossing spreads 0.6 to 0.8° sigma over the
seeds, so nearly all of the quadrature spread lies in the present
AC-coupled inverter-chain buffers. The loop and pump benches take the trim
code from the logic's rule (TRIM_PRODUCT 155 over the D that the model
counts in the band where D is counted) and print it. The model bench runs
the RTL in Icarus, whose own D and trim (12 and 13 at tt and ss, 10 and 15
at ff) give the bandwidth and peaking rows. The supply-induced jitter is the
coherent sum of the VCO pushing high-passed by the loop, the output-path
pushing and the feedback path less ref_buf.

The lock transient below is the loop bench's tt run in `.ci/run` on commit
2cde8da, drawn by `benches/pll.py --plot` (the settling run with a
behavioural oscillator and dividers, the ten cycles on transistors with the
extracted divider).

![Lock transient, schematic with the extracted divider](doc/lock_transient.png)

## 3 Divider layout

cml_div2 and its tail-bias branch are drawn by layout/cml_div2.tcl, a Magic
script that places the kit's device generators and wires them with its own
rectangles and vias. The master (I) latch and the slave (Q) latch are mirror
images about the cell's centre line. The track and clock pairs are laid out
AABBBBAA and the hold pairs ABBAABBA, with grounded dummies at every array
end. The two tails and the mirror diode share one common-centroid array, and
both clock phases reach the four clock switches over mirror-equal wires. The
figures below come from `signoff run signoff/cml_div2.toml` in the CI run
of commit 2cde8da. Each latch runs 2.0 mA from 20 tail fingers into 303 Ω
loads, with a hold pair 1.5 times the track pair's width, which keeps the
latch regenerating at 1.71 V, 125 °C with low resistors.

| Figure | Value |
|---|---|
| Cell area (µm²) | 3514 |
| Extracted wiring capacitance, all nets (fF) | 361.6 |
| Extracted capacitance lines on i_p, i_n, q_p, q_n (fF) | 30.1, 29.3, 30.4, 29.5 |
| DRC (KLayout deck and Magic's full rules, antenna and density rules not run), LVS | clean, match |

![cml_div2 layout, drawn by KLayout from build/layout/cml_div2.gds](doc/cml_div2_layout.png)

## 4 Set-up and use

Two commands do all set-up on a fresh machine. The first runs the main job,
the loop bench's two runs at the typical corner, and writes the
lock-transient plot to doc/lock_transient.png. The second runs the tests.

```
make loop
make test
```

Both install what they need (Debian's make and rsync, and numpy, matplotlib,
pytest and cocotb 2.1 from PyPI) on their first run. The machine must already
hold ngspice 45, Icarus Verilog 13, Yosys, Magic, Netgen, KLayout, OpenROAD
with its flow scripts in $FLOW_HOME, the SKY130 kit under $PDK_ROOT and
`signoff`, the project's sign-off tool. Both commands
first draw the divider into build/layout/ (`make layout`). `make test` runs the pytest suite and
then `signoff run` on every configuration in signoff/. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the
pending list, signoff/pending, which `make test` prints first.

While designing, one bench is run at one corner, for example
`signoff sim signoff/dilcpll.toml vco --corner tt`. `make blocks` runs every
block bench at `CORNER` (default tt), `make logic` the logic bench with a
latch check of the synthesised logic, `make flow` the logic through the
stock OpenROAD flow with its layout picture (the flow's own `make lvs` fails
on sky130hd as installed and is not run), and `make crossings` the block
benches at the corner crossings (doc/crossings.rst, outside CI). After a
sign-off run, `make datasheet` and `make tuning-plot` rewrite the
datasheet's results and the tuning curves from build/signoff.

## 5 Verification

The benches are listed in the following table.

| Bench | Kind | Figures |
|---|---|---|
| vco | command, benches/vco.py | band coverage and overlap, varactor stress from the pumps' compliance; K per band, pushing |
| pump | command, benches/pump.py | reference spur at the loop's own static offset, control ripple, tap impedance |
| model | command, benches/pll.py --model | bandwidth, peaking, supply-induced jitter, random jitter with the oscillator's phase-noise estimate, lock time (model, with the RTL in Icarus) |
| loop | command, benches/pll.py --loop | lock_ok, power; settling run with behavioural oscillator and dividers, ten transistor cycles, model comparison, CPU |
| logic | command, tb/logic_bench.py | failed checks of the cocotb bench against the model, unknown outputs after reset |
| flow | command, flow/run_flow.py | the logic through the kit's stock OpenROAD flow on sky130hd: violations after detailed routing, worst setup and hold slack over the slow and fast corners with a 5 % derate |
| bias | deck, benches/bias.sp | references, vdd_clk, rail rejection, start-up and settling after a supply ramp |
| cp, cp_window, cp_offset | decks | pump currents, tap buffer, preset, window trips, integral pump offset behind the real PFD, one case a run |
| pfd | deck, benches/pfd.sp | up minus dn against offset, reset overlap, outputs while disabled |
| div | deck, benches/div.sp | division ratios from the real feedback buffer on vreg_clk, with a rail 100 mV lower; feedback duty at tspc_div12 |
| cml | deck, benches/cml.sp | division at 4.4, 4.8 and 5.2 GHz, systematic quadrature error, duty, currents |
| clockpath | deck, benches/clockpath.sp | the clock path of the core (bias, vreg_clk, divider, four buffers with their loads, tspc_div12, the logic /2) at 1.71 and 1.89 V and -40, 27 and 125 °C: wck_p and dqs_p crossing half of vdd_clk at half the tank frequency, fb_div2 toggling |
| quad | deck, benches/quad.sp | wck against dqs at differential crossings, rising and falling, over 30 seeds; CML error and duties in the log |
| divider | deck, benches/divider.sp (signoff/cml_div2.toml) | highest clock, in 400 MHz steps up to 11.6 GHz, that the extracted divider still halves from the tank's swing and source resistance |

The closed loop on transistors took 67 to 99 CPU minutes a corner for 1.0 us,
so the loop bench makes the specification's two runs instead. It first runs
the characterisation of the step-response model at its corner. The settling
run keeps the PFD, both pumps, the bias, vreg_clk, the ref_bufs and the
logic-clock dividers on transistors and replaces the oscillator, cml_div2, its
four cml2cmos and tspc_div12 with a stand-in fitted at that corner: the lock
band's tuning tables over vctl_i and vctl_p, the varactors' measured load on
both control nodes, the path delay from the tank to fb_div12 and the clock
path's draw on vdd_clk (benches/settle.py). It starts from the band and trim
of the measured tables, vctl_p = vmid and vctl_i 30 mV from its lock value,
with about 200 ps of phase error when pfd_en rises. A dead integral path
would leave about 90 ps of static error from that start. The run goes on in
200 ns pieces until lock has held over 100 reference cycles, up to 600
cycles. The second run takes ten reference cycles with every block on
transistors. It starts the tank common mode, vctl_p and the four varactor
gates at the levels that the last preset pre-roll ran at, so a pre-roll of
80 ns with the PFD off leaves the gates within about 0.5 mV of vgate. The
start frequency is measured over the last four periods before pfd_en, and
20 ns before pfd_en the reference is moved from the oscillator's own fb
edges so that the error at pfd_en is 100 ps. A twin of the same deck runs
beside it with pfd_en held low, taking the same time steps up to pfd_en,
and the correction is the closed run's movement less the twin's drift. The
run must show one fb_div12 edge of the real tspc_div12 and 24 VCO periods
in each reference period, and a correction of the right sign. The model,
started from the same frequency and phase and carrying each pump's even
charge (measured with held_p at the tap level), must follow that correction
within 20 % (loop.agree_pct). lock_ok is 1 when the ten cycles and the twin
check hold and the settling run's last 50 PFD edge differences lie within
±50 ps with a spread under 10 ps. Once the settling run has found its
preset, the ten cycles' preset pre-rolls run beside it, and the ten cycles
and their twin start when it has ended, so the bench holds at most two
ngspice runs. If the settling run slips a cycle or its error passes twice
the start error at a piece end, the bench prints lock_ok = 0 and what it
measured, starts no further pre-roll and runs no ten cycles, so their rows
fail as not measured. The power comes from the ten transistor cycles.
The settling run is compared with the model by its own project row
(settle_agree_pct), after both settled offsets are removed, and ω_p and ω_n
are fitted to both by the same fit. `make loop` prints a line at each stage
(characterisation, each settling piece, the ten cycles and their twin, the
plot's path).

The planted faults are patches in tests/faults/ that signoff applies to a
copy: a halved unit current of the proportional pump DAC (must fail the
bandwidth row), the bit-2 bank switch driven from band1 (must fail the band
overlap row), an inverted band-search comparison (must fail the logic bench)
a tail contact left out of the divider's layout script (must fail LVS) and
the proportional pump's up and dn swapped at its instance in pll_core, a
wiring slip that both loop runs hold (must fail lock_typical).

The quad bench clocks the divider from a source with the tank's
swing at the corner and half of the tank's parallel loss (199 Ω a side),
with vdd_clk from vreg_clk, the four cml2cmos loaded as in the core and
tspc_div12 on fbclk. After 10 ns it averages four cycles of the differential
crossings of wck and dqs and prints the worse of the rising and falling
errors, with the differential slope at the buffer inputs and the divider's
own I-to-Q error (quad_cml_deg) in the log. The four divider outputs carry a
nodeset that starts the latches in a divided state, and every one of the 90
seeds converges. A seed that still found no operating point would be stopped
after 4 minutes (the bench's 2, doubled by patience) and fail the row as not
measured.

The oscillator's phase noise is an estimate by the Kurokawa perturbation
method (benches/phase_noise.py, described in doc/phase_noise.rst): single
tones injected for each noise mode around the first four harmonics give the
up-conversion gains, .noise at twelve bias points over the cycle gives each
mode's density, and the divider's floor is added. It is printed beside
Leeson's tank formula with the measured tank Q, power and swing at 1 MHz.
The estimate lies 26 to 34 dB above Leeson's figure, because white noise of
the bias line on pbias_vco, multiplied by the tail mirror, and the thermal
noise of the varactor gate resistors move the frequency, and Leeson's
formula holds neither. The tank, the pairs, the varactors and the divider's
loading alone come within 5 dB of it.

Random jitter is a model estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. The model bench takes each source's density at its own corner's lock point (the band, vctl_i, vmid and trim that its characterisation and the logic find) and carries it to the output through the z-domain loop. The VCO and the cml_div2 floor are high-passed by 1 - H, and the reference, the feedback buffers and the PFD are low-passed by H. The pumps, R_p, the tap buffer and vmid enter through the proportional or integral branch of H. rj_ps is integrated from 10 kHz to 100 MHz at the rising edges of wck (2.4 GHz), which is the jitter in seconds at 4.8 GHz plus the output cml2cmos floor. The densities come from the sources in the following table.

| Source | Density |
|---|---|
| VCO and cml_div2 floor | phase-noise estimate (Kurokawa method, doc/phase_noise.rst) |
| Reference | assumed 200 MHz crystal-derived clock: -125 dBc/Hz at 1 kHz, -135 dBc/Hz at 10 kHz, -145 dBc/Hz at 100 kHz, -150 dBc/Hz floor from 1 MHz |
| Pumps | .noise of both pumps with their outputs held at the lock voltages, in each steering state, scaled by the on-time per reference period (the PFD's reset overlap for both sides, plus the even charge over the pump current for one side); noise correlated over many periods passes as the square of that share, white noise as the share |
| R_p, tap buffer, vmid and bias | .noise of the idle proportional node, split by device (R_p's thermal and flicker noise at the corner's temperature) |
| ref_buf, feedback cml2cmos | .noise at each gate's switching point, referred to its input by its largest gain and divided by the input slope from the clock-path run |
| tspc_div12 output, feedback ref_buf, PFD flip-flops | not simulated; each stood in by the ref_buf's figure at a ref_buf output slope |
| output cml2cmos | as the feedback cml2cmos, at the 2.4 GHz edge rate, not filtered by the loop |

The bench prints each share beside rj_ps (rj_vco_ps, rj_ref_ps, rj_pump_ps, rj_rp_ps, rj_tap_ps, rj_vmid_ps, rj_div_ps), the phase-noise estimate and Leeson's figure at 1 MHz (pn_1mhz_dbc_hz, leeson_1mhz_dbc_hz) and the CPU of the estimate (noise_cpu_s). doc/phase_noise.png shows the output phase noise by source at tt. It is written by `python3 model/noise.py --plot RUN/spec/model/tt/noise_profile.json --out doc/phase_noise.png --command COMMAND --commit COMMIT` from a model bench run.

The estimate at each corner is given in the following table (model, on
schematic blocks with the extracted cml_div2, model bench of `.ci/run` on
commit 2cde8da).

| Figure | tt | ss | ff |
|---|---|---|---|
| band, trim | 3, 13 | 1, 13 | 5, 15 |
| rj_ps | 1.040 | 0.876 | 1.388 |
| rj_vco_ps | 0.921 | 0.595 | 1.343 |
| rj_ref_ps | 0.091 | 0.091 | 0.093 |
| rj_pump_ps | 0.260 | 0.287 | 0.225 |
| rj_rp_ps | 0.048 | 0.065 | 0.033 |
| rj_tap_ps | 0.377 | 0.550 | 0.233 |
| rj_vmid_ps | 0.090 | 0.103 | 0.074 |
| rj_div_ps | 0.074 | 0.076 | 0.055 |
| pn_1mhz_dbc_hz | -91.9 | -95.8 | -88.3 |
| leeson_1mhz_dbc_hz | -122.8 | -122.1 | -122.7 |

The VCO share rests on the phase-noise estimate, which lies 26 to 34 dB above
Leeson's figure at 1 MHz, so rj_vco_ps will fall if that gap closes. Of the
loop's own sources the tap buffer is the largest. At tt and 1 MHz about
three quarters of its noise comes from the nfet mirror of its folded-cascode
amplifier (xtama, xtamb), mostly flicker, and less from its native input
pair.

![Output phase noise by source at tt, model estimate](doc/phase_noise.png)

CI time: the whole `.ci/run` of commit ca04911 took 33.5 minutes of wall
time on 8 cores and 188.1 CPU minutes (186.2 user and 1.8 system, from
`time bash .ci/run` in a fresh clone with an empty HOME, with nothing else
running on the machine), fault reruns included. That is over the project's
own budget for CI, which keeps the CPU time of all CI's benches under 180
minutes so that CI finishes within its 120 minutes of wall time on a 2-core
machine. The decks are the same as in the run of commit 2cde8da, which took
28.5 minutes and 163.4 CPU minutes (161.8 user and 1.6 system) on the same
machine; the loop bench alone rose from 925, 919 and 966 to 1178, 1206 and
1230 CPU seconds at tt, ss and ff, and the flow from 537 to 645, so the
machine's CPU time for one deck varies by up to about a quarter between
runs. The budget is listed in signoff/pending (ci_cpu_budget) until a run
stays under it with margin. The largest shares, in CPU seconds of the
2cde8da run, are listed in the following table.

| Bench | tt | ss | ff | Fault rerun |
|---|---|---|---|---|
| loop (characterisation, settling run, ten cycles and twin) | 925 | 919 | 966 | 284 at tt (swapped_prop_pump, stops after the settling run) |
| model (with the phase-noise estimate, 183, 176 and 221 s) | 436 | 400 | 542 | 376, 346 and 478 at tt, ss and ff (halved_pump_unit) |
| vco (ngspice) | 242 | 229 | 274 | 213, 200 and 243 at tt, ss and ff (bank_bit2_slip) |
| flow (one run, no corners) | 537 | | | |

The 90 quad samples take about 13 CPU seconds each, and cp_offset about 90
to 125 CPU seconds a corner since each of its 18 cases runs alone.

The two runs of `.ci/run` on commit baca233, in a fresh clone with an empty
HOME and nothing else running, did not pass. Their decks differ from those of
commit ca04911 only in the bias bench's longer start-up run, about 7 CPU
seconds a corner more. They took 390.4 and 366.5 CPU minutes (75.5 and 69.5
minutes of wall time). The vco and model benches passed their 15-minute
time-outs at one corner (tt in the first run, ff in the second) and the loop
bench its 30-minute time-out at every corner, so those rows were not
measured and three of the four planted faults could not be judged. The
machine ran the same decks about twice as slowly as in the 2cde8da run: the
model bench at tt reported 1132.5 CPU seconds against 436, the vco bench at
tt took 333 CPU seconds run alone against 242, and eight copies of the bias
bench run side by side each took 1.0 to 1.6 times the CPU time of one copy
alone. No bench was cut and no time-out was raised then. The landing run
of commit f83c7bf stopped the same way, with exit status 2 after 4751
seconds.

Since commit 0f2e9bf the configuration doubles every time-out (patience = 2
in signoff/dilcpll.toml), and the loop bench runs the ten cycles' preset
pre-rolls beside the settling run. The loop bench at tt alone
(`signoff sim signoff/dilcpll.toml loop --corner tt` on that commit's tree,
schematic with the extracted divider) gave the same figures as before in
23.9 minutes of wall time and 45.4 CPU minutes (cpu_s 2717.6), 2.2 to 2.9
times its CPU time in the 2cde8da run, so the machine was again slow. That
shortens the loop bench's wall time, not its CPU time. The landing run of
commit 12adbc2 passed in 6959 seconds of wall time. The whole `.ci/run` of
commit a3b01fb, in a fresh clone with an empty HOME and nothing else
running, passed (exit 0; SIGNOFF PASS for cml_div2, SIGNOFF OPEN for dilcpll
with only listed rows failing and 4 of 4 faults caught) in 37.9 minutes of
wall time and 244.2 CPU minutes (241.6 user and 2.3 system, from
`/usr/bin/time -v bash .ci/run`). The same run of commit 8eff198, whose
decks are those of a3b01fb, passed the same way in 35.0 minutes and 223.5
CPU minutes (221.4 user and 2.1 system). Both are over the 180-minute
budget, which stays listed (ci_cpu_budget).

The clockpath bench, added on commit 70f1411, runs 18 decks (three
temperatures and two supplies at each corner); one deck at tt, 1.71 V and
-40 °C took 27.5 CPU seconds run alone (`time signoff sim
signoff/dilcpll.toml clockpath --corner tt --at temp=-40 --at vdd=1.71`), so
the bench adds about 8 CPU minutes on a machine as fast as that one.

## 6 Repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a leaf block, the top level pll_core.sp, behavioural stand-ins in spice/behavioural/ |
| benches/ | block bench decks, the command benches, measurement code (measure.py) and the ngspice runner |
| model/ | the z-domain loop model, its parameter sets, the small-signal analysis, supply-jitter estimate and step response |
| rtl/, tb/ | the control logic, its cocotb bench against the model and the Icarus reset test |
| signoff/ | dilcpll.toml, cml_div2.toml (the drawn divider), the locked limits copies, pending |
| tests/ | pytest of the measurement, model and logic code, tests/cases/, tests/faults/ |
| layout/ | the Magic script of cml_div2 and its KLayout plot script |
| doc/ | design_review.rst, design_failures.rst, logic.rst, crossings.rst, plots |
