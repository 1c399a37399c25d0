# dilcpll

dilcpll is the 4.8 GHz clock source of a DRAM PHY on SKY130. It multiplies a
200 MHz reference by 24 in an integer-N charge-pump PLL and delivers a 2.4 GHz
write clock and its quadrature strobe through a CML divide-by-2. The loop has
separate proportional and integral paths, the oscillator is a complementary LC
VCO with a 3-bit capacitor bank, and every timing node is kept away from the
memory controller's supply: the varactors are AC-coupled and biased from
ground-referred references, and the CMOS clock path runs from vdd_clk, a
native-follower rail. It runs from 1.8 V ±5 % over -40 to 125 °C.

Every analog block is a hand-written SPICE subcircuit on the SKY130 devices
(spice/). In ngspice the loop settles with every block on transistors but
the oscillator and dividers, which are fitted stand-ins there, and corrects
a phase error with every block on transistors. The control
logic (rtl/, SystemVerilog) starts the loop, searches the band, trims the pump
current and detects lock; its cocotb bench closes its loops around the
sampled z-domain loop model (model/), which is fitted at each corner to block
benches run in the same command. The CML divider is drawn in Magic from the
kit's device generators (layout/cml_div2.tcl) and signed off on its own with
its extraction; the loop benches still hold its schematic. The logic's flow and the phase-noise estimate are
not built yet, and the quadrature row is missed. They are listed in
signoff/pending.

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

The figures below come from the CI run of the circuits of this commit
(`signoff run signoff/dilcpll.toml` in a fresh clone, on 8 cores). Rows marked
model come from the z-domain loop model fitted to block benches on the
schematic at the same corner. Rows of the settling run come from the
schematic with the oscillator and dividers behavioural. All other rows come
from the schematic with every block on transistors, junction areas and
estimated wire loads. The divider row (marked ext) comes from the extracted
layout of cml_div2 (Magic, capacitance only) in signoff/cml_div2.toml. In
signoff/dilcpll.toml the divider is still simulated from its schematic,
because with the extraction there the model's peaking read 1.5055 dB at ff
against 1.5 and the ff short run's preset search missed; this is listed in
signoff/pending.

| Figure | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Lowest frequency, all bands (GHz) | ≤ 4.68 | 4.428 | 4.270 | 4.578 | vco |
| Highest frequency, all bands (GHz) | ≥ 4.92 | 5.257 | 5.113 | 5.354 | vco |
| Least adjacent band overlap (%) | ≥ 30 | 70.2 | 68.1 | 70.4 | vco |
| Varactor gate-to-well voltage, worst (V) | ≤ 1.95 | 1.880 | 1.776 | 1.930 | vco |
| Bandwidth after trim, worst of D and D ± 1 (MHz), model | 3 to 6 | 3.26 | 3.75 | 3.55 | model |
| Peaking, worst (dB), model | ≤ 1.5 | 1.12 | 0.70 | 1.42 | model |
| Supply-induced jitter, 20 mV pp 1 to 50 MHz (ps pp), model | ≤ 5 | 4.90 | 3.43 | 3.65 | model |
| Lock from reset, RTL against the model (µs) | ≤ 12 | 9.75 | 9.75 | 9.75 | model |
| Reference spur (dBc) | ≤ -42 | -63.7 | -61.1 | -67.5 | pump |
| Random jitter (ps rms), model | ≤ 1.5 | not built | | | model |
| Quadrature error, worst of 30 seeds (deg) | ±3 | 10.9 | 13.7 (28 measured) | 7.6 | quad |
| Closed loop lock_ok, both runs | 1 | 1 | 1 | 1 | loop |
| Settling run: offset, spread, worst of the last 50 PFD errors (ps) | ±50, < 10 | 0.5, 4.1, 2.8 | 11.7, 3.6, 14.0 | -8.6, 4.5, -11.0 | loop |
| Settling run: cycles until lock held over 100 cycles | ≤ 600 | 240 | 280 | 200 | loop |
| Ten transistor cycles: VCO periods a reference period, error moved from 100 ps (ps) | 24, > 0 | 24, 76.9 | 24, 90.3 | 24, 70.1 | loop |
| Model against the settling run, phase-step gap (%) | ≤ 20 | 7.4 | 8.2 | 5.1 | loop |
| Model ω_p over fitted ω_p, both fitted to the step | 0.8 to 1.2 | 0.95 | 0.95 | 1.03 | loop |
| Fitted ω_n over the model's, both fitted to the step | 0.7 to 1.3 | 1.06 | 1.08 | 0.96 | loop |
| Power, ten transistor cycles (mW) | ≤ 40 at tt | 23.7 | 19.5 | 28.8 | loop |
| Logic bench failures, reset unknowns | 0, 0 | 0, 0 | | | logic |
| vdd to vdd_clk rejection, worst of 1 to 50 MHz (dB) | ≥ 26 | 28.3 | 26.2 | 30.2 | bias |
| Tap buffer output impedance at 30 MHz (Ω) | ≤ 250 | 87.6 | 210.3 | 36.1 | cp |
| Integral pump offset behind the real PFD, worst (ps) | ±15 | -9.2 | 14.2 | -14.9 | cp_offset |
| tspc_div12 ratio, and on a rail 100 mV lower | 12 | 12, 12 | 12, 12 | 12, 12 | div |
| vi_high and vi_low trip against vwin_hi and vwin_lo (mV) | ±10 | -2.4, 1.1 | -2.1, 1.0 | -3.2, 1.4 | cp_window |
| vctl_i preset settling to 1 % (ns), hold droop (mV/µs) | ≤ 1200, ±1 | 761, -0.003 | 1018, 0.001 | 563, -0.004 | cp_window |
| PFD outputs while disabled, reset overlap (ps) | 0 | 0, 350 | 0, 393 | 0, 307 | pfd |
| Pump currents I_p up / down, I_i (µA), code 18 | | 524 / 516, 42.1 | 421 / 419, 34.8 | 640 / 626, 50.5 | cp |
| cml_div2 current, four cml2cmos current (mA) | | 1.93, 4.00 | 1.58, 3.87 | 2.32, 4.18 | cml |
| Divider: highest clock still halved (GHz) | ≥ 5.4 | 7.8 | 6.0 | 9.8 | divider, ext |
| Systematic I to Q error at the CMOS outputs (deg) | | -0.09 | -0.09 | -0.06 | cml |

The model's bandwidth, peaking and trim follow the logic's own rule: the
logic counts D in Icarus against the model at that corner (12, 11 and 10 at
tt, ss and ff) and chooses the trim code from the product 160 over D. The
supply-induced jitter is the coherent sum, at each ripple frequency, of the
VCO pushing high-passed by the loop, the output-path delay pushing and the
feedback path less ref_buf. It meets its row at tt by 2 % only. The sum of
each path's worst alone would be 8.2, 6.3 and 3.9 ps.

The loop rows come from the two runs of the loop bench (section 4). The
settling run has the oscillator and dividers behavioural, fitted to their
block decks at the corner, and every other block on transistors. The ten
transistor cycles have every block on transistors. The loop bench locks in
band 4, 2 and 6 with trim 18, 16 and 21 at tt, ss and ff. In the ten
transistor cycles the error moves by 76.9, 90.3 and 70.1 ps where the model
moves it by 62.6, 61.9 and 63.0 ps from the same start, which is listed in
signoff/pending. Near-misses and open items with their figures are in
signoff/pending.

The lock transient below is the tt run of `make loop` in a fresh clone, on
the circuits of this commit.

![Lock transient, schematic](doc/lock_transient.png)

## 3 Divider layout

cml_div2 and its tail-bias branch are drawn by layout/cml_div2.tcl, a Magic
script that places the kit's device generators and wires them with its own
rectangles and vias. The master (I) latch and the slave (Q) latch are mirror
images about the cell's centre line. The track and clock pairs are laid out
AABBBBAA and the hold pairs ABBAABBA, with grounded dummies at every array
end. The two tails and the mirror diode share one common-centroid array, and
both clock phases reach the four clock switches over mirror-equal wires. The
figures below come from `signoff run signoff/cml_div2.toml` in the CI run.

| Figure | Value |
|---|---|
| Cell size (µm) | 45.20 × 71.10 (3214 µm²) |
| Extracted wiring capacitance, all nets (fF) | 314.7 |
| Extracted wiring on i_p, i_n, q_p, q_n (fF) | 30.5, 29.5, 31.1, 30.2 |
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
hold ngspice 45, Icarus Verilog 13, Yosys, Magic, Netgen, KLayout, the SKY130
kit under $PDK_ROOT and `signoff`, the project's sign-off tool. Both commands
first draw the divider into build/layout/ (`make layout`). `make test` runs the pytest suite and
then `signoff run` on every configuration in signoff/. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the
pending list, signoff/pending, which `make test` prints first.

While designing, one bench is run at one corner, for example
`signoff sim signoff/dilcpll.toml vco --corner tt`. `make blocks` runs every
block bench at `CORNER` (default tt), `make logic` the logic bench with a
latch check of the synthesised logic, and `make crossings` the block benches at
the corner crossings (doc/crossings.rst, outside CI).

## 5 Verification

The benches are listed in the following table.

| Bench | Kind | Figures |
|---|---|---|
| vco | command, benches/vco.py | band coverage and overlap, varactor stress from the pumps' compliance; K per band, pushing |
| pump | command, benches/pump.py | reference spur at the loop's own static offset, control ripple, tap impedance |
| model | command, benches/pll.py --model | bandwidth, peaking, supply-induced jitter, lock time (model, with the RTL in Icarus) |
| loop | command, benches/pll.py --loop | lock_ok, power; settling run with behavioural oscillator and dividers, ten transistor cycles, model comparison, CPU |
| logic | command, tb/logic_bench.py | failed checks of the cocotb bench against the model, unknown outputs after reset |
| bias | deck, benches/bias.sp | references, vdd_clk, rail rejection, start-up |
| cp, cp_window, cp_offset | decks | pump currents, tap buffer, preset, window trips, integral pump offset behind the real PFD |
| pfd | deck, benches/pfd.sp | up minus dn against offset, reset overlap, outputs while disabled |
| div | deck, benches/div.sp | division ratios from the real feedback buffer on vreg_clk, with a rail 100 mV lower |
| cml | deck, benches/cml.sp | division at 4.4, 4.8 and 5.2 GHz, systematic quadrature error, duty, currents |
| quad | deck, benches/quad.sp | wck against dqs at differential crossings, rising and falling, over 30 seeds; CML error and duties in the log |
| divider | deck, benches/divider.sp (signoff/cml_div2.toml) | highest clock, in 200 MHz steps, that the extracted divider still halves from the tank's swing and source resistance |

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
transistors, started at the lock frequency (vctl_i found by secant steps on
pre-rolls of the whole core with the PFD off) and 100 ps of phase error. It
must show 24 VCO periods in each reference period and a PFD error that moves
towards zero. lock_ok is 1 when both hold and the settling run's last 50 PFD
edge differences lie within ±50 ps with a spread under 10 ps, each reference
period holding exactly one feedback edge. The power comes from the ten
transistor cycles. The model is started from the settling run's own initial
frequency and phase, both error sequences are compared after their settled
offsets are removed, and ω_p and ω_n are fitted to both by the same fit.

The planted faults are patches in tests/faults/ that signoff applies to a
copy: a halved unit current of the proportional pump DAC (must fail the
bandwidth row), the bit-2 bank switch driven from band1 (must fail the band
overlap row), an inverted band-search comparison (must fail the logic bench)
and a tail contact left out of the divider's layout script (must fail LVS).

The quad bench clocks the divider from a source with the tank's
swing at the corner and half of the tank's parallel loss (199 Ω a side),
with vdd_clk from vreg_clk, the four cml2cmos loaded as in the core and
tspc_div12 on fbclk. After 10 ns it averages four cycles of the differential
crossings of wck and dqs and prints the worse of the rising and falling
errors. A seed whose operating point does not converge is stopped after
2 minutes and counts as not measured.

CI time (the run of these circuits, 8 cores): the whole `.ci/run` took
about 16 minutes of wall time, on a machine where other simulations were
running too. Its CPU time was not measured as a whole. From the benches' own
figures it comes to about 92 CPU minutes, fault reruns included: 61 for the
benches of the last measured run, about 18 for the 90 quad seeds (about 12 s
each, and 2 minutes for each seed stopped), 6 for the bank-slip fault's vco
reruns and about 3 for signoff/cml_div2.toml. This is inside the project's
own budget for CI, which keeps the CPU time of all CI's benches, fault reruns
included, under 180 minutes so that CI finishes within its 120 minutes of wall
time on a 2-core machine. The loop bench took 8.4, 8.2 and 9.3 CPU minutes
at tt, ss and ff in the last run that measured it. On a 2-core machine the
whole run needs about 50 minutes.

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
