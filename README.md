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
(spice/), and the whole loop locks on transistors in ngspice. The logic, the
z-domain loop model, the layout of the divider and the logic's flow are not
built yet. They are listed in signoff/pending.

## 1 Block diagram

The signal path is shown below.

```
ref_in ─ ref_buf ─┬─ pfd ─┬─ cp_prop ─ vctl_p ─ small varactor ─┐
                  │       └─ cp_int ── vctl_i ─ large varactor ─┤
                  │                      └─ vwin (window flags) vco ═ coil (pi model)
                  │    ┌────────────────────────────────────────┘
                  │    cml_div2 (I, Q at 2.4 GHz, clock AC-coupled)
                  │      ├─ cml2cmos ×2 ── wck_p/n, dqs_p/n
                  │      ├─ cml2cmos (I) ── tspc_div12 ── fb (200 MHz) ── pfd
                  │      └─ cml2cmos (Q, dummy load)
                  └─ tspc_div2 ── ref_div2 (100 MHz logic clock)
                          fb ── tspc_div2 ── fb_div2 (100 MHz, counted)
bias feeds the pumps, VCO tail, CML tails, tap and window references, vgate
vreg_clk makes vdd_clk for ref_buf, pfd, cml2cmos, tspc_div12, tspc_div2
```

The frequency falls as either control voltage rises, because more control
voltage inverts more of the varactor channel. Both pumps therefore discharge
their control node on up and charge it on dn. Band code 0 is the fastest band.

## 2 Results

The figures below come from the schematic (every block on transistors, with
junction areas and estimated wire loads). Each row names the bench; `signoff
run` made the vco and loop rows, and `signoff sim signoff/dilcpll.toml BENCH
--corner X` made the block rows. No figure here comes from a model or an
extracted layout yet.

| Figure | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Lowest frequency, all bands (GHz) | ≤ 4.68 | 4.401 | 4.252 | 4.543 | vco |
| Highest frequency, all bands (GHz) | ≥ 4.92 | 5.257 | 5.113 | 5.354 | vco |
| Least adjacent band overlap (%) | ≥ 30 | 74.3 | 71.6 | 75.2 | vco |
| K_i in band 3 (MHz/V) | log | -392 | -385 | -368 | vco |
| K_p at vctl_p 0.9 V (MHz/V) | log | -211 | -228 | -180 | vco |
| Chord over local K_p | log | 0.88 | 0.85 | 0.91 | vco |
| C-V midpoint of the vctl_p pair (V) | log | 1.08 | 0.97 | 1.21 | vco |
| Supply pushing (MHz/V) | log | 3.9 | 5.5 | -8.9 | vco |
| Closed loop lock_ok | 1 at tt | 1 | 1 | 1 | loop |
| Settled offset, spread of the last 50 PFD errors (ps) | ±50, < 10 | 35.9, 8.2 | 46.9, 2.5 | 29.0, 3.4 | loop |
| Power of the locked loop (mW) | ≤ 40 at tt | 22.9 | 18.9 | 27.9 | loop |
| Loop transient CPU time (s) | | 1575 | 1430 | 1757 | loop |
| vdd_clk at 6 mA (V) | | 1.364 | 1.315 | 1.397 | bias |
| vdd to vdd_clk rejection, worst of 1 to 50 MHz (dB) | ≥ 26 | 28.3 | 26.2 | 30.2 | bias |
| vgate (V) | | 0.061 | 0.167 | 0.014 | bias |
| PFD reset overlap (ps) | | 305 | 368 | 242 | pfd |
| up minus dn at ±50 ps of offset (ps) | | 58.8 / -58.0 | 58.3 / -58.8 | 60.2 / -58.0 | pfd |
| tspc_div12 ratio, delay (ps), delay pushing on vdd_clk (ps/V) | | 12, 563, 972 | 12, 704, 1159 | 12, 441, 717 | div |
| Systematic I to Q error at the CMOS outputs (deg) | | -0.09 | -0.11 | -0.06 | cml |
| CMOS output duty (%) | | 48.9 | 48.0 | 50.9 | cml |
| cml_div2 current, four cml2cmos current (mA) | | 1.93, 4.21 | 1.58, 3.83 | 2.32, 4.78 | cml |
| Pump currents I_p up / down, I_i at code 18 (µA) | | 523 / 516, 42.1 | 421 / 418, 34.7 | 639 / 627, 50.5 | cp |
| Tap buffer output impedance at 30 MHz (Ω) | ≤ 250 | 88 | 211 | 36 | cp |
| Integral pump static offset behind the real PFD, worst of vctl_i 0.6 to 1.2 V (ps) | | 11.3 | 17.0 | -7.1 | cp |

The div and pfd benches feed vdd_clk from an ideal source of 0.7·vdd + 0.14 V
(1.40, 1.34 and 1.46 V), close to what vreg_clk gives. The rows that the
specification sets but that are not built yet (the loop model, the logic, the
pump spur and quadrature benches, the layout and the flow) are in
signoff/pending with the reason for each.

The loop bench locks at all three corners (band 4, 2 and 5, trim 17, 16 and
20 at tt, ss and ff). Its 1.0 µs transient takes 24 to 29 CPU minutes a
corner, under the 30 minutes at which the two-run form would replace it, and
signoff runs the three corners in parallel, so the whole of `make test` takes
about 35 minutes on 8 cores. The loop transient below is the tt run of the
loop bench.

![Lock transient at tt, schematic](doc/lock_transient.png)

## 3 Set-up and use

Two commands do all set-up on a fresh machine. The first runs the main job,
the closed loop on transistors at the typical corner, and writes the
lock-transient plot to doc/lock_transient.png. The second runs the tests.

```
make loop
make test
```

Both install what they need (Debian's make and rsync, and numpy, matplotlib
and pytest from PyPI) on their first run. The machine must already hold
ngspice 45, the SKY130 kit under $PDK_ROOT and `signoff`, the project's
sign-off tool. `make test` runs the pytest suite of the measurement code and
then `signoff run` on every configuration in signoff/. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the
pending list, signoff/pending, which `make test` prints first.

While designing, one bench is run at one corner, for example
`signoff sim signoff/dilcpll.toml vco --corner tt`. `make blocks` runs every
block bench at `CORNER` (default tt).

## 4 Verification

The benches are listed in the following table.

| Bench | Kind | Cells | Figures |
|---|---|---|---|
| vco | command, benches/vco.py | vco, coil, cml_div2, bias | fmin_ghz, fmax_ghz, overlap_pct; K per band, chord over local K_p, C-V midpoint, pushing |
| loop | command, benches/pll.py --loop | every leaf block | lock_ok, power_mw; settled offset and spread, start offset, CPU time |
| bias | deck, benches/bias.sp | bias, vreg_clk | reference voltages and currents, vdd_clk, supply rejection, start-up |
| cp | deck, benches/cp.sp | cp_prop, cp_int, vwin, bias, vreg_clk, pfd, ref_buf | pump currents and matching, tap buffer impedance, preset, window trips, static offset with the real PFD |
| pfd | deck, benches/pfd.sp | pfd, ref_buf | up minus dn against phase offset, reset overlap |
| div | deck, benches/div.sp | tspc_div12, tspc_div2 | division ratios, delay and its supply sensitivity |
| cml | deck, benches/cml.sp | cml_div2, cml2cmos, bias | division, systematic quadrature error, duty, currents |

The loop bench first runs the VCO tuning it needs at its corner, picks the
band whose 4.8 GHz crossing lies nearest vctl_i = 0.9 V and the trim code that
sets I_p·|K_p| to 500 µA × 200 MHz/V, and measures the free-running frequency
of the whole core in a short pre-roll with the PFD disabled. It then runs the
whole transistor deck from that band, trim and vctl_p = vmid, with vctl_i
started 30 mV from its lock value and about 200 ps of phase error when pfd_en
rises, for 1.0 µs. The frequency offset of the start means that a dead
integral path would leave about 90 ps of static error and fail lock_ok. lock_ok
is 1 when every PFD edge difference over the last 50 reference cycles lies
within ±50 ps and their spread is under 10 ps.

## 5 Repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a leaf block, the top level pll_core.sp, behavioural stand-ins in spice/behavioural/ |
| benches/ | block bench decks, vco.py, pll.py, measurement code (measure.py) and the ngspice runner |
| signoff/ | dilcpll.toml, the locked limits copy, pending |
| tests/ | pytest of the measurement code, tests/cases/ |
| doc/ | design_review.rst, design_failures.rst, plots |
