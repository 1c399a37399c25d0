* ---------------------------------------------------------------------------
* bias.sp : behavioural bias references and mirror outputs
* ---------------------------------------------------------------------------

.subckt bias vdd vss ibias_cp nbias_cml pbias_vco vmid vtap_hi vtap_lo vpre
+ vwin_lo vwin_hi vgate vclk_ref

* ---------------------------------------------------------------------------
* Pump mirror reference
* ---------------------------------------------------------------------------
* The diode is the kit device so that transistor pumps mirror it correctly
* when they are simulated against this stand-in.
iref     vdd ibias_cp dc 20u
xdiode   ibias_cp ibias_cp vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
+        ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------------------
* Tail currents with compliance
* ---------------------------------------------------------------------------
bnbias   vdd nbias_cml i = 100u*tanh(max(v(vdd)-v(nbias_cml), 0)/0.1)
bpbias   pbias_vco vss i = 100u*tanh(max(v(pbias_vco)-v(vss), 0)/0.1)

* ---------------------------------------------------------------------------
* Ground-referred voltages
* ---------------------------------------------------------------------------
vsmid    smid    vss dc 0.9
vshi     shi     vss dc 1.3
vslo     slo     vss dc 0.5
vspre    spre    vss dc 0.9
vswlo    swlo    vss dc 0.55
vswhi    swhi    vss dc 1.25
vsgate   sgate   vss dc 0.35
vsclk    sclk    vss dc 1.5

rmid     smid    vmid     1k
rhi      shi     vtap_hi  1k
rlo      slo     vtap_lo  1k
rpre     spre    vpre     10k
rwlo     swlo    vwin_lo  1k
rwhi     swhi    vwin_hi  1k
rgate    sgate   vgate    10k
rclk     sclk    vclk_ref 100k
cclk     vclk_ref vss     10p

* ---------------------------------------------------------------------------
* Budgeted supply current
* ---------------------------------------------------------------------------
isupply  vdd vss dc 300u
.ends bias
