* ---------------------------------------------------------------------------
* cml2cmos.sp : behavioural CML to CMOS buffer
* ---------------------------------------------------------------------------

.subckt cml2cmos vdd_clk vss in_p in_n out_p out_n

* A 10 mV input offset keeps the operating point decisive when a CML
* driver rests balanced at DC, where Newton cannot settle the latches after it.
bp       drive_p vss v = v(vdd_clk)*(0.5 + 0.5*tanh((v(in_p)-v(in_n)-0.01)/0.05))
bn       drive_n vss v = v(vdd_clk)*(0.5 - 0.5*tanh((v(in_p)-v(in_n)-0.01)/0.05))
rp       drive_p out_p 200
rn       drive_n out_n 200

isupply  vdd_clk vss dc 1.25m
.ends cml2cmos
