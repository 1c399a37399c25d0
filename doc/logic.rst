=============================
dilcpll control logic
=============================

1 Function
==========

The control logic (rtl/pll_ctrl.sv and its submodules) is clocked by
ref_div2 at 100 MHz. From reset it holds int_preset, so C_int charges to vpre
while the sequencer waits for the bias and the oscillator. It then selects
the capacitor band by counting the divided feedback clock, measures the gain
of the proportional path to choose the pump trim code, closes the loop and
declares lock from two counted windows. Every output is registered and
reset to a defined level, so the analog blocks see static CMOS levels.

The sources are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - File
     - Contents
   * - pll_ctrl.sv
     - Top level, registered outputs and the override multiplexers
   * - pll_seq.sv
     - Sequencer: start-up, band search, trim, lock and loss of lock
   * - window_counter.sv
     - fb_div2 edges over a window of clk cycles, back-to-back when repeated
   * - fb_counter.sv
     - Edge counters in the fb_div2 domain and their Gray-coded crossing
   * - sync2.sv
     - Two-flop synchroniser
   * - reset_sync.sv
     - Reset synchroniser, asynchronous assertion and two-flop release
   * - ctrl_regs.sv
     - Register block

2 Ports
=======

The ports are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - ref_div2, 100 MHz
   * - rst_n
     - in
     - Reset, active low, asserted asynchronously and released through two
       flops in each clock domain
   * - fb_div2
     - in
     - Feedback clock divided by 2, counted on both edges in its own domain
   * - vi_low, vi_high
     - in
     - vwin flags of vctl_i, synchronised by two flops
   * - reg_addr[3:0], reg_wdata[7:0], reg_we
     - in
     - Register address, write data and write enable (written on the clk
       rising edge)
   * - reg_rdata[7:0]
     - out
     - Read data of reg_addr, combinational
   * - band[2:0]
     - out
     - Capacitor band (0 is the fastest)
   * - trim[4:0]
     - out
     - Trim code of both pumps
   * - pfd_en, int_hold, int_preset, cal_up, cal_dn
     - out
     - Loop controls
   * - lock, lol, cal_fail, drift
     - out
     - Lock, sticky loss of lock, calibration failure, vctl_i outside its
       window

The reset levels of the outputs are band 4, trim 16, int_preset high and
every other output low. The sequencer never raises int_hold, which only the
loop-control override drives.

3 Sequence
==========

The sequencer states are listed in the following table with their duration
in clk cycles. Each count is preceded by eight cycles for the band switch or
the R_p tap to settle.

.. list-table::
   :header-rows: 1
   :widths: 8 20 16 56

   * - Code
     - State
     - Cycles
     - Action
   * - 0
     - STARTUP
     - 120
     - int_preset high, pfd_en low
   * - 1, 2
     - BAND_SETTLE, BAND_COUNT
     - 4 x 74
     - Three binary-search counts and one count of the neighbouring band
   * - 3, 4
     - HI_SETTLE, HI_COUNT
     - 202
     - cal_up high, 192-cycle count (count_hi)
   * - 5, 6
     - LO_SETTLE, LO_COUNT
     - 202
     - cal_dn high, 192-cycle count (count_lo)
   * - 7
     - TRIM_CALC
     - 24
     - Trim code search, one code a cycle
   * - 8
     - ACQUIRE
     - 128 to 512
     - pfd_en high, int_preset low, back-to-back 64-cycle windows
   * - 9
     - LOCKED
     - 
     - lock high, windows continue
   * - 10
     - FAIL
     - 
     - cal_fail high, loop left closed at the chosen codes, lock low

The start-up wait is 120 cycles, because the first count must see vctl_i
settled at vpre with the slow corner's preset source resistance (about
22 kOhm into C_int, 1% in about 1.0 us). The first count then starts about
1.3 us after reset release. The earliest lock comes 977 cycles (9.77 us)
after rst_n rises, two of them in the reset synchroniser, when the first two
windows after the loop closes both pass. Each further window adds 0.64 us.

3.1 Band search
---------------

Each count takes the fb_div2 edges, both edges, over 64 clk cycles, so the
target count is 128. The search starts at band 4 and tests bits 2, 1 and 0
in turn. A band that counts above 128 is fast and keeps its bit, because a
higher code is slower, and a band at or below 128 drops it. After the third
count the neighbouring band is counted: the next slower band when the last
band was fast (band 6 when it was band 7), else the next faster band. Of
these two, the band whose count lies nearer 128 is kept, the last search
band on a tie. A band override skips the search and counts the override
band once, without judging it.

3.2 Trim
--------

With pfd_en low and vctl_i held at vpre, the R_p tap is moved to vtap_hi
and then to vtap_lo for 192 cycles each. The count difference
D = count_lo - count_hi (12.8 nominal) measures the proportional gain. The
code is the one of 8 to 31 whose product with D lies nearest
TRIM_PRODUCT (155), which gives code 12 or 13 at the nominal D. A trim
override skips both counts.

The product was chosen from the model bench's sweep over D one count either
side of its value at tt, ss and ff, with R_p at 5.75 kOhm and the extracted
divider, to keep the bandwidth 10 % inside both of the specification's
limits and the peaking at 1.2 dB or less. The model bench at 155 judged
3.71 to 4.99 MHz and at most 1.10 dB over D and D +- 1 at the three corners
(model, ``signoff sim signoff/dilcpll.toml model`` on commit 9b08b19). The
bandwidth sits above the
proportional crossover because of the ripple pole, and the gain of the PFD
and pumps at the lock offset spreads from 0.97 to 1.17 over the corners, so
the product lies well below the 230 that the nominal crossover alone would
give.

3.3 Clock-domain crossing
-------------------------

fb_div2 clocks two counters, one on each edge, each kept in binary and in
Gray code. Only the Gray registers cross into clk, through two flops each,
so a sample taken during an edge reads the old or the new count. The two
synchronised counts are converted to binary and summed into one running
total. A window count is the difference of two totals, and a repeated window
starts from the total at which the previous one ended, so two consecutive
windows sum to the count over both without a lost edge.

3.4 Reset
---------

rst_n clears every flip-flop asynchronously, so the outputs take their reset
levels without a clock. Its release is synchronised by two flops in each
clock domain (reset_sync.sv): the clk domain leaves reset at the second clk
rising edge after rst_n rises, and the fb_div2 edge counters at the second
fb_div2 rising edge. The register port therefore takes writes from the third
clk rising edge after rst_n rises. If fb_div2 does not toggle, its counters
stay cleared, every count reads zero and band search ends in cal_fail.

rst_n must stay low for at least 30 µs after vdd enters its range, because
the logic clock and the feedback counts run from vdd_clk, which settles that
long after power-up. The figure is the worst of the bias bench's start-up
run, 27.4 µs at ss from vdd reaching 1.71 V until vdd_clk lies within 1 % of
its final level, rounded up (``signoff sim signoff/dilcpll.toml bias
--corner ss`` on commit 0ed00ba, schematic, with 1 kΩ on vdd_clk after a
1 µs supply ramp from zero).

4 Lock, loss of lock, drift and calibration failure
===================================================

The rules are listed in the following table. Counts are judged against
128 for one 64-cycle window.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Output
     - Rule
   * - lock
     - Set in ACQUIRE when two consecutive windows each lie within one count
       of 128, their sum lies within one count of 256, and neither
       synchronised vi_low nor vi_high is set. Cleared only by loss of lock,
       by a recalibration command or by reset.
   * - lol
     - Set while locked by a window two counts or more from 128. It stays
       set until bit 6 of CONTROL is written. The event clears lock and
       reruns the preset, band search and trim, with the attempt count
       cleared.
   * - drift
     - Follows the synchronised vi_low or vi_high. It never sets lol and
       never starts a recalibration. The controller recalibrates by a
       register command at a time it chooses.
   * - cal_fail
     - Set by a kept band count three counts or more from 128 (half a band
       step plus the counter's one-count uncertainty), by a D outside 5 to
       20 (no code of 8 to 31 meets 155 within half a code), or by a third
       attempt in a row that leaves ACQUIRE without lock after 8 windows.
       The first two failed attempts each restart from the preset. lock
       stays low until a recalibration command clears cal_fail.

5 Registers
===========

The registers are listed in the following table. Writes take effect on the
clk rising edge with reg_we high, from the third clk rising edge after rst_n
rises. Unmapped addresses read zero.

.. list-table::
   :header-rows: 1
   :widths: 8 16 10 66

   * - Address
     - Name
     - Access
     - Bits
   * - 0x0
     - CONTROL
     - rw
     - 0 band override, 1 trim override, 2 loop-control override, 6 clear
       lol (write 1, reads 0), 7 recalibrate (write 1, reads 0)
   * - 0x1
     - BAND_SET
     - rw
     - 2:0 override band (reset 4)
   * - 0x2
     - TRIM_SET
     - rw
     - 4:0 override trim code (reset 16)
   * - 0x3
     - LOOP_SET
     - rw
     - 0 pfd_en, 1 int_hold, 2 int_preset, 3 cal_up, 4 cal_dn (reset 0x04)
   * - 0x4
     - STATUS
     - r
     - 0 lock, 1 lol, 2 cal_fail, 3 drift, 4 vi_low, 5 vi_high, 7:6
       failed attempts
   * - 0x5
     - STATE
     - r
     - 3:0 sequencer state code
   * - 0x6
     - BAND
     - r
     - 2:0 band output
   * - 0x7
     - TRIM
     - r
     - 4:0 trim output
   * - 0x8
     - BAND_COUNT
     - r
     - Count of the kept band, saturated at 255
   * - 0x9
     - COUNT_HI
     - r
     - count_hi, bits 7:0
   * - 0xA
     - COUNT_LO
     - r
     - count_lo, bits 7:0
   * - 0xB
     - COUNT_MSB
     - r
     - 1:0 count_hi bits 9:8, 3:2 count_lo bits 9:8
   * - 0xC
     - D_COUNT
     - r
     - D, signed, saturated to -128 and 127
   * - 0xD
     - WINDOW
     - r
     - Last lock window count, saturated at 255

The band and trim overrides drive their outputs directly and make the
sequencer skip the search or the trim. The loop-control override drives
pfd_en, int_hold, int_preset, cal_up and cal_dn from LOOP_SET while the
sequencer runs on. A recalibration restarts the sequencer at STARTUP,
clears cal_fail and the attempt count, and leaves lol as it was.

6 Verification
==============

6.1 Reset and crossing tests
----------------------------

tb/reset_tb.sv holds rst_n low for 20 clk cycles and runs 1500 cycles after
release with fb_div2 toggling, the window flags low and no register written.
It steps reg_addr through every address each cycle and counts the 25 output
bits (reg_rdata included) that read X or Z 1 ns after every clk rising edge.
It prints reset_unknowns, 0 in the run named in section 6.3.

tb/cdc_tb.sv runs the logic for 4000 clk cycles with fb_div2 0.6% faster
than clk, so its edges pass through every phase of clk. It replaces
rtl/sync2.sv by tb/sync2_cdc.sv, a model in which a bit that changed within
0.5 ns before the clk edge is captured old or new at random (fixed seed).
After every clk edge the running total must lie within one count of the
edges that fb_div2 made up to two clk edges earlier. The bench reports the
samples outside as case count_crossing. With binary counts in place of Gray
counts, on a copy of the RTL at commit ef97b78, the same test put 94 of 3990
samples outside (logic bench through signoff sim, bench logic).

6.2 Logic bench
---------------

The cocotb bench (tb/logic_cases.py on Icarus) closes the logic's loop
around the loop model. A reference period at a time, it feeds the logic's
controls to the model, steps it, and toggles fb_div2 at the returned
feedback edges and clk on every reference edge. The parameter sets for tt,
ss and ff are tests/cases/logic_params_CORNER.json, written by
tb/make_cases.py. Each case records its checks, and the bench prints the
count of failed checks. The cases are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Case
     - Stimulus and checks
   * - lock_tt, lock_ss, lock_ff
     - From reset with C_int discharged. Lock within 12 us, no cal_fail,
       the band nearest the target within one count, D within two counts of
       the model's, the trim code by the rule, lock held for four windows
       and the mean VCO frequency over them within 1 MHz of 4.8 GHz.
   * - no_band_reaches
     - VCO shifted 300 MHz below the fastest band, then above the slowest.
       cal_fail, lock never high, band left at 0 and at 7.
   * - railed_20mhz
     - While pfd_en is high the VCO is shifted so that at vctl_i = 0 V and
       vctl_p = vmid it runs 20 MHz short. The proportional path holds
       the frequency with a static phase error, so the windows read 127
       and 128 with vi_low set. Window pairs that meet the count terms of
       the lock rule, lock never high, drift high, lol low, cal_fail after
       exactly three loop closures.
   * - straddle_phases
     - Target midway between two bands at vpre, 16 starting phases of the
       divider. No cal_fail and one of the two bands at every phase. The
       two bands count about one count either side of 128, so the case
       tests the choice on a tie.
   * - half_count_phases
     - VCO shifted so that every band is fast and the slowest, band 7,
       counts 130.5 at vpre, half a count inside the cal_fail limit. 16
       starting phases of the divider. Band 7 kept and a reading of 130 or
       131 at every phase, cal_fail exactly when the reading lies 3 counts
       or more from 128, and both readings met over the phases.
   * - trim_range
     - While cal_up or cal_dn is high, the VCO is held at frequencies that
       count a whole number of edges, so that D reads exactly the ends of
       the range that TRIM_PRODUCT, CODE_MIN and CODE_MAX give (6 and 21
       at a product of 160, 5 and 20 at 155) and one count beyond each. D as set, cal_fail
       beyond the ends, and the loop closed at the rule's code at the ends.
   * - lock_rule_terms
     - Edges withheld from or added to the first three windows after the
       loop closes: the first three counts short, then 126 and 130, 129
       and 129, or 127 and 129, each set against an undisturbed run with
       the same short first window, because the loop can still be a count
       from the target there. The windows read as set, and lock rises at
       the end of the window where the rule, applied to the windows read,
       first holds.
   * - temperature_ramp
     - After lock the VCO falls at 20 MHz/us. drift rises while lock is
       high, no recalibration follows it, and lol comes 2 us or more after
       drift, which follows the window flag by two to three clk cycles.
       Every locked window reads the model's edge count over the same span,
       and lol rises within two clk cycles of the end of the first window
       whose model count lies two or more from 128.
   * - preset_ss
     - ss set from reset with C_int discharged. int_preset high in reset
       and up to the first count, vctl_i within 1% of vpre when the first
       count starts.
   * - lol_recovery
     - After lock three fb_div2 edges are withheld from the logic, so one
       window reads two to four counts short. lol rises and lock falls,
       lock returns after search and trim, lol stays set until cleared by
       CONTROL bit 6.
   * - async_reset
     - rst_n asserted 3 ns after a clk rising edge while locked. Every
       output at its reset level and the fb_div2 counters cleared 1 ns
       later. rst_n released 3 ns after a clk rising edge: the clk domain
       leaves reset at the second clk rising edge, the fb_div2 domain at
       the second fb_div2 rising edge, and lock returns.
   * - registers
     - Writes at the first two clk edges after reset release ignored. Band
       and trim overrides with readback, loop-control override, STATUS
       against the pins, an unmapped address, a recalibration command and
       lock after it.
   * - count_crossing
     - The crossing test of section 6.1, one check.

6.3 Results
-----------

The results below come from the logic bench at commit ef97b78, run as
``signoff sim signoff/dilcpll.toml logic --corner tt``, the RTL in Icarus
against the loop model. The parameter sets in that run were fitted by the
model bench to the schematic block benches of its runs tt, ss and ff at
their corners. The results are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Case
     - Checks
     - Figures
   * - lock_tt
     - 8 of 8
     - lock 9.77 us, band 3 (count 129), D 12 (model 12.17), trim 13
   * - lock_ss
     - 8 of 8
     - lock 9.77 us, band 2 (count 127), D 12 (model 11.79), trim 13
   * - lock_ff
     - 8 of 8
     - lock 9.77 us, band 5 (count 129), D 10 (model 10.85), trim 16
   * - no_band_reaches
     - 6 of 6
     - cal_fail at band 0 and at band 7
   * - railed_20mhz
     - 5 of 5
     - windows 127 and 128 while railed, 21 window pairs that meet the
       count terms of the lock rule, three loop closures
   * - straddle_phases
     - 16 of 16
     - bands 4 and 5, band 5 (count 127) at every phase
   * - half_count_phases
     - 17 of 17
     - expected count 130.5, read as 130 at 8 phases and 131 (cal_fail)
       at 8
   * - trim_range
     - 8 of 8
     - D range 6 to 21, D 5 and 22 set cal_fail, D 6 gives code 27 and
       D 21 code 8
   * - lock_rule_terms
     - 6 of 6
     - windows 124, 126, 130, 128, 128 (lock at 5), 124, 129, 129, 128
       (lock at 4) and 124, 127, 129 (lock at 3)
   * - temperature_ramp
     - 9 of 9
     - drift 4.61 us into the ramp and 3 clk cycles after the flag, lol
       13.43 us into the ramp and 8.82 us after drift, at the 21st locked
       window (model count 126, window end 13.41 us)
   * - preset_ss
     - 4 of 4
     - first count at 1.36 us from power-up (reset released at 0.05 us),
       vctl_i within 1% of vpre at 1.03 us and -2.0 mV from vpre at the
       first count
   * - lol_recovery
     - 6 of 6
     - window 125 at lol
   * - async_reset
     - 6 of 6
     - clk domain released at its second edge, fb_div2 domain at its
       second edge
   * - registers
     - 12 of 12
     - 
   * - count_crossing
     - 1 of 1
     - 0 of 3990 samples outside one count

The run printed failures = 0 and reset_unknowns = 0, in 37 s of CPU. Each
rule of sections 3 to 5 was disabled once on a copy of the RTL, and the
failures that the bench then counted are listed in the design review (dilcpll
design review of the plan). With the band-search comparison inverted (fault
inverted_band_compare) the bench failed 84 checks.

Note that the model limits vctl_i only at 0 V and the supply, where the pump
stops at about 0.45 and 1.35 V. The railed case and the margin between drift
and lol in the ramp are therefore wider in the model than on the part.

6.4 Synthesis
-------------

``yosys -p "read_slang rtl/*.sv; synth -top pll_ctrl"`` builds the sources
at commit ef97b78 with no slang warning and infers no latch (make logic
checks the latches). The generic netlist holds 2063 cells, 324 of them
flip-flops.
