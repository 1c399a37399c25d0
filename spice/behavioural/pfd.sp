* ---------------------------------------------------------------------------
* pfd.sp : behavioural tri-state phase-frequency detector
* ---------------------------------------------------------------------------

.subckt pfd vdd_clk vss ref fb en up upb dn dnb

* ---------------------------------------------------------------------------
* Input bridges
* ---------------------------------------------------------------------------
ain      [ref fb en] [dref dfb den] pfd_adc
.model pfd_adc adc_bridge(in_low=0.69 in_high=0.71 rise_delay=1e-12
+        fall_delay=1e-12)

* ---------------------------------------------------------------------------
* Flip-flops and reset
* ---------------------------------------------------------------------------
ahigh    one pfd_one
.model pfd_one d_pullup(load=0)

aup      one dref null reset dup dupb pfd_ff
adn      one dfb  null reset ddn ddnb pfd_ff
.model pfd_ff d_dff(clk_delay=20e-12 set_delay=20e-12 reset_delay=20e-12
+        ic=0 rise_delay=5e-12 fall_delay=5e-12)

* the AND gate carries the 150 ps reset delay against the dead zone
aboth    [dup ddn] both pfd_and
.model pfd_and d_and(rise_delay=150e-12 fall_delay=5e-12)
aenb     den denb pfd_inv
.model pfd_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
areset   [both denb] reset pfd_or
.model pfd_or d_or(rise_delay=5e-12 fall_delay=5e-12)

* ---------------------------------------------------------------------------
* Output bridges
* ---------------------------------------------------------------------------
aout     [dup dupb ddn ddnb] [up upb dn dnb] pfd_dac
.model pfd_dac dac_bridge(out_low=0 out_high=1.4 out_undef=0.7
+        t_rise=30e-12 t_fall=30e-12)

isupply  vdd_clk vss dc 200u
.ends pfd
