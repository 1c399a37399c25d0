=====================================
dilcpll control logic (not built yet)
=====================================

1 Function
==========

The control logic (rtl/pll_ctrl.sv, not built yet) is clocked by ref_div2 at
100 MHz. It holds int_preset from reset, so C_int sits at vpre while the
sequencer waits 50 clock cycles for the bias and the oscillator. Band search
is a 3-step binary search followed by one count of the neighbouring band. Each
count takes the fb_div2 edges over 64 clock cycles (128 nominal). Trim then
moves the R_p tap to vtap_hi and to vtap_lo for 192 cycles each and chooses
the code from the count difference. pfd_en then rises, the taps return to vmid,
int_preset falls and the loop acquires.

2 Rules for lock, drift and calibration failure
===============================================

The rules below bind the logic when it is written. The cases that motivate
them are in the design review (findings 5, R1 and R3).

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Output
     - Rule
   * - lock
     - Two consecutive 64-cycle windows each within one count of 128, their
       sum within one count of 256, and neither vi_low nor vi_high set.
   * - drift
     - Follows vi_low and vi_high. It never sets lol and never starts a
       recalibration by itself. The controller recalibrates by a register
       command at a time it chooses.
   * - lol
     - Set by a window two counts or more from 128 while locked. vi_low
       and vi_high alone never set it. It reruns band search and trim.
   * - cal_fail
     - Set by a final band count three counts or more from the target at
       any code (half a band step plus the counter's one-count
       uncertainty), by a trim count difference outside the DAC's range,
       or by three failed attempts in a row.

3 Bench cases to come
=====================

The logic bench must include a VCO railed 20 MHz off, a target between two
bands, a VCO that cannot reach the target (calibration failure), a
temperature ramp that sets drift well before lock is lost, evenly straddled
bands counted over swept starting phases of fb_div2 (no cal_fail on a good
part), and a check that int_preset is asserted from reset.
