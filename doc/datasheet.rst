=======================================
dilcpll 4.8 GHz clock PLL datasheet
=======================================

1 Description
=============

dilcpll is the clock source of a DRAM PHY on SKY130. It multiplies a
200 MHz reference by 24 to 4.8 GHz in an integer-N charge-pump PLL and
delivers a 2.4 GHz write clock (wck) and its quadrature strobe (dqs) through
a CML divide-by-2. It runs from 1.8 V ±5 % over -40 to 125 °C, except under
the conditions that section 4 names.

The loop has separate proportional and integral paths. The proportional
pump drives a small varactor pair through R_p, whose far end is held by a
buffered tap, and the integral pump charges C_int, which drives a large
varactor pair. The oscillator is a complementary LC VCO with a 3-bit
capacitor bank. The varactors are AC-coupled to the tank and biased from
ground-referred references, and the CMOS part of the clock path runs from
vdd_clk, a native-follower rail, so the supply ripple of the memory
controller is kept away from every timing node. The control logic starts the
loop, selects the band by counting the divided clock, trims both pump
currents from a counted measurement of the proportional gain and detects
lock.

The signal path is shown below.

::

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
   pll_ctrl sets band, trim, pfd_en, int_hold, int_preset, cal_up, cal_dn

The frequency falls as either control voltage rises, so both pumps discharge
their node on up and charge it on dn, and band 0 is the fastest band. Each
pump stops sourcing near 1.3 V, which keeps the varactor gate-to-well voltage
at or under 1.95 V, and the usable range of vctl_i is 0.45 to 1.25 V.

Every analog block is a hand-written SPICE subcircuit on the kit's devices,
with junction areas and estimated wire loads. The CML divider cml_div2 and
its tail bias are drawn in Magic and are simulated from their extraction
(capacitance only) in every bench that holds them. The control logic is
synthesisable SystemVerilog. The output buffers (cml2cmos) are AC-coupled
inverter chains. The buffer whose first decision is differential, described
in dilcpll architecture, section 2, is not built (section 10).

2 Pins
======

The analog core (pll_core) has the pins listed in the following table.
Logic inputs are static CMOS levels between vss and vdd.

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Pin
     - Direction
     - Function
   * - vdd
     - supply
     - 1.8 V supply of every block. vreg_clk derives the internal rail
       vdd_clk from it.
   * - vss
     - supply
     - Ground
   * - ref_in
     - in
     - 200 MHz reference, rail to rail
   * - band2, band1, band0
     - in
     - Capacitor band code, band 0 the fastest
   * - trim4 to trim0
     - in
     - Pump trim code, used from 8 to 31 (I_p = 28 µA × code,
       I_i = I_p / 12)
   * - pfd_en
     - in
     - Enables the PFD. Both pumps stay idle while it is low.
   * - int_hold
     - in
     - Holds the integral pump off
   * - int_preset
     - in
     - Connects C_int to vpre (0.9 V)
   * - cal_up, cal_dn
     - in
     - Move the far end of R_p from vmid to vtap_hi or vtap_lo for the gain
       measurement
   * - wck_p, wck_n
     - out
     - 2.4 GHz write clock (I), CMOS on vdd_clk
   * - dqs_p, dqs_n
     - out
     - 2.4 GHz strobe (Q), CMOS on vdd_clk
   * - ref_div2
     - out
     - Reference divided by 2, the 100 MHz logic clock
   * - fb_div2
     - out
     - Feedback clock divided by 2, counted by the logic
   * - vi_low, vi_high
     - out
     - vctl_i below vwin_lo (0.55 V) or above vwin_hi (1.25 V)

The control logic (pll_ctrl) has the ports listed in the following table. Its
band, trim and loop-control outputs drive the core pins of the same names,
ref_div2 is its clk, and fb_div2, vi_low and vi_high come from the core.

.. list-table::
   :header-rows: 1
   :widths: 30 10 60

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - ref_div2, 100 MHz
   * - rst_n
     - in
     - Reset, active low, asserted asynchronously and released through two
       flops in each clock domain. rst_n must stay low for at least 30 µs
       after vdd enters its range, because the logic clock and the feedback
       counts run from vdd_clk, which settles that long after power-up
       (bias bench start-up run, section 4).
   * - fb_div2
     - in
     - Counted on both edges in its own domain, Gray-coded into clk
   * - vi_low, vi_high
     - in
     - Window flags, synchronised by two flops
   * - reg_addr[3:0], reg_wdata[7:0], reg_we
     - in
     - Register address, write data and write enable
   * - reg_rdata[7:0]
     - out
     - Read data of reg_addr, combinational
   * - band[2:0], trim[4:0]
     - out
     - Capacitor band and pump trim code (reset 4 and 16)
   * - pfd_en, int_hold, int_preset, cal_up, cal_dn
     - out
     - Loop controls (int_preset high in reset, the others low)
   * - lock, lol, cal_fail, drift
     - out
     - Lock, sticky loss of lock, calibration failure, vctl_i outside its
       window

From reset the logic holds int_preset for 120 cycles, searches the band in
three binary steps and one neighbour count of 64 cycles each, measures the
count difference D with the tap at vtap_hi and vtap_lo for 192 cycles each,
and picks the trim code whose product with D lies nearest 155. It then raises
pfd_en, releases int_preset and declares lock after two consecutive windows
within one count of 128. The rules are given in dilcpll control logic,
sections 3 and 4, and the time from reset to lock is the lock_time row of
section 5.

3 Registers
===========

The registers are listed in the following table. A write takes effect at
the clk rising edge with reg_we high, from the third clk rising edge after
rst_n rises. Unmapped addresses read zero.

.. list-table::
   :header-rows: 1
   :widths: 8 14 8 8 62

   * - Address
     - Name
     - Access
     - Reset
     - Bits
   * - 0x0
     - CONTROL
     - rw
     - 0x00
     - 0 band override, 1 trim override, 2 loop-control override, 6 clear
       lol (write 1, reads 0), 7 recalibrate (write 1, reads 0)
   * - 0x1
     - BAND_SET
     - rw
     - 0x04
     - 2:0 override band
   * - 0x2
     - TRIM_SET
     - rw
     - 0x10
     - 4:0 override trim code
   * - 0x3
     - LOOP_SET
     - rw
     - 0x04
     - 0 pfd_en, 1 int_hold, 2 int_preset, 3 cal_up, 4 cal_dn
   * - 0x4
     - STATUS
     - r
     - 0x00
     - 0 lock, 1 lol, 2 cal_fail, 3 drift, 4 vi_low, 5 vi_high, 7:6 failed
       attempts
   * - 0x5
     - STATE
     - r
     - 0x00
     - 3:0 sequencer state code (0 STARTUP to 10 FAIL)
   * - 0x6
     - BAND
     - r
     - 0x04
     - 2:0 band output
   * - 0x7
     - TRIM
     - r
     - 0x10
     - 4:0 trim output
   * - 0x8
     - BAND_COUNT
     - r
     - 0x00
     - Count of the kept band, saturated at 255
   * - 0x9
     - COUNT_HI
     - r
     - 0x00
     - count_hi bits 7:0
   * - 0xA
     - COUNT_LO
     - r
     - 0x00
     - count_lo bits 7:0
   * - 0xB
     - COUNT_MSB
     - r
     - 0x00
     - 1:0 count_hi bits 9:8, 3:2 count_lo bits 9:8
   * - 0xC
     - D_COUNT
     - r
     - 0x00
     - D, signed, saturated to -128 and 127
   * - 0xD
     - WINDOW
     - r
     - 0x00
     - Last lock window count, saturated at 255

The band and trim overrides drive their outputs directly and make the
sequencer skip the search or the trim. The loop-control override drives the
five loop controls from LOOP_SET while the sequencer runs on. A
recalibration restarts the sequencer, clears cal_fail and the attempt count,
and leaves lol as it was. drift never sets lol, so the controller chooses
when to recalibrate.

4 Operating conditions
======================

The operating conditions are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdd
     - 1.71
     - 1.80
     - 1.89
     - V
   * - Temperature
     - -40
     - 27
     - 125
     - °C
   * - Reference frequency
     -
     - 200
     -
     - MHz
   * - VCO frequency
     - 4.68
     - 4.8
     - 4.92
     - GHz
   * - Load on each of wck_p, wck_n, dqs_p, dqs_n
     -
     - 50
     -
     - fF

With slow transistors below 45 °C at 1.71 V and below 20 °C at 1.89 V, and
with typical transistors below -20 °C at 1.71 V, the cml2cmos buffers do not
switch, so wck, dqs and the feedback clock carry no clock and the loop does
not lock (section 10).

The oscillator range of the specification corresponds to a reference of
195 to 205 MHz at the division ratio of 24, but only 200 MHz is simulated.
The load on each clock output is the PHY's input, and pll_core adds 20 fF of
estimated wire to each. The loop bench drives ref_in from a rail-to-rail
source through 50 Ω with edges near 50 ps, drives every code through 1 kΩ,
and loads ref_div2, fb_div2, vi_low and vi_high with 20 fF. The clock
outputs swing between vss and vdd_clk, which the bias bench of ``.ci/run``
on commit 2cde8da puts at 1.364, 1.315 and 1.397 V at tt, ss and ff with a
6 mA load.

After a 1 µs supply ramp from zero, vdd_clk is the last of the rail and the
bias references to come within 1 % of its final level, 20.6, 27.4 and
15.4 µs after vdd reaches 1.71 V at tt, ss and ff. The slowest reference,
vgate, takes 19.5, 27.1 and 14.8 µs, and ibias_cp, nbias_cml and pbias_vco
take 0.44 µs or less. These figures come from the start-up run of the bias
bench, with 1 kΩ on vdd_clk, run as ``signoff sim signoff/dilcpll.toml bias
--corner CORNER`` on commit 0ed00ba (schematic).

The figures of section 5 are simulated at the corners listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 12 14 12 14 24

   * - Corner
     - Devices
     - vdd (V)
     - Temp (°C)
     - Resistors and capacitors
   * - tt
     - tt
     - 1.80
     - 27
     - typical
   * - ss
     - ss
     - 1.71
     - 125
     - high
   * - ff
     - ff
     - 1.89
     - -40
     - low

The crossings between these corners that the ranges allow were run
outside sign-off, and their results are given in Corner crossings,
section 2. The misses found there are listed in section 10.

5 Performance
=============

The results of every row that sign-off judges are listed in the tables
below, which benches/datasheet.py writes from the run named in each
caption. The specification's rows come first, then the project's own rows
for the blocks, then the drawn divider on its own. A row of several samples
gives the worst sample at each corner. Status is sign-off's verdict for the
row over all corners. The sources named in the tables are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Source
     - Simulated netlist
   * - schematic
     - Every block from its schematic
   * - schematic, extracted cml_div2
     - Every block from its schematic but cml_div2, which comes from its
       extracted layout. Sign-off's own table labels these rows "on the
       schematic".
   * - model
     - The z-domain loop model, fitted at each corner to block benches run
       in the same command, which hold the extracted cml_div2
   * - settling run, oscillator and dividers behavioural
     - The loop bench's settling run, with the PFD, pumps, bias, vreg_clk and
       ref_bufs on transistors and the oscillator, cml_div2, its buffers and
       tspc_div12 replaced by stand-ins fitted at the corner
   * - both loop runs
     - The settling run, and ten reference cycles with every block on
       transistors and cml_div2 extracted beside a twin with pfd_en held low
   * - RTL against the model
     - The logic in Icarus, closed around the loop model
   * - extracted
     - The drawn cell alone, from its extracted layout

.. include:: datasheet_results.rst

``.ci/run`` on commit 2cde8da also applied the five planted faults, and each
was caught by the row or check that it targets. They are a halved unit
current of the proportional pump DAC (bandwidth), bank bit 2 driven from
band1 (band overlap), an inverted band-search comparison (logic bench), the
proportional pump's up and dn swapped at its instance in pll_core
(lock_typical) and a tail contact left out of the divider's layout (LVS).

The closed loop on transistors is judged from two runs at each corner,
because a whole run on transistors would take over 30 minutes a corner. The
settling run goes on until lock has held for 100 reference cycles. The ten
cycles start with 100 ps of phase error after an 80 ns pre-roll with the PFD
off, from the tank, vctl_p and varactor gate levels that the last preset
pre-roll ran at. They must show one fb_div12 edge and 24 VCO periods in each reference
period and a correction of the right sign, within 20 % of the model's from
the same start.

6 Tuning curves
===============

The tuning curves of the eight bands at each corner are shown below. Each
band is measured at vctl_i of 0.45, 0.8, 0.9, 1.0 and 1.25 V with vctl_p at
0.9 V, and the fourth panel sweeps vctl_p from 0.4 to 1.4 V in the band
nearest 4.8 GHz with vctl_i at 0.9 V. The grey band marks 4.68 to 4.92 GHz.
The points come from the vco bench of ``.ci/run`` on commit 2cde8da (schematic,
with the extracted cml_div2 as the tank's load) and are drawn by
benches/plot_tuning.py (make tuning-plot), which measures each point's
waveform and checks it against the frequencies the bench printed.

.. figure:: tuning_curves.png
   :alt: VCO frequency against vctl_i for bands 0 to 7 at tt, ss and ff, and against vctl_p

   VCO tuning, vco bench of ``.ci/run`` on commit 2cde8da, schematic with the
   extracted cml_div2

The tuning gains that the same bench printed are listed in the following
table. K_i is the central difference over vctl_i 0.8 to 1.0 V, and K_p the
slope at vctl_p = 0.9 V in the band of the vctl_p sweep.

.. list-table::
   :header-rows: 1
   :widths: 12 16 18 18 18

   * - Corner
     - Sweep band
     - K_i, band 0 (MHz/V)
     - K_i, band 7 (MHz/V)
     - K_p (MHz/V)
   * - tt
     - 3
     - -434.4
     - -340.0
     - -216.2
   * - ss
     - 1
     - -428.8
     - -330.1
     - -233.3
   * - ff
     - 5
     - -409.0
     - -317.6
     - -184.1

7 Lock transient
================

The lock transient at tt is shown below, from the loop bench of ``.ci/run``
on commit 2cde8da, drawn by ``benches/pll.py --plot``. The top panel gives
the phase error at each reference edge for the settling run (oscillator and
dividers behavioural), for the ten cycles with every block on transistors
and the extracted cml_div2, and for their twin with pfd_en held low. The
lower panels give vctl_i and vctl_p of the settling run.

.. figure:: lock_transient.png
   :alt: Phase error, vctl_i and vctl_p after pfd_en rises, at tt

   Lock transient at tt, loop bench of ``.ci/run`` on commit 2cde8da

8 Phase noise and random jitter
===============================

Phase noise and random jitter are estimates, because ngspice has no
periodic noise analysis and its devices are silent in transient. The
oscillator's phase noise is estimated by the Kurokawa perturbation method
(VCO phase noise, sections 1 to 3): single tones injected for
each noise mode around the first four harmonics give the up-conversion
gains, .noise at twelve bias points over the cycle gives each mode's
density, thermal and flicker, and the divider's floor is added. The model
bench then carries every source to the output through the loop: the
oscillator high-passed, the reference, PFD, pumps, R_p, the tap buffer,
vmid and the dividers low-passed. The reference is an assumed 200 MHz
crystal-derived clock with -125 dBc/Hz at 1 kHz, -135 dBc/Hz at 10 kHz,
-145 dBc/Hz at 100 kHz and a -150 dBc/Hz floor from 1 MHz.

The random jitter that the model bench of ``.ci/run`` on commit 2cde8da
estimates at each corner, and each source's share, are listed in the
following table. The jitter is integrated from 10 kHz to 100 MHz at the
rising edges of wck, and each share is the rms jitter of that source alone.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - Random jitter, all sources (ps rms)
     - 1.040
     - 0.876
     - 1.388
   * - Oscillator, high-passed (ps)
     - 0.921
     - 0.595
     - 1.343
   * - Reference, assumed profile (ps)
     - 0.091
     - 0.091
     - 0.093
   * - Both pumps (ps)
     - 0.260
     - 0.287
     - 0.225
   * - R_p (ps)
     - 0.048
     - 0.065
     - 0.033
   * - R_p tap buffer (ps)
     - 0.377
     - 0.550
     - 0.233
   * - vmid and bias (ps)
     - 0.090
     - 0.103
     - 0.074
   * - Buffers, dividers and PFD (ps)
     - 0.074
     - 0.076
     - 0.055
   * - Oscillator estimate at 1 MHz (dBc/Hz)
     - -91.9
     - -95.8
     - -88.3
   * - Leeson's tank formula at 1 MHz (dBc/Hz)
     - -122.8
     - -122.1
     - -122.7

The row of 1.5 ps is met at every corner, and the stretch row of 1.2 ps is
missed at ff.

The oscillator's estimate lies 26 to 34 dB above Leeson's tank formula,
which takes the measured tank Q, power and swing with a noise factor of 2.
White noise of the bias line on pbias_vco, multiplied by the tail mirror,
and the thermal noise of the varactor gate resistors move the frequency,
and Leeson's formula holds neither. The tank, the pairs, the varactors and
the divider's loading alone come within 5 dB of it. The figure below gives
the output phase noise by source at tt.

.. figure:: phase_noise.png
   :alt: Estimated output phase noise by source at tt

   Output phase noise by source at tt, model estimate, model bench of
   ``.ci/run`` on commit 2cde8da

9 Layout
========

cml_div2 and its tail-bias branch are drawn by a Magic script from the
kit's device generators. The master (I) and slave (Q) latches are mirror
images about the cell's centre line. The track, clock and hold pairs are
laid out in common-centroid order with grounded dummies at every array end,
and the two tails and the mirror diode share one common-centroid array. The
figures of the drawn cell from ``signoff run signoff/cml_div2.toml`` in
``.ci/run`` on commit 2cde8da are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - Cell area
     - 3514.3 µm²
   * - Extracted wiring capacitance, all nets
     - 361.6 fF (wire resistance not extracted)
   * - DRC (KLayout deck and Magic)
     - no violation, antenna and density rules not run
   * - LVS
     - 26 devices and 9 ports match

.. figure:: cml_div2_layout.png
   :alt: cml_div2 layout

   cml_div2 layout, ``make layout-plot`` (KLayout), committed with the
   layout of commit dc6f3a9

The control logic is synthesised, placed and routed by the kit's stock
OpenROAD flow on sky130hd (flow/), with clk at 100 MHz, fb_div2 as its own
clock at 111.5 MHz, the Gray-coded crossing bounded by one clk period, and a
5 % derate at the kit's slow (1.60 V, 100 °C) and fast (1.95 V, -40 °C)
views. The flow bench of ``.ci/run`` on commit 2cde8da gives the figures in
the following table, timed by OpenSTA on the routed database with the flow's
extracted parasitics, one corner at a time. The flow's own ``make lvs`` fails
on sky130hd as installed, so no LVS of the routed logic is run.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - Violations after detailed routing
     - 0
   * - Worst setup slack, slow corner (ns)
     - 0.428
   * - Worst hold slack, fast corner (ns)
     - 0.151
   * - Cells, cell area, die area
     - 3,155 cells, 24,181 µm², 219.4 × 219.4 µm

.. figure:: logic_layout.png
   :alt: Routed control logic

   pll_ctrl after detailed routing, ``flow/plot_layout.py`` from the GDS of a
   flow run on a copy of commit 4b218d8 with the flow settings of commit
   2cde8da

10 Open items
=============

Every row that the run of section 5 misses, and every part that is not
built, is listed in the following table by its key in the project's
pending list. A stretch row gates nothing and is listed for its figure.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Item
     - State
   * - dilcpll:spec:quadrature
     - Missed after six recorded attempts. The worst of 30 seeds is 5.41,
       -6.91 and -5.15° at tt, ss and ff against ±3° (section 5). The
       divider's own crossing spreads 0.6 to 0.8° sigma, so the spread lies
       in the inverter-chain buffers, which decide single-ended. A wider
       first stage, a resistor-loaded CML pre-amplifier and duty equalisers
       made it worse, the redrawn divider with a faster edge is kept, and a
       buffer with a differential first decision (a pfet pair with a replica
       loop on the inverter trip) gave 8.09, 9.81 and 6.25° and was not kept
       (dilcpll design failures, sections 17 and 18). A third round (section
       20 there) found a retuned single-ended chain with 3.06, 4.17 and 2.85°
       worst, not kept because it oscillates with the divider stopped and
       loads the divider below 10 mV/ps at ss.
   * - jitter_stretch
     - Missed at ff, 1.39 ps against the stretch row's 1.2 ps (model,
       section 8).
   * - supply_jitter_stretch
     - Missed at tt and ss, 4.24 and 3.45 ps against the stretch row's 3 ps
       (model, section 5).
   * - cml2cmos_differential
     - Not built. Three rounds of trials found no buffer with a differential
       first decision that lowers the quadrature spread at every corner. An
       lvt pair on vdd reached an edge gain of 3.4 alone but 1.73 with the
       restoring stage on its drains, and its spread at ss was worse than
       today's (dilcpll design failures, section 20).
   * - vco_bias_noise
     - The oscillator's estimate lies 26 to 34 dB above Leeson's figure,
       set by the bias line's noise on pbias_vco and the varactor gate
       resistors (section 8). An RC filter on pbias_vco is not built,
       because it changes the VCO's bias and start-up and every oscillator
       and loop row would have to be rerun.
   * - corner_crossings
     - With slow transistors below 45 °C at 1.71 V and below 20 °C at
       1.89 V, and with typical transistors below -20 °C at 1.71 V, no
       cml2cmos switches (write clock, strobe and feedback), so the outputs
       carry no clock and the loop does not lock (clockpath bench swept in
       5 °C steps on commit 70f1411; rows clock_path_cold and
       clock_path_room). The tap buffer reads 634 Ω against 250 Ω at
       ss, 1.71 V, -40 °C.
       At ff, 1.71 V, 125 °C the vdd to vdd_clk rejection is 23.7 dB
       against 26 dB. With ss devices and low resistors and
       capacitors the rejection is 22.5 dB, the tap buffer reads 304 Ω, and
       the div bench with the extracted divider finds no operating point
       (``make crossings`` on commit 07ee644, the same figures as before
       the cp_int change).
   * - feedback_path_pushing
     - The feedback path's delay pushes about 58 ps/V of vdd at ss against
       its 50 ps/V budget line, and the output path -40.2, -53.5 and
       -29.4 ps/V at tt, ss and ff against its 45 ps/V line (cml bench of
       ``.ci/run`` on commit 2cde8da). The supply-induced jitter row is met
       as the coherent sum of the paths.
   * - pump_limits_mismatch
     - With every device in mismatch the pumps' stop levels spread 37 and
       39 mV sigma at ff, moved together by the ibias_cp mirror of the bias
       block. The worst of 30 samples gives 2.02 V of varactor gate-to-well
       voltage from the rail start against 1.95 V. The mend, stop levels
       from a ratio of the bias tap string through a new bias port, is not
       built.
   * - pump_limits_startup
     - The cp_prop limiter gate settles with a 2.7 µs time constant, so the
       first acquisition at ss runs with a lower clamp. Lock from a supply
       ramp is not run, because the whole loop on transistors takes 67 to
       99 CPU minutes for each microsecond simulated.
   * - pfd_reset_overlap
     - The PFD reset overlap is 350, 393 and 307 ps at tt, ss and ff (pfd
       bench of ``.ci/run`` on commit 5ea42c4) against the planned 150 ps.
       It stays, because the spur row has 17 dB or more of margin.
   * - fb_buffer_load_balance
     - The load balance of the feedback cml2cmos against the write-clock
       buffers is not checked by simulation.
   * - budget_lines
     - At tt the pumps and buffers draw 1.16 mA against their 1.1 mA budget
       line and the vreg_clk bleed 2.1 mA against 0.5 mA. The power row is
       met.
   * - vco_log_figures
     - K_i is -317.6 to -434.4 MHz/V over the bands and corners (section 6)
       against about -300 MHz/V in the plan, and the C-V midpoint of the
       vctl_p pair lies at 1.208 V at ff against 0.9 ± 0.15 V (vco bench of
       ``.ci/run`` on commit 2cde8da). The loop is designed from the
       measured gains.
   * - model_tap_impedance
     - The model carries the tap buffer as the resistance read at low
       frequency, not as its impedance near the ripple pole (87.5, 210.2
       and 36.1 Ω at 30 MHz at tt, ss and ff). The agreement rows are met
       without it.
   * - loop_offset
     - The settled offset of the settling run is 7.9, 12.7 and 2.0 ps at tt,
       ss and ff (loop bench of ``.ci/run`` on commit 2cde8da), but its fb
       edge is the stand-in's, and the two-run form does not measure the
       offset on transistors alone.
   * - extracted_divider_label
     - Sign-off labels the rows of benches that hold the extracted cml_div2
       "on the schematic". The tables of section 5 label them from the
       netlist of the run.
