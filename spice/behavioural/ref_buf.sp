* ---------------------------------------------------------------------------
* ref_buf.sp : behavioural reference receiver
* ---------------------------------------------------------------------------

.subckt ref_buf vdd_clk vss in out

* threshold at 0.9 V, the middle of the 0 to vdd input swing
bdrive   drive vss v = v(vdd_clk)*(0.5 + 0.5*tanh((v(in)-0.9)/0.05))
rout     drive out 100
cout     out   vss 100f

isupply  vdd_clk vss dc 100u
.ends ref_buf
