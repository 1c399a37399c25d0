* ---------------------------------------------------------------------------
* tspc_div12.sp : behavioural divide-by-12 counter
* ---------------------------------------------------------------------------

.subckt tspc_div12 vdd_clk vss in out

* States run from 0 to 1 and every master is open while its clock is low.
* Two toggle stages divide by 4, then a two-bit ring of 00, 10, 01 divides
* by 3 and leaves the unused state 11 after one clock.

* ---------------------------------------------------------------------------
* First divide-by-2
* ---------------------------------------------------------------------------
bck1     ck1 vss v = 0.5 + 0.5*tanh((v(in)/v(vdd_clk)-0.5)/0.05)
bm1      m1_t vss v = (1-v(ck1))*(0.5 - 0.5*tanh((v(q1)-0.5)/0.05))
+        + v(ck1)*(0.5 + 0.5*tanh((v(m1)-0.5)/0.05))
bq1      q1_t vss v = v(ck1)*(0.5 + 0.5*tanh((v(m1)-0.5)/0.05))
+        + (1-v(ck1))*(0.5 + 0.5*tanh((v(q1)-0.5)/0.05))
rm1      m1_t m1 1k
cm1      m1   vss 5f
rq1      q1_t q1 1k
cq1      q1   vss 5f

* ---------------------------------------------------------------------------
* Second divide-by-2
* ---------------------------------------------------------------------------
bck2     ck2 vss v = 0.5 + 0.5*tanh((v(q1)-0.5)/0.05)
bm2      m2_t vss v = (1-v(ck2))*(0.5 - 0.5*tanh((v(q2)-0.5)/0.05))
+        + v(ck2)*(0.5 + 0.5*tanh((v(m2)-0.5)/0.05))
bq2      q2_t vss v = v(ck2)*(0.5 + 0.5*tanh((v(m2)-0.5)/0.05))
+        + (1-v(ck2))*(0.5 + 0.5*tanh((v(q2)-0.5)/0.05))
rm2      m2_t m2 1k
cm2      m2   vss 5f
rq2      q2_t q2 1k
cq2      q2   vss 5f

* ---------------------------------------------------------------------------
* Divide-by-3
* ---------------------------------------------------------------------------
bck3     ck3 vss v = 0.5 + 0.5*tanh((v(q2)-0.5)/0.05)
bd3      d3  vss v = (0.5 - 0.5*tanh((v(q3)-0.5)/0.05))
+        *(0.5 - 0.5*tanh((v(q4)-0.5)/0.05))
bm3      m3_t vss v = (1-v(ck3))*v(d3)
+        + v(ck3)*(0.5 + 0.5*tanh((v(m3)-0.5)/0.05))
bq3      q3_t vss v = v(ck3)*(0.5 + 0.5*tanh((v(m3)-0.5)/0.05))
+        + (1-v(ck3))*(0.5 + 0.5*tanh((v(q3)-0.5)/0.05))
bm4      m4_t vss v = (1-v(ck3))*(0.5 + 0.5*tanh((v(q3)-0.5)/0.05))
+        + v(ck3)*(0.5 + 0.5*tanh((v(m4)-0.5)/0.05))
bq4      q4_t vss v = v(ck3)*(0.5 + 0.5*tanh((v(m4)-0.5)/0.05))
+        + (1-v(ck3))*(0.5 + 0.5*tanh((v(q4)-0.5)/0.05))
rm3      m3_t m3 1k
cm3      m3   vss 5f
rq3      q3_t q3 1k
cq3      q3   vss 5f
rm4      m4_t m4 1k
cm4      m4   vss 5f
rq4      q4_t q4 1k
cq4      q4   vss 5f

* ---------------------------------------------------------------------------
* Output driver
* ---------------------------------------------------------------------------
bout     drive vss v = v(vdd_clk)*(0.5 + 0.5*tanh((v(q4)-0.5)/0.05))
rout     drive out 300

isupply  vdd_clk vss dc 400u
.ends tspc_div12
