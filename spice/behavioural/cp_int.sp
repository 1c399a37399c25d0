* ---------------------------------------------------------------------------
* cp_int.sp : behavioural integral pump and capacitor
* ---------------------------------------------------------------------------

.subckt cp_int vdd vss up upb dn dnb trim4 trim3 trim2 trim1 trim0 hold preset
+ ibias vpre vctl_i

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
bpass    pass   vss v = 0.5 - 0.5*tanh((v(hold)-v(vdd)/2)/0.05)
bclose   close  vss v = 0.5 + 0.5*tanh((v(preset)-v(vdd)/2)/0.05)

* up sinks current from vctl_i, dn sources it; hold steers both away
bpump    vctl_i vss i = 28u/12*v(code)*v(pass)
+        *(v(sink)*tanh(max(v(vctl_i), 0)/0.1)
+        - v(source)*tanh(max(v(vdd)-v(vctl_i), 0)/0.1))

* preset switch of 1 kOhm to vpre
bpreset  vctl_i vpre i = v(close)*(v(vctl_i)-v(vpre))/1k

cint     vctl_i vss 10p

isupply  vdd vss dc 400u
.ends cp_int
