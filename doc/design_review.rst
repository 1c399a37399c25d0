=====================================
dilcpll design review of the plan
=====================================

1 Scope
=======

The plan was reviewed before design work against the requirements alone, by
hand calculation and without simulation. A second reading of the plan added
three cases (rows R1 to R3). The first closed loop was then reviewed as built
(findings 15 to 25, section 3), and the mend of the varactor oxide stress,
which changes the pumps' range, was reviewed twice: once as a plan and once
as built (section 4). The quadrature correction in the output buffers was
reviewed twice as a plan (section 5). The calibrated loop, its model and
logic and the drawn divider were reviewed as built, and the buffer change
that followed was read as a plan (section 6). Each finding below gives the
failing case, its severity, the fix carried into the design and the bench,
row or run that covers it. A finding whose cover is not built yet says so,
and the item stands in signoff/pending.

2 Findings
==========

The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - An unbuffered vmid tap adds about 23 kOhm in series with R_p, so the
       bandwidth reaches 13.8 MHz with 5.8 dB of peaking, and trim cannot
       see it.
     - serious
     - The tap mux drives R_p through a unity-gain buffer of 250 Ohm or less
       up to 30 MHz (cp_prop).
     - Bench ``cp`` prints the buffer's output impedance at 1, 10 and 30 MHz.
       model.bw_mhz and model.peaking_db are not built yet.
   * - 2
     - Varactor gates on the tank common mode put the C-V midpoint at 1.6 to
       1.75 V, so K_p at 0.9 V is 10 % of its peak and the trim chord reads
       3.3 times the local gain.
     - serious
     - Both varactor pairs are AC-coupled through cap_mim_m3_1 of at least
       five times C_max, their gates sit on vgate from a pfet replica in
       bias, and their wells are tied to their control node.
     - Bench ``vco`` prints the C-V midpoint and the chord over the local
       K_p at every corner.
   * - 3
     - Varactor wells on vdd push the VCO by 38 to 100 MHz/V.
     - serious
     - Wells are tied to their own ground-referred control node.
     - Bench ``vco`` prints supply pushing. model.sij_pp_ps is not built yet.
   * - 4
     - CMOS clock path on vdd changes delay by about 400 ps/V at ss, which
       gives 7 to 9 ps pp of supply-induced jitter.
     - serious
     - The CMOS clock path runs from vdd_clk (vreg_clk), the feedback buffer
       is loaded like the write-clock buffer and ref_buf is matched to the
       feedback chain.
     - Bench ``bias`` prints the vdd to vdd_clk rejection, bench ``div``
       prints the tspc_div12 toggle and delay pushing at ss, bench ``cml``
       prints the buffer's delay pushing. model.sij_pp_ps is not built yet.
   * - 5
     - A 3-step binary search leaves up to 137.5 MHz of residual, vctl_i
       rails and a false lock is declared.
     - serious
     - Neighbour count, half-band check at every code, lock only inside the
       vctl_i window, lol reruns search, three failures set cal_fail.
     - Not built yet (logic bench cases are listed in signoff/pending).
   * - 6
     - Trimming I_p alone leaves the damping to the spread of K_i.
     - serious
     - I_i is mirrored from the same trim code (I_p/12) in cp_int.
     - Bench ``cp`` prints both pump currents at code 18. model.peaking_db
       over the K spread is not built yet.
   * - 7
     - The ripple pole lifts the nominal bandwidth above 6 MHz when D reads
       one count low.
     - serious
     - Nominal recentred at 4.3 MHz, trim windows of 192 cycles.
     - Not built yet (model.bw_mhz with D one count high and low).
   * - 8
     - Temperature moves the varactor threshold by about 0.25 V after
       calibration, beyond the 0.45 V of reach.
     - serious
     - vgate tracks the varactor threshold through a replica, drift asks for
       recalibration.
     - Bench ``vco`` at ss (125 C) and ff (-40 C) gives the band positions.
       The logic's temperature-ramp case is not built yet.
   * - 9
     - The agreement figure measures the preset error rather than the loop.
     - serious
     - The model starts from the deck's own initial frequency and phase,
       offsets are removed, and ω_p and ω_n are fitted to both sequences by
       the same fit. The fit applied to the model's own 200 ps step returns
       7 to 15 % less than the model's small-signal ω_p, because the pump
       charge and K_p bend over the step, so the small-signal ω_p is kept
       for the log (wp_ratio_small_signal).
     - loop.agree_pct and loop.wp_ratio at tt, ss and ff on the settling
       run of the loop bench.
   * - 10
     - The proportional pump multiplies the integral pump's offset by 12.
     - minor
     - Both pumps hold their steering dummy node at their output with a
       replica buffer.
     - Bench ``cp`` prints up and down currents and their mismatch over the
       vctl range. pump.spur_dbc is not built yet.
   * - 11
     - CI wall time above 30 minutes with a 25 minute transient.
     - minor
     - A 1.0 us loop transient after a short pre-roll.
     - The loop bench prints its CPU time, which the README records.
   * - 12
     - CML divider clock gates at the tank common mode push the tails out
       of saturation.
     - minor
     - AC-coupled clock with the gates biased near 1.0 V inside cml_div2.
     - Bench ``cml`` at ss and ff. The quad bench is not built yet.
   * - 13
     - int_preset raised after the 50-cycle wait leaves C_int unsettled at
       the first count.
     - minor
     - int_preset is asserted from reset, vpre has 20 kOhm or less of
       source resistance.
     - Bench ``cp`` prints the preset settling. The logic check is not
       built yet.
   * - 14
     - The budget tables omitted the ripple pole and halved a supply line.
     - minor
     - Tables recomputed.
     - Not built yet (the model's figures replace the budget lines).
   * - R1
     - The drift window flags also set lol after 64 cycles, so a healthy
       lock 0.09 V from the end of the window is dropped and recalibrated
       about 0.64 us after the warning, with the write clock stepping
       through bands.
     - serious
     - The window flags raise only drift. Recalibration follows a register
       command, and lol comes from count errors.
     - Not built yet. The rule stands in the logic description
       (dilcpll control logic, section 2) and the case in signoff/pending.
   * - R2
     - A loop bench that starts on frequency passes with a dead integral
       path, because the proportional path alone leaves about 20 ps.
     - serious
     - The loop bench starts vctl_i 30 mV from its lock value (about
       9 MHz), so a dead integral path leaves about 90 ps and fails
       lock_ok. Agreement of the fitted ω_n with the model is still to come.
     - Loop bench (start offset printed as start_offset_mhz). Behavioural
       loop at tt with hold forced high: lock_ok 0 from the 30 mV start
       (90.9 ps static error) and 1 from a 0 mV start (0.4 ps). The ω_n
       agreement is the project row wn_agreement (loop.wn_ratio) at tt,
       ss and ff.
   * - R3
     - One count of the band counter is 37.5 MHz, so a cal_fail limit of
       half a band step (1.07 counts) fails about 1 reset in 200 on good
       parts whose bands straddle the target.
     - minor
     - cal_fail needs a final error of three counts or more, the counter's
       one-count uncertainty added to half a band step.
     - Not built yet. The rule stands in the logic description
       (dilcpll control logic, section 2) and the case (straddled bands over swept fb_div2
       phase) in signoff/pending.

3 Review of the first loop
==========================

The first closed loop was reviewed as built. Every block netlist and bench
was read, the cp, bias and cml benches were rerun at one corner, the cml
bench ran over 16 mismatch seeds at tt, and the measurement code was mutated
94 times under its own tests. The findings are listed in the following
table, with the state of each at the latest runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - 16 seeded samples at tt give 0.60 deg sigma of quadrature error at
       the CML outputs but 2.65 deg at the CMOS outputs, because each
       cml2cmos squares a 0.43 V pp AC-coupled signal through three
       self-biased stages.
     - serious
     - An offset and duty correction loop in each cml2cmos was planned and
       not built. Finding 26 replaces both the CML-level figure and this
       fix.
     - quad.quad_err_deg on the extracted divider, 30 samples at tt, ss and
       ff (finding 26).
   * - 16
     - lock_ok judged only the ref-to-fb phase, so a loop locked at the
       wrong ratio (tspc_div12 dividing by 18) or a lost start passed.
     - serious
     - lock_ok also requires exactly 24 VCO periods in each judged
       reference period, the bench checks vctl_i at pfd_en against its
       preset within 1 mV and the start offset from the pre-roll, and it
       prints worst_error_ps.
     - Tests of the judgement on synthetic waves (ref against ref, ratio
       18, a slip inside the window, a clean lock), and of the same
       judgement on a behavioural oscillator's phase. A recorded transistor
       run at tt with int_hold forced high (``benches/pll.py --loop
       --int-hold --cycles 120`` on the core before fb was buffered, first
       recorded with commit 5865774, run not recorded) gave lock_ok 0, with
       the error standing at 124.4 ps (spread 3.7 ps). The settling run of
       the two-run form with int_hold high (``benches/pll.py --loop
       --int-hold --cycles 400`` at tt, first recorded with commit 3b265a4,
       run not recorded) gives lock_ok 0 with the error standing at 95.8 ps
       after 400 cycles (spread 5.2 ps).
   * - 17
     - The loop had not settled in 1.0 us, and its settled offset of 29 to
       47 ps left 3 ps of margin at ss.
     - serious
     - The run goes on in 200 ns pieces until lock_ok has held for 100
       reference cycles, up to a fixed count. The offset at the PFD pins
       came from the unequal edges of ref (ref_buf) and fb (tspc_div12
       output straight in): with fb driven through 50 Ohm the pump bench
       found zero integral charge at +52 ps, and at -3 ps with fb through
       its own ref_buf. fb now passes through its own ref_buf, each
       tspc_div2 sits behind its own ref_buf, and the integral pump's gate
       drivers were rebalanced.
     - lock_corners with worst_error_ps and the cycles needed in the log.
       The last run with every block on transistors gave an offset of
       4.5 ps at tt and 19.0 ps at ss (worst error 6.7 and 19.7 ps), which
       misses the aim of 15 ps at ss. The settling run of the two-run form
       (finding 24), with the PFD, pumps and ref_bufs on transistors, gives
       0.5, 11.7 and -8.6 ps at tt, ss and ff; the offset with the real
       tspc_div12 edge is listed in signoff/pending. The cp_offset bench
       holds the integral pump's offset at vctl_i 0.45, 0.9 and 1.25 V and
       codes 18 and 31 within 15 ps (project row int_pump_offset).
   * - 18
     - At ff, -40 C, 1.89 V, band 0 the varactor gate-to-well voltage
       reaches 1.88 V at vctl 1.35 V and about 2.2 V at the pumps'
       compliance.
     - serious
     - A stop comparator and series switch in cp_int and a native source
       limiter in cp_prop bound both control nodes near 1.3 to 1.4 V
       (section 4).
     - Project row varactor_oxide (vco.vgw_max_v at most 1.95 V): 1.84,
       1.73 and 1.91 V at tt, ss and ff (schematic, vco bench).
   * - 19
     - tspc_div12 divides by 18 at ss, -40 C on the 1.31 V that vreg_clk
       gives there, and its bench drove it from an ideal source.
     - serious
     - The two /2 stages of tspc_div12 use low-threshold devices. It
       divides by 12 at ss, -40 C from a clean clock down to 1.15 V. The
       div bench drives it from the real cml_div2 and feedback cml2cmos on
       vreg_clk. The feedback cml2cmos itself stops switching at ss,
       -40 C on the 1.38 V rail, which stays open.
     - Project rows div12_ratio, div12_ratio_low_rail and
       div12_rail_margin at tt, ss and ff. The slow-cold crossing
       (doc/crossings.rst) shows the cml2cmos miss, listed in
       signoff/pending.
   * - 20
     - CI never ran the block benches, and 31 of 94 mutants of the
       measurement code survived its tests.
     - serious
     - The block figures the design relies on are the project's own rows
       (rail rejection, reference start-up, divider ratios, CML division,
       tap buffer impedance, PFD disabled, integral pump offset, varactor
       stress). The cp bench was split into cp, cp_window and cp_offset.
       New tests use picosecond tolerances.
     - Those rows at tt, ss and ff. 24 mutants of the measurement code
       were applied to a copy and every one fails a test.
   * - 21
     - The PFD reset overlap of 242 to 368 ps raises pump noise and cuts
       the spur margin.
     - minor
     - The reset path is shortened only if pump.spur_dbc has less than
       6 dB of margin. It has 19 dB or more, so the path is unchanged.
     - pump.spur_dbc: -63.7, -61.1 and -67.2 dBc at tt, ss and ff. The
       overlap with the real pump loads is 350, 393 and 307 ps (pfd bench).
   * - 22
     - vmid noise behind 2 pF is about five times its budget line
       (estimate).
     - minor
     - 20 pF of cap_mim_m3_1 on vmid.
     - The phase-noise estimate, not built yet.
   * - 23
     - vpre reaches 1 % only at 1.02 us through about 22 kOhm at ss, after
       the first count.
     - minor
     - The start-up wait is 120 clk cycles, so the first count starts at
       1.34 us.
     - Logic bench case preset_ss: vctl_i 2.2 mV from vpre at the first
       count with the ss parameter set.
   * - 24
     - The loop bench took 27 to 32 CPU minutes a corner, and its first
       pre-roll missed by more than 2 MHz.
     - minor
     - KLU in the transient decks, the preset found by secant steps on
       pre-rolls of the whole core with the PFD off. The transistor loop
       still took 67 to 99 CPU minutes a corner for 1.0 us, so the
       specification's two-run form replaced it: a settling run with the
       oscillator and dividers behavioural, fitted at the corner, and ten
       reference cycles on transistors started in lock, which must show 24
       VCO periods in each and a correction of the right sign.
     - The loop bench at tt, ss and ff (lock_typical, lock_corners,
       agreement rows), with its CPU time a corner in the README.
   * - 25
     - VCO pushing of -8.9 MHz/V at ff against its 6 MHz/V line.
     - minor
     - Pushing is taken over the ripple band: the static sensitivity to
       each tuning node times the AC transfer from vdd to that node.
     - model.sij_pp_ps: 4.75, 3.36 and 1.64 ps at tt, ss and ff (model).

4 Review of the varactor stress mend
====================================

The mend of finding 18 bounds both control nodes. It was reviewed first as a
plan (rows V1 to V4) and again as built (rows L1 to L4), because the built
limiter in cp_prop differs from the plan. Both reviews worked from the
specification, the plan and schematic runs of their own. The findings are
listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The gate capacitance of the planned cp_prop limiter lifts its gate
       bias, so at ff with dn pulsed vctl_p still peaks at 1.77 V.
     - serious
     - 20 pF of cap_mim_m3_1 on the limiter gate. The compliance transient
       then gives a gate peak of 1.35 V at ff.
     - vco bench compliance run, v_lim_peak_v in the log.
   * - V2
     - No single limiter size gives both a clamp under 1.37 V at ff and
       full source current in the lock range.
     - serious
     - Built in another form: one 100/0.5 um native after each steering
       switch, because the planned 1000 um device on the shared source
       node raised the reference spur to -46.7 dBc. At trim 31 the source
       current falls 0.3, 0.6 and 0.2 % from vctl_p 0.8 to 1.0 V.
     - pump.spur_dbc, cp bench currents, vco.vgw_max_v.
   * - V3
     - The stop level of cp_int, made locally, lies at 1.25 to 1.28 V at
       ss, under the planned top of the range.
     - minor
     - The checked range ends at vwin_hi (1.25 V) in the vco, cp and
       cp_offset benches. A stop level taken from the bias tap string
       needs a new bias port and was not built.
     - vco band rows with the range ending at 1.25 V.
   * - V4
     - The overshoot budget of the stop comparator is 30 mV, not 40 mV.
     - minor
     - Comparator built with two stages. vctl_i peaks 29 to 33 mV above
       the stop level at ff.
     - vco bench compliance run.
   * - L1
     - Local mismatch moves the stop levels by 37 to 50 mV sigma at ff.
       Over 8 samples one reaches 1.98 V of gate-to-well voltage, and one
       puts the stop level under vwin_hi.
     - serious
     - The 10 uA copies that set both levels are now stacks of eight
       17.72/1 um devices under 64/8 um mirrors, which match to 0.5 to 0.6 %
       on their own (30 seeds at ff). The levels still spread 37 and
       39 mV sigma with every device in mismatch, because both follow the
       ibias_cp gate of the bias block. Open: the levels must come from a
       ratio of the bias tap string, or the ibias_cp spread must shrink.
     - Listed in signoff/pending. A 30-sample run of vco.vgw_max_v is not
       in CI yet.
   * - L2
     - The compliance run starts vctl_p at vmid. From the other rail the
       limiter gate is lifted and vctl_p peaks at 1.40 V at ff (1.935 V of
       stress).
     - minor
     - The compliance run of the vco bench also starts from the other
       rail (up held for 8 us, then dn) and takes the worst of the starts.
       It gives 1.93 V at ff.
     - Project row varactor_oxide.
   * - L3
     - The limiter gate settles with a 2.7 us time constant, so at ss the
       first acquisition runs with a lower clamp.
     - minor
     - None yet. A low clamp does not stress the oxide. Lock from a supply
       ramp is not run.
     - Listed in signoff/pending.
   * - L4
     - The cp_offset bench checked vctl_i only up to 1.2 V.
     - minor
     - The top cases are back at 1.25 V (vwin_hi). The worst offsets are
       -9.2, +14.2 and -14.9 ps at tt, ss and ff.
     - Project row int_pump_offset.

5 Review of the quadrature correction
=====================================

Design-review finding 15 asks for an offset and duty correction loop in each
cml2cmos. That plan was reviewed with schematic runs of its own: the quad
bench's rising and falling errors split over 30 seeds at tt, ss and ff, and
an ideal loop (ideal sense, integrator and differential injection) over 30
seeds at tt (rows Q1 to Q5). Its findings led to a second plan, which adds a
phase loop on wck against dqs, and that plan was reviewed by reading alone
(rows Q6 to Q11). Neither plan is kept, because finding 26 (section 6)
moves the first decision of each buffer onto the differential crossing
instead. The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - A duty loop leaves the delay part. The duty part, half of rise
       minus fall, is 2.49, 3.43 and 1.89 deg sigma at tt, ss and ff and
       follows (d_p - d_n) T/4. The delay part, the mean of rise and fall,
       is 2.56, 2.10 and 2.47 deg sigma, of which the CML outputs give
       0.37 deg. With the ideal duty loop the worst of both edges is still
       2.62 deg sigma and 5.94 deg worst at tt.
     - serious
     - The duty loop alone is not built. The second plan adds a phase
       loop (rows Q6 to Q11).
     - quad bench, quad_rise_deg and quad_fall_deg in the log.
   * - Q2
     - The plant gain is 105 mV of avg(out_p - out_n) per uA of
       differential injection, seven times the plan's figure, so the
       planned loop crosses unity at 140 to 280 MHz, above its sense pole.
       An ideal loop crossing at 750 MHz went into a limit cycle.
     - serious
     - Size the loop from the measured gain, with its crossover at a fifth
       of the sense pole or lower.
     - Not built. Listed in signoff/pending.
   * - Q3
     - A common current of 5 uA into both stage-1 gates, as planned, takes
       the single-ended duty from 48.0 to 19.9 %, and 2 uA to 40.0 %. The
       worst of 30 seeds needs only 0.58 uA of differential current.
     - serious
     - A 1 to 2 uA tail, its common part cancelled by matched pfet sources.
     - Not built. Listed in signoff/pending.
   * - Q4
     - The single-ended duty of fbclk spreads from 43.2 to 50.0 %, which
       leaves tspc_div12 about 180 ps of half cycle where it expects 208 ps.
     - minor
     - Clock the first divide-by-2 from both buffer outputs (design-review
       finding 19).
     - Not built. Listed in signoff/pending (corner_crossings).
   * - Q5
     - The three corners reuse the same seeds (correlation 0.97 to 0.99),
       so the 90 samples behave like 30 draws.
     - minor
     - None. The figure is read as 30 draws.
     - quad bench.
   * - Q6
     - A detector on wck_p and dqs_p alone sees only the p chains, which
       are independent of the n chains, so it corrects none of the
       differential crossing's delay part.
     - serious
     - Four identical XOR gates on both polarities, every line driving one
       A and one B input, and matching dummy inputs on the feedback and
       Q-dummy outputs.
     - Not built. Listed in signoff/pending.
   * - Q7
     - The bench costs about 0.44 CPU s per ns before the loops. A phase
       loop five times slower than a 30 to 50 MHz duty loop needs 75 to
       120 ns to settle, 35 to 55 CPU s a sample.
     - serious
     - Duty loops near 50 MHz and the phase loop near 25 MHz, because the
       two loops move orthogonal parts, with 35 ns of settling.
     - Not built. Listed in signoff/pending.
   * - Q8
     - The delay part is 2.4 to 3.0 ps sigma, so a trim of +-12 ps covers
       4 sigma only, and an OTA on a 1.31 V vdd_clk reaches only 0.2 V
       above a 0.9 V centre tap.
     - serious
     - A ground-referred tap near 0.6 V of its own, and +-15 ps of range
       at every corner and temperature end.
     - Not built. Listed in signoff/pending.
   * - Q9
     - A MOS-capacitor trim follows vdd_clk minus its control, about
       40 ps/V, against a supply-induced jitter of 4.90 ps at tt, 2 %
       under its row.
     - minor
     - Trim loads whose pushing opposes the inverters', integrators set by
       .ic in the path deck, and the worse of wck and dqs as the output
       path.
     - Not built. model.sij_pp_ps once built.
   * - Q10
     - Detector mismatch sets the residual: 1 ps of pulse-width spread at
       4.8 GHz is 0.86 deg, and half of one gate's spread stays at the
       null.
     - minor
     - Gates sized for under 1 ps sigma.
     - Not built. Listed in signoff/pending.
   * - Q11
     - With no clock every integrator runs to a rail, so fbclk can reach
       tspc_div12 at 42 or 58 % duty during band search. A railed loop also
       shows no drift, so drift alone does not prove settling.
     - serious
     - Hold the integrators at their taps until the sequencer's start-up
       wait ends, and print each integrator's headroom to both rails and
       its drift over the last two windows.
     - Not built. Listed in signoff/pending.

6 Review of the calibrated loop and the drawn divider
=====================================================

The calibrated loop, its model and logic and the drawn divider were reviewed
as built. A CI run in a fresh clone reproduced every figure of the results
table. The quad bench was rerun over 8 seeds at tt with the kit's mismatch
switched on one group of devices at a time, on the schematic and on the
extracted divider. The loop bench was rerun at tt beside a twin deck whose
PFD is held off, the model's bandwidth and peaking were recomputed in
continuous time, the logic was synthesised and its benches were run on
mutated copies, and ``make loop`` was run in a fresh clone. Findings 26 to 33
come from that review, and their figures come from the schematic unless
marked extracted, model or estimate. Findings 34 to 38 come from a reading of
the buffer change of finding 26 against the specification and the changed
plan, by hand calculation, so their figures are estimates. Finding 39 comes
from a trial buffer, not a product design, run in the quad bench on the
schematic divider. The review's own runs are not recorded in the repository.
The covers below give the figures of ``signoff run signoff/dilcpll.toml`` in the CI run of commit 48e70cc unless they say
otherwise. The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - Every cml2cmos makes its first decision single-ended, each AC-coupled
       chain switching at its own trip point where the input rises at only
       3 to 6 mV/ps. Over 30 seeds the worst quadrature error is 10.9, 13.7
       (28 seeds measured) and 7.6 deg at tt, ss and ff on the schematic
       divider and 20.0 deg at tt on the extracted divider, three to seven
       times the row. Switched on group by group (8 seeds, tt), mismatch in
       the buffers gives 82 % of the variance and the divider 6 %, yet the
       divider's part still costs 0.90 deg an edge, because the chains do
       not switch on the differential crossing (which moves only 0.32 deg).
       The extracted divider adds no I to Q skew but lowers the
       differential slope at the buffer inputs from 10.8 to 7.9 mV/ps,
       which scales the buffers' part by 1.78. Buffers four times wider
       collapse the CML swing to 0.377 V, and a duty loop leaves the delay
       part (row Q1).
     - serious
     - A new cml2cmos decides on the differential crossing of its inputs:
       an AC-coupled regular-Vt input pair on a common-mode bias, a second
       differential stage, then a restoring stage with cross-coupled p and
       n outputs and the drivers. One bias branch (cml2cmos_bias) serves all
       four buffers. The divider's tail current and loads are raised so that
       the extracted slope at the buffer inputs stays at 10 mV/ps or more.
       The budget is 0.57 deg sigma a buffer (finding 37). This replaces the
       correction of finding 15 and section 5.
     - quad.quad_err_deg over 30 seeds at tt, ss and ff on the extracted
       divider, every seed measured, with the slope at the buffer inputs and
       quad_cml_deg in the quad bench's log: every seed measured, worst
       5.41, -6.91 and -5.15 deg at tt, ss and ff (extracted divider,
       present buffers), so the row stays missed and listed. The divider's
       slope at the buffer inputs rose from 7.9 to 10.6 mV/ps or more and
       quad_cml_deg spreads 0.5 to 0.8 deg sigma. The buffer of the fix is
       not built (section 6.1).
   * - 27
     - The ten transistor cycles pass with the loop open. At tt with
       pfd_en held low from the same start they still show 24 VCO periods
       in each reference period (count error 0.004), and free-running drift
       moves the error 4.69 ps towards zero, so both checks hold. The count
       is a ratio of VCO to reference periods, which the preset fixes, and
       not a count of fb edges from the real tspc_div12.
     - serious
     - The loop bench runs a twin of the ten cycles with the PFD held off
       from the same start, and judges the closed run's movement less the
       twin's, which must lie within 20 % of the model's from the same
       start. The count is taken from the fb_div12 edges of the real
       tspc_div12. The twin costs about 4 CPU minutes a corner (estimate).
     - loop.lock_ok (lock_typical and lock_corners) with the PFD-off twin
       judged inside the ten transistor cycles. The fault swapped_prop_pump
       (up and dn of the proportional pump swapped in pll_core) must fail
       spec:lock_typical. lock_ok 1 at tt, ss and ff with the twin check;
       the twin drifts -4.4, 39.8 and -23.9 ps. The fault is run by the
       same command.
   * - 28
     - The transistor start drifts and the model misses a static pump
       charge. At tt the AC-coupled varactor gate nodes are still charging
       when pfd_en rises (gi_p from 52.9 to 59.3 mV against 61 mV settled,
       time constant about 39 ns), so the free VCO moves from -0.07 to
       +0.83 MHz inside the ten cycles, 7.9 ps of the 14.3 ps gap to the
       model. The proportional pump delivers -8.3 fC a cycle at zero offset
       (held_p at 0.900 V against the tap at 0.8917 V), about 5 ps, which
       the model leaves out.
     - serious
     - The varactor gate nodes start at their settled level (a pre-roll of
       150 ns or more, or initial conditions from the vco bench), and the
       start frequency is read over the last cycles before pfd_en. The
       proportional pump's even charge, measured with held_p at the tap
       level, enters the model's PFD parameters.
     - loop.agree_pct on the ten transistor cycles. The
       short_run_model_gap item stays in signoff/pending until it holds:
       5.6, 6.7 and 7.5 % at tt, ss and ff, so the item is removed.
   * - 29
     - The agreement row is judged on a partly behavioural run at a trim
       that the logic never picks. The settling run's stand-in takes the
       model's own tuning tables and divides by exactly 24, so it checks
       only the PFD, pumps and filter. The loop and pump benches pick trim
       18 from their own target gain, while the logic's rule (TRIM_PRODUCT
       over D) gives 13 at tt. The model reads 4.87 MHz at trim 18 against
       3.18 to 3.99 MHz at trims 12 to 15, where the bandwidth rows are
       judged. On the ten transistor cycles alone the gap is 13.6 % at tt
       and about 28 % at ss (estimate), which fails.
     - serious
     - One trim rule, the logic's, from the D that the model counts at the
       corner, in the loop, pump and model benches, each of which prints its
       code. loop.agree_pct is judged on the ten transistor cycles with the
       twin's drift removed. The comparison with the settling run stays as
       a project row of its own, named for the parts that it checks.
     - loop.agree_pct, loop.wp_ratio and loop.wn_ratio on the ten
       transistor cycles at tt, ss and ff, the trim code in the logs of the
       loop, pump and model benches, and the settling-run row. Result
       pending.
   * - 30
     - Bandwidth and peaking sit at the edges of their window. One count
       of D moves the bandwidth 8 to 10 % and one trim step 7 %. The
       nominal 3.44 MHz at tt lies 19 % under the window's geometric centre
       of 4.24 MHz, and peaking reaches 1.413 dB at ff (damping factor
       about 1.07) and 1.5055 dB with the extracted divider in the loop
       (model). A continuous-time recomputation from the model's parameters
       agrees with the model within 2 %, so the loop is off centre, not the
       model.
     - serious
     - More damping, for example R_p from 5.0 to 5.6 kOhm (3.57 to
       4.55 MHz at tt and at most 0.83 dB, estimate on older parameter
       sets), or C_int 1.5 times larger with TRIM_PRODUCT 180 and a preset
       path 1.5 times stronger. The choice is made on the model bench at all
       three corners. R_p at 5.6 kOhm moves the spur by under 0.1 dB and
       leaves preset settling and lock time unchanged (estimate).
     - model.bw_mhz with 10 % margin to both limits and model.peaking_db
       at 1.2 dB or less, over D and D ± 1 at every corner, with the
       extracted divider in the loop: R_p 5.75 kOhm, C_int 10 pF and
       TRIM_PRODUCT 155 give 3.65 to 4.94 MHz and at most 1.16 dB (model).
   * - 31
     - The logic's benches miss rules that they claim. The reset test
       checks 24 of the 25 output bits, so an unknown reg_rdata[7] prints
       0 unknowns. With the cal_fail rule for D out of range disabled the
       bench still prints 0 failures. The straddle case expects counts of
       129.01 and 126.99, so its 16 phases test only the tie rule, and the
       temperature ramp passes when lol never arrives. rst_n is released
       asynchronously in both clock domains. For the flow, fb_div2 (up to
       111.5 MHz) is a second clock and reg_addr to reg_rdata is a
       combinational path.
     - serious
     - The reset test checks every bit. New cases cover D outside 6 to 21
       and a target on a half-count boundary counted from 16 phases, and
       the ramp asserts lol's arrival time. A reset synchroniser sits in
       each clock domain. The second clock and the combinational read path
       go into the flow's constraints, which are not built yet.
     - logic.failures and logic.reset_unknowns with the new cases and the
       reset synchronisers: 0 and 0 (``signoff sim signoff/dilcpll.toml
       logic --corner tt`` on commit ef97b78, RTL in Icarus against the
       model). Each of 30 disabled rules was run once on a copy and each
       gave failures or unknown bits (section 6.2).
   * - 32
     - signoff/pending and the design failure notes cited runs by the
       names of private folders that are not in the repository. The corner
       crossings predate the pump changes, yet their cp figures are quoted
       as current. The README described the CI CPU budget as if the
       specification set it.
     - minor
     - Every figure in signoff/pending, the README and doc/ names the
       command and the commit that made it, or says that its run is not
       recorded. The README gives 180 CPU minutes as the project's own
       budget for CI. The crossings are rerun.
     - Each citation of such a run now names the command and the commit
       that first recorded the figure, or says that its run is not
       recorded, and the README gives the budget as the project's own.
       Figures that name no commit remain elsewhere, for example the
       results of dilcpll control logic, section 6.3, and the date-stamped
       corner crossings. ``make crossings`` on the present circuits and
       those figures: crossings rerun by ``make crossings`` outside CI
       (doc/crossings.rst names its commit).
   * - 33
     - ``make loop`` prints nothing for about 5.5 minutes and then one long
       line.
     - minor
     - One line a stage: characterisation, each settling piece, the ten
       cycles and the plot's path.
     - ``make loop`` at tt on commit 96f4889 prints a line a stage; it was
       not rerun in a fresh clone.
   * - 34
     - A pair DC-coupled to the divider has no headroom. The divider's
       outputs sit 0.28 V under vdd, at 1.43 to 1.61 V, so at ff, 1.89 V,
       125 C (vdd_clk about 1.45 V) the pair keeps at most 0.14 V across its
       loads and runs in triode with a gain near 2. At the ff sign-off
       corner (-40 C) it keeps 0.22 V.
     - serious
     - The input pair is AC-coupled to a common-mode bias of its own from
       cml2cmos_bias, with at least 0.2 V across its loads at ff, 1.89 V,
       125 C. That case joins the crossings.
     - The rail-to-rail rows of the cml and div benches at every corner and
       at the crossings. Not built: the trial buffers of section 6.1 did
       not switch at ss and slow-cold, so the present buffer stays, and its
       rows are met at tt, ss and ff (extracted divider).
   * - 35
     - The restoring stage cannot switch from the pair's levels. The pair's
       outputs stay between about 0.8 and 1.45 V, while an inverter on
       vdd_clk trips near 0.7 V, so fbclk stops and band search ends in
       cal_fail.
     - serious
     - A second differential stage centres the levels on the restoring
       stage's trip point.
     - The cml and div benches at every corner and at the crossings: every
       buffer toggles rail to rail and tspc_div12 divides by 12. Result
       pending.
   * - 36
     - The gain of 3 holds for small signals only. An 8/0.3 um pair at
       70 uA a side drives 140 uA into about 22 fF, 6 mV/ps against a
       10 mV/ps input, an edge gain of 0.6, and a gain of 3 needs about
       0.66 mA a buffer. The divider's 7.9 mV/ps at 0.97 mA means about
       123 fF a node, so lighter buffer loads alone give only 8.9 mV/ps.
     - serious
     - The divider runs about 1.15 mA a latch into about 475 Ohm loads. The
       edge gain is measured as the ratio of slopes at the pair's drains.
       The rail rejection row is rerun with the buffers' new draw on
       vdd_clk.
     - The slope figures in the quad bench's log and bias.rr_worst_db with
       the new load. Not built; a trial at 10 mA read 25.4 dB at ss
       (section 6.1, B5). With the present buffers the row reads 28.3, 26.2
       and 30.2 dB.
   * - 37
     - A budget of 0.78 deg a buffer passes 30 seeds only by chance. wck
       against dqs at 1.14 deg sigma with 0.5 deg systematic exceeds 3 deg
       on an edge with 1.55 % probability, so all 30 seeds pass at one
       corner with a probability of only 39 to 63 %.
     - serious
     - Budget 0.57 deg (0.66 ps) sigma a buffer, which leaves about 13 mV
       for the restoring stage's offset behind an edge gain of 3.
     - quad.quad_err_deg over 30 seeds at tt, ss and ff. Not met with the
       present buffers (finding 26).
   * - 38
     - cp_offset is measured at trim codes 18 and 31, but the logic picks
       13, 14 and 16, where I_i is 11 % lower at ff and 22 % lower at ss.
       Any fixed charge grows as 1/I_i, and the row holds by only 0.1 ps at
       ff (-14.86 ps) and 0.8 ps at ss.
     - serious
     - cp_offset is measured at the codes that the logic picks and at the
       DAC's ends, and the term that scales as 1/I_i is removed.
     - cp_offset.int_offset_ps at the logic's codes (13, 14, 15, 17) and
       at the DAC's ends (8, 31): -31.5, -31.7 and -49.8 ps at tt, ss and
       ff, worst at code 8. The fixed charge that scales as 1/I_i is not
       removed (one attempt), so the row is missed and listed.
   * - 39
     - A trial buffer shows where the remaining spread lives. An
       AC-coupled regular-Vt pair of 16/0.15 um, 0.7 mA tail and 1.2 kOhm
       loads, then a second AC coupling into two self-biased inverter
       stages with half-size cross-coupled inverters between the p and n
       paths, replaced all four cml2cmos, each with its own common-mode
       replica, tail mirror and loads. Over 8 seeds at tt, switched on
       group by group, the pair's transistors give 0.42 deg a buffer, but
       the whole buffer about 3.0 deg (9.03 deg worst for wck against dqs):
       about 2.2 deg from the pair's own bias parts (the 1.14/0.15 um
       replica nfet alone has about 8 mV of threshold sigma) and about
       1.9 deg from the restoring inverters, which again decide single-ended
       at about 7 mV/ps. The edge gain at the drains was 2.3 and the current
       1.67 mA a buffer. At ss, 1.71 V, -40 C (vdd_clk 1.345 V) neither the
       trial nor the present cml2cmos toggles, because the first
       self-biased inverter moves only from 0.39 to 0.74 V. Three variants
       (a latch-dominated restoring stage, a 32/0.15 um pair behind 128 fF,
       a single stage into the driver) did not toggle or gave duties far
       from 50 %.
     - serious
     - Every stage after the pair is DC-coupled and differential up to the
       restoring stage. One bias branch (cml2cmos_bias) serves the wck and
       dqs buffers and their twins. Every stage must switch at slow-cold on
       vreg_clk's rail. The input devices are regular-Vt (3.36 mV·um of
       threshold mismatch in the kit against 5.46 for lvt) where the
       headroom allows.
     - quad.quad_err_deg with its group split recorded once outside CI,
       and the rail-to-rail rows of the cml bench at the crossings. Result
       pending.

6.1 Review of the differential output buffer
--------------------------------------------

The changed buffer plan was read by one reviewer with the specification and
the plan before it was built, by hand calculation. The reviewer checked single
device figures in ngspice operating points and ran no circuit simulation.
The findings are listed in the following table. The buffer that the plan
describes was tried in about thirty variants on the schematic and none met
its rows (design failures section 17), so cml2cmos is still the AC-coupled
inverter chain, and the covers below are the trial runs, not sign-off rows.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - An 8/0.3 regular-Vt pair at 330 uA sits deep in strong inversion,
       so gm times the 900 Ohm load is only 1.39 to 1.85 over the corners
       and the edge gain of 3 is out of reach.
     - serious
     - A wider pair in moderate inversion with a larger load.
     - Trial runs at tt: a 16 and a 24 um pair with 900 Ohm loads and
       0.8 mA gave an edge gain of 2.0 to 2.6. Not met.
   * - B2
     - The coupling capacitor passes only about 0.86 of the divider's
       slope to the gates, so the pair's offset uses most of the 0.66 ps
       a buffer and leaves under 9 mV for the later stages.
     - serious
     - A larger coupling capacitor and pair, and the budget written at
       the gates.
     - Trial runs: the gate slope was 0.78 to 0.81 of the pin slope with
       128 fF. The larger capacitor was not tried.
   * - B3
     - A second stage with pfet diode loads crosses one pfet gate-source
       voltage below vdd_clk, which spreads 0.44 V over the corners while
       the inverter trip spreads 0.13 V, so the restoring inverters
       decide single-ended again.
     - serious
     - Current-source loads held by common-mode feedback to a replica of
       the restoring inverter.
     - Trial runs: confirmed (the crossing lay 0.35 V under the trip at
       slow-cold); the replica loop railed in its first form. Not met.
   * - B4
     - A diode-connected replica stacked on a mirror-gated tail puts two
       current-setting devices in series, so one falls into triode.
     - minor
     - The replica's source on a res_high_po that carries a known current.
     - Adopted in the trials (vcm about 1.12 V, tail 0.25 to 0.33 V).
   * - B5
     - The new buffers raise the vdd_clk load from about 7 to 11 mA and
       lower slow-cold vdd_clk to about 1.32 V, and the rail rejection row
       is judged at 6 mA.
     - minor
     - Rerun the rail rejection and every crossing on the loaded rail.
     - Trial run at 10 mA: 27.6, 25.4 and 29.6 dB at tt, ss and ff. The
       row stays at 6 mA, which covers the present rail load of about
       4.8 mA.
   * - B6
     - 1.15 mA a latch does not fall on the tail mirror's 100 uA fingers.
     - minor
     - Whole fingers and the bias current left alone.
     - The divider now runs 20 fingers, 2.0 mA a latch; divider.fmax_ghz
       in signoff/cml_div2.toml.

6.2 Rules of the logic bench disabled on a copy
-----------------------------------------------

Each rule that the logic bench claims was disabled once on a copy of the RTL at commit ef97b78, outside CI, and the bench was run on that copy as ``signoff sim signoff/dilcpll.toml logic --corner tt``. The RTL here is run in Icarus against the loop model. The product RTL holds no switch for any of these changes. The failures and unknown reset bits that each run printed are listed in the following table, with the cases that failed. A row with no failure and no unknown bit is a miss.

.. list-table::
   :header-rows: 1
   :widths: 24 26 14 36

   * - Rule disabled
     - How
     - failures, reset_unknowns
     - Cases that failed
   * - Band search steers by count above 128
     - fast = window_result < TARGET (fault inverted_band_compare)
     - 84, 0
     - 13 of 15 cases
   * - Of the last search band and its neighbour, the nearer count is kept
     - the neighbour's count is never taken
     - 2, 0
     - lock_ss, no_band_reaches
   * - A kept count 3 or more from 128 sets cal_fail
     - both band-error comparisons held false
     - 10, 0
     - no_band_reaches, half_count_phases
   * - A kept count 3 or more from 128 sets cal_fail
     - limit compared with > in place of >=
     - 8, 0
     - half_count_phases
   * - A D outside 6 to 21 sets cal_fail
     - d_out_of_range held low
     - 2, 0
     - trim_range
   * - Trim code nearest TRIM_PRODUCT / D
     - the search's best code dropped, code 16 kept
     - 4, 0
     - lock_tt, lock_ss, trim_range
   * - Lock: each of two windows within one count of 128
     - window_ok && previous_ok removed from the lock condition
     - 1, 0
     - lock_rule_terms
   * - Lock: the two windows' sum within one count of 256
     - pair_distance term removed
     - 1, 0
     - lock_rule_terms
   * - Lock: neither vi_low nor vi_high set
     - !vi_low && !vi_high removed
     - 2, 0
     - railed_20mhz
   * - While locked a window 2 or more from 128 sets lol
     - loss-of-lock comparison held false
     - 6, 0
     - temperature_ramp, lol_recovery
   * - While locked a window 2 or more from 128 sets lol
     - limit 3 counts in place of 2
     - 1, 0
     - temperature_ramp
   * - lol stays set until CONTROL bit 6 is written
     - lol cleared when lock rises
     - 1, 0
     - lol_recovery
   * - CONTROL bit 6 clears lol
     - clear_lol ignored
     - 1, 0
     - lol_recovery
   * - drift follows vi_low or vi_high
     - drift held low
     - 3, 0
     - railed_20mhz, temperature_ramp
   * - drift never sets lol or starts a recalibration
     - vi_low or vi_high while locked taken as loss of lock
     - 2, 0
     - temperature_ramp
   * - Third failed attempt in a row sets cal_fail
     - cal_fail on the first failed attempt
     - 1, 0
     - railed_20mhz
   * - 120-cycle preset wait before the first count
     - wait of 20 cycles
     - 1, 0
     - preset_ss
   * - int_preset high in reset
     - int_preset reset level low
     - 3, 0
     - preset_ss, async_reset
   * - Back-to-back 64-cycle lock windows
     - a repeated window one cycle longer
     - 31, 0
     - 9 of 15 cases
   * - Unmapped addresses read zero
     - default read data 0xFF
     - 1, 0
     - registers
   * - CONTROL bit 7 restarts the sequencer
     - recalibrate strobe never set
     - 1, 0
     - registers
   * - Band override drives band and skips the search
     - band_override never set
     - 3, 0
     - registers
   * - Loop-control override drives the loop controls from LOOP_SET
     - loop_override never set
     - 1, 0
     - registers
   * - Every output defined from reset (reg_rdata[7:6] is STATUS attempts)
     - reset of attempts removed
     - 0, 190
     - none, caught by the reset test
   * - Every output defined from reset
     - reset of the drift output removed
     - 14, 24
     - 14 of 15 cases, each stopped by drift unknown at 0 us
   * - rst_n asserted asynchronously
     - reset synchroniser flops reset synchronously
     - 14, 0
     - 14 of 15 cases, each stopped by band unknown at 0 us
   * - rst_n released through two flops in the clk domain
     - clk-domain synchroniser bypassed
     - 2, 0
     - async_reset, registers
   * - rst_n released through two flops in the fb_div2 domain
     - fb_div2-domain synchroniser bypassed
     - 1, 0
     - async_reset
   * - vi_low and vi_high synchronised by two flops
     - window-flag synchroniser bypassed
     - 1, 0
     - temperature_ramp
   * - Only Gray-coded counts cross into clk
     - binary counts cross in place of Gray
     - 1, 0
     - count_crossing

6.3 Second round of the differential output buffer
--------------------------------------------------

A second round of trials addressed findings B1 to B5 of section 6.1 on the
schematic with the extracted divider (design failures section 18). B2 and B4
were adopted (255 fF of coupling, a replica on res_high_po), B3 was replaced
by a replica loop that holds the pair's balanced level on the inverter trip
(within 7 mV at tt, ss 125 °C, ff and ff at 125 °C, 44 mV at slow-cold), and
B5 was checked on the loaded rail (rail rejection 28.3, 26.1 and 30.1 dB at
6.3 mA). B1 was not met: the best pair, a pfet pair on vdd, reached an edge
gain of 1.4. Over 30 seeds that buffer gave 8.09, 9.81 and 6.25° worst at tt,
ss and ff against 5.41, 6.91 and 5.15° for the present buffer, so it was not
kept and the findings stay open in signoff/pending (cml2cmos_differential).

6.4 Third round of the output buffer
------------------------------------

A third round tried three families on copies of commit 07ee644 with the
extracted divider (design failures section 20). None was adopted, and the
findings stay open in signoff/pending (cml2cmos_differential, quadrature).

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Family
     - Outcome
   * - First pair on vdd, level loop to the restoring trip
     - B1 reached in part: an lvt 16/0.15 um pair with 1.2 kOhm loads at
       1 mA gave an edge gain of 3.4 alone, but 1.73 once the restoring
       stage hung on its drains. Rail to rail and duty met at every corner
       and crossing, 16 seeds better than the present buffer at tt and ff
       and worse at ss (worst 10.47°). 8.3 mA for the four buffers and bias.
   * - Complementary differential stages on vdd_clk
     - The self-biased complementary stage draws tens of µA, so its shared
       tail never acts as a current source, and the second stage's common
       mode has a large gain. Edge gain 0.78 to 1.18, slow-cold does not
       switch, ss fails under mismatch.
   * - Present single-ended chain, retuned
     - lvt pfets throughout and a 100 kOhm loop from the third stage back
       to the first gate. It switches at slow-cold and gives 3.06, 4.17 and
       2.85° worst over 30 seeds at tt, ss and ff (sigma 1.27, 1.78 and
       1.10°), against 5.41, 6.91 and 5.15°. Not adopted: the loop makes a
       three-stage ring that toggles rail to rail when the divider is
       stopped, the input slope falls to 8.8 to 9.4 mV/ps at ss against the
       10 mV/ps of finding 26, and the four buffers draw 6.2 mA from
       vdd_clk at tt against the 6 mA at which rail rejection is judged.
       It does not meet the differential first decision of architecture
       section 2.

The retuned chain is the best lead for a next attempt. It needs a loop that
cannot oscillate with a stopped divider (a slower loop with a start-up
preset, or a clamp), a lighter first stage and a rail rejection rerun at its
load.

7 Covers in the CI run of commit 2cde8da
========================================

Several covers above were written before their figure existed. The present
cover of each is given in the following table, from ``signoff run
signoff/dilcpll.toml`` in ``.ci/run`` on commit 2cde8da (figures at tt, ss
and ff; model rows from the model fitted to benches that hold the extracted
divider). A finding not listed here has the cover given above.

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - No.
     - Present cover
   * - 1, 6, 7
     - model.bw_mhz 3.66, 3.89 and 3.68 MHz and model.peaking_db 0.92, 0.67
       and 1.16 dB, worst of D and D ± 1 after trim.
   * - 3, 4, Q9
     - model.sij_pp_ps 4.24, 3.45 and 1.42 ps, and bias.rr_worst_db 28.3,
       26.2 and 30.2 dB. The duty and phase loops of section 5 are not
       built, so Q9 has no cover of its own.
   * - 5, R1, R3
     - logic.failures 0 and logic.reset_unknowns 0, with the logic bench's
       cases no_band_reaches (calibration failure), straddle_phases,
       temperature_ramp (drift and lol timing) and lol_recovery (RTL in
       Icarus against the model).
   * - 10
     - pump.spur_dbc -60.7, -59.9 and -64.0 dBc.
   * - 12, 15, 26, 39
     - quad.quad_err_deg over 30 measured seeds: 5.41, -6.91 and -5.15°
       worst, missed and listed in signoff/pending with five attempts at that run (six since, section 6.4).
   * - 14
     - The budget lines left over are listed in signoff/pending
       (budget_lines).
   * - 17
     - The settling run's settled offset is 7.9, 12.7 and 2.0 ps. Its fb
       edge is the stand-in's (loop_offset in signoff/pending).
   * - 22
     - rj_vmid_ps 0.090, 0.103 and 0.074 ps of the model's random jitter
       estimate, whose total (model.rj_ps) is 1.04, 0.88 and 1.39 ps.
   * - 29
     - loop.agree_pct 3.8, 5.3 and 2.0 % on the ten transistor cycles,
       loop.wp_ratio 1.03, 1.11 and 0.91 and loop.wn_ratio 1.01, 0.98 and
       1.11, at the logic's trim codes 14, 13 and 15, with
       settle_agree_pct 11.4, 15.1 and 6.0 % as its own row.
   * - 31
     - The flow bench: 0 route violations, worst setup slack 0.428 ns and
       worst hold slack 0.151 ns over the slow and fast corners with a 5 %
       derate, with fb_div2 as a second clock and the Gray crossing bounded
       by one clk period.
   * - 35, 36
     - div and cml rows met at tt, ss and ff with the present buffer
       (fb_clock_duty 49.3, 49.1 and 50.3 %). No clock with slow
       transistors below 45 °C at 1.71 V and 20 °C at 1.89 V, or typical
       below -20 °C at 1.71 V (clockpath bench); five attempts failed
       (design failures section 21, signoff/pending).
   * - L1, L3
     - Listed in signoff/pending (pump_limits_mismatch,
       pump_limits_startup).
   * - Q2 to Q8, Q10, Q11
     - The correction loops of section 5 are not built, superseded by
       finding 26.
   * - The integral pump offset
     - cp_offset.int_offset_ps 5.9, 10.4 and -5.4 ps (project row
       int_pump_offset, met) after the mend of design failures section 12.
