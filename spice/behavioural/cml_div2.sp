* ---------------------------------------------------------------------------
* cml_div2.sp : behavioural quadrature divide-by-2
* ---------------------------------------------------------------------------

.subckt cml_div2 vdd vss nbias clk_p clk_n i_p i_n q_p q_n

* ---------------------------------------------------------------------------
* Master-slave latch pair
* ---------------------------------------------------------------------------
* States run from -1 to 1. Each latch follows its input while its clock
* phase is high and regenerates its own state otherwise. The small offset
* keeps the operating point off the metastable zero state.
bclock   clock  vss v = 0.5 + 0.5*tanh((v(clk_p)-v(clk_n))/0.1)
bmaster  master_t vss v = v(clock)*tanh(-3*v(slave))
+        + (1-v(clock))*tanh(3*v(master)) + 0.02
bslave   slave_t  vss v = (1-v(clock))*tanh(3*v(master))
+        + v(clock)*tanh(3*v(slave)) + 0.02
rmaster  master_t master 1k
cmaster  master   vss    10f
rslave   slave_t  slave  1k
cslave   slave    vss    10f

* ---------------------------------------------------------------------------
* Outputs, 0.4 V differential swing below vdd
* ---------------------------------------------------------------------------
bip      drive_ip vss v = v(vdd) - 0.3 + 0.2*v(master)
bin      drive_in vss v = v(vdd) - 0.3 - 0.2*v(master)
bqp      drive_qp vss v = v(vdd) - 0.3 + 0.2*v(slave)
bqn      drive_qn vss v = v(vdd) - 0.3 - 0.2*v(slave)
rip      drive_ip i_p 200
rin      drive_in i_n 200
rqp      drive_qp q_p 200
rqn      drive_qn q_n 200

* ---------------------------------------------------------------------------
* Tail bias diode and supply current
* ---------------------------------------------------------------------------
rnbias   nbias vss 7k
isupply  vdd vss dc 4m
.ends cml_div2
