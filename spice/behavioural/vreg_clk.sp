* ---------------------------------------------------------------------------
* vreg_clk.sp : behavioural follower for the clock rail
* ---------------------------------------------------------------------------

.subckt vreg_clk vdd vss vclk_ref vdd_clk

* follower drop 0.1 V, 1 Ohm output, never sinks
bpass    vdd vdd_clk i = max(v(vclk_ref)-0.1-v(vdd_clk), 0)*1.0
+        *tanh(max(v(vdd)-v(vdd_clk), 0)/0.05)
cdecap   vdd_clk vss 100p
rbleed   vdd_clk vss 10k

isupply  vdd vss dc 200u
.ends vreg_clk
