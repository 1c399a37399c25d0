* ---------------------------------------------------------------------------
* vco.sp : behavioural banded oscillator with two tuning inputs
* ---------------------------------------------------------------------------

.subckt vco vdd vss pbias vgate band2 band1 band0 vctl_i vctl_p tank_p tank_n

* ---------------------------------------------------------------------------
* Tuning law
* ---------------------------------------------------------------------------
bband    code vss v = 4*(0.5 + 0.5*tanh((v(band2)-v(vdd)/2)/0.05))
+        + 2*(0.5 + 0.5*tanh((v(band1)-v(vdd)/2)/0.05))
+        + (0.5 + 0.5*tanh((v(band0)-v(vdd)/2)/0.05))
* offset from 4.8 GHz in GHz, kept small so the solver tolerances stay fine
boffset  offset vss v = 0.005 + (3-v(code))*0.08
+        - 0.3*(v(vctl_i)-0.9) - 0.2*(v(vctl_p)-0.9)

* ---------------------------------------------------------------------------
* Phase in cycles against a 4.8 GHz carrier
* ---------------------------------------------------------------------------
* The capacitor integrates only the offset from 4.8 GHz, so its voltage
* stays within a few cycles and keeps full precision over a long run.
* The step is delayed by 1 fs because u(0) is 0.5, which at the operating
* point would charge the phase node through its 1 TOhm leak.
bphase   vss phase i = v(offset)*u(time-1e-15)
cphase   phase vss 1n
rphase   phase vss 1e12

* ---------------------------------------------------------------------------
* Tank drive
* ---------------------------------------------------------------------------
bp       drive_p vss v = 0.75 + 0.5*sin(2*pi*(4.8e9*time + v(phase)))
bn       drive_n vss v = 0.75 - 0.5*sin(2*pi*(4.8e9*time + v(phase)))
rp       drive_p tank_p 1
rn       drive_n tank_n 1

* ---------------------------------------------------------------------------
* Bias loads and supply current
* ---------------------------------------------------------------------------
rpbias   vdd pbias 7k
rvgate   vgate vss 1g
isupply  vdd vss dc 3m
.ends vco
