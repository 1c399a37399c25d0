* ---------------------------------------------------------------------------
* cp_prop.sp : behavioural proportional pump and tap buffer
* ---------------------------------------------------------------------------

.subckt cp_prop vdd vss up upb dn dnb trim4 trim3 trim2 trim1 trim0 cal_up
+ cal_dn ibias vmid vtap_hi vtap_lo vctl_p

* ---------------------------------------------------------------------------
* Trim code and steering
* ---------------------------------------------------------------------------
bcode    code vss v = 16*(0.5 + 0.5*tanh((v(trim4)-v(vdd)/2)/0.05))
+        + 8*(0.5 + 0.5*tanh((v(trim3)-v(vdd)/2)/0.05))
+        + 4*(0.5 + 0.5*tanh((v(trim2)-v(vdd)/2)/0.05))
+        + 2*(0.5 + 0.5*tanh((v(trim1)-v(vdd)/2)/0.05))
+        + (0.5 + 0.5*tanh((v(trim0)-v(vdd)/2)/0.05))
bsink    sink   vss v = 0.5 + 0.5*tanh((v(up)-v(upb))/0.1)
bsource  source vss v = 0.5 + 0.5*tanh((v(dn)-v(dnb))/0.1)

* up sinks current from vctl_p, dn sources it
bpump    vctl_p vss i = 28u*v(code)*(v(sink)*tanh(max(v(vctl_p), 0)/0.1)
+        - v(source)*tanh(max(v(vdd)-v(vctl_p), 0)/0.1))

* ---------------------------------------------------------------------------
* Tap mux and buffer
* ---------------------------------------------------------------------------
bselhi   selhi  vss v = 0.5 + 0.5*tanh((v(cal_up)-v(vdd)/2)/0.05)
bsello   sello  vss v = 0.5 + 0.5*tanh((v(cal_dn)-v(vdd)/2)/0.05)
btap     tap    vss v = v(selhi)*v(vtap_hi)
+        + (1-v(selhi))*(v(sello)*v(vtap_lo) + (1-v(sello))*v(vmid))

* ---------------------------------------------------------------------------
* Loop filter
* ---------------------------------------------------------------------------
rprop    tap    vctl_p 5k
cripple  vctl_p vss    1p

isupply  vdd vss dc 600u
.ends cp_prop
