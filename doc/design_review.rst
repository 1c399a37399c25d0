=====================================
dilcpll design review of the plan
=====================================

1 Scope
=======

The plan was reviewed before design work against the requirements alone, by
hand calculation and without simulation. A second reading of the plan added
three cases (rows R1 to R3). Each finding below gives the failing case, its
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
       offsets are removed, and ω_p and ω_n are fitted.
     - Not built yet (loop.agree_pct and loop.wp_ratio).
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
       agreement needs the model and stands in signoff/pending.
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
