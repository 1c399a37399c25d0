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
reviewed twice as a plan (section 5). Each finding below gives the failing case, its
severity, the fix carried into the design and the bench, row or run that
covers it. A finding whose cover is not built yet says so, and the item
stands in signoff/pending.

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
     - An offset and duty correction loop in each cml2cmos (not built yet).
     - The quad bench on the extracted divider, 30 samples at tt, ss and
       ff. Not built yet, listed in signoff/pending.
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
       run at tt with int_hold forced high (pll.py --int-hold --cycles 120,
       on the core before fb was buffered) gave lock_ok 0, with the error
       standing at 124.4 ps (spread 3.7 ps). The settling run of the
       two-run form with int_hold high (pll.py --int-hold --cycles 400 at
       tt, run tworun/hold) gives lock_ok 0 with the error standing at
       95.8 ps after 400 cycles (spread 5.2 ps).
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
(rows Q6 to Q11). The findings are listed in the following table.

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

