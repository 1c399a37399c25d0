* ---------------------------------------------------------------------------
* tspc_div2.sp : behavioural divide-by-2 flip-flop
* ---------------------------------------------------------------------------

.subckt tspc_div2 vdd_clk vss in out

* states run from 0 to 1; the master is open while the clock is low
bclock   clock vss v = 0.5 + 0.5*tanh((v(in)/v(vdd_clk)-0.5)/0.05)
bmaster  master_t vss v = (1-v(clock))*(0.5 - 0.5*tanh((v(q)-0.5)/0.05))
+        + v(clock)*(0.5 + 0.5*tanh((v(master)-0.5)/0.05))
bslave   q_t      vss v = v(clock)*(0.5 + 0.5*tanh((v(master)-0.5)/0.05))
+        + (1-v(clock))*(0.5 + 0.5*tanh((v(q)-0.5)/0.05))
rmaster  master_t master 1k
cmaster  master   vss    5f
rslave   q_t      q      1k
cslave   q        vss    5f

bout     drive vss v = v(vdd_clk)*(0.5 + 0.5*tanh((v(q)-0.5)/0.05))
rout     drive out 500

isupply  vdd_clk vss dc 200u
.ends tspc_div2
