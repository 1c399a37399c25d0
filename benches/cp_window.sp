* cp_window bench : tap voltages, preset settling and window comparators

.include ../spice/cp_prop.sp
.include ../spice/cp_int.sp
.include ../spice/vwin.sp
.include ../spice/bias.sp

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------
* viwin carries the supply current of vwin. vclk stands for the PFD's high
* level on the idle pump inputs.
vvdd     vdd      0        {vdd}
vvclk    vclk     0        {0.7*vdd + 0.14}
viwin    vdd      vdd_w    0

xbias    vdd 0 ibias_cp nbias_cml pbias_vco vmid vtap_hi vtap_lo vpre vwin_lo
+        vwin_hi vgate vclk_ref bias

* CML and VCO tail diodes
xmnb     nbias_cml nbias_cml 0 0 sky130_fd_pr__nfet_01v8_lvt
+        w=10 l=0.5 nf=2 ad=2.175 as=2.175 pd=16.35 ps=16.35
xmpb     pbias_vco pbias_vco vdd vdd sky130_fd_pr__pfet_01v8
+        w=20 l=0.5 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45

cw_ibias ibias_cp  0 15f
cw_vmid  vmid      0 10f
cw_thi   vtap_hi   0 10f
cw_tlo   vtap_lo   0 10f
cw_vpre  vpre      0 10f
cw_wlo   vwin_lo   0 10f
cw_whi   vwin_hi   0 10f
cw_vgate vgate     0 8f
cw_vclk  vclk_ref  0 10f

* ---------------------------------------------------------------------------
* Static codes through 1 kOhm
* ---------------------------------------------------------------------------
* trim code 18
rt4      trim4    vdd      1k
rt3      trim3    0        1k
rt2      trim2    0        1k
rt1      trim1    vdd      1k
rt0      trim0    0        1k
rlow     code0    0        1k

* ---------------------------------------------------------------------------
* Free pump pair, idle, with its varactor loads
* ---------------------------------------------------------------------------
* cal_up for 1 to 2 us, cal_dn for 2 to 3 us, preset for 4 to 6 us
vcalu    calu_s   0        pulse(0 {vdd} 1u 1n 1n 1u 1)
vcald    cald_s   0        pulse(0 {vdd} 2u 1n 1n 1u 1)
vpres    pres_s   0        pulse(0 {vdd} 4u 1n 1n 2u 1)
rcalu    calu_s   cal_up   1k
rcald    cald_s   cal_dn   1k
rpres    pres_s   preset   1k
rfup     up_f     0        200
rfupb    upb_f    vclk     200
rfdn     dn_f     0        200
rfdnb    dnb_f    vclk     200

xcpp     vdd 0 up_f upb_f dn_f dnb_f trim4 trim3 trim2 trim1 trim0 cal_up
+        cal_dn ibias_cp vmid vtap_hi vtap_lo vctl_p cp_prop
xcpi     vdd 0 up_f upb_f dn_f dnb_f trim4 trim3 trim2 trim1 trim0 code0
+        preset ibias_cp vpre vctl_i cp_int

* proportional varactor pair
xccpp    tank   gp_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccpn    tank   gp_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xvpp     vctl_p gp_p vctl_p vctl_p sky130_fd_pr__pfet_01v8 w=120 l=0.35 nf=24
+        ad=18.12 as=18.12 pd=132.2 ps=132.2
xvpn     vctl_p gp_n vctl_p vctl_p sky130_fd_pr__pfet_01v8 w=120 l=0.35 nf=24
+        ad=18.12 as=18.12 pd=132.2 ps=132.2
xrgpp    gp_p vgate 0 sky130_fd_pr__res_high_po w=0.35 l=30
xrgpn    gp_n vgate 0 sky130_fd_pr__res_high_po w=0.35 l=30

* integral varactor pair
xccip    tank   gi_p sky130_fd_pr__cap_mim_m3_1 w=39 l=39
xccin    tank   gi_n sky130_fd_pr__cap_mim_m3_1 w=39 l=39
xvip     vctl_i gi_p vctl_i vctl_i sky130_fd_pr__pfet_01v8 w=210 l=0.35 nf=42
+        ad=31.18 as=31.18 pd=227.5 ps=227.5
xvin     vctl_i gi_n vctl_i vctl_i sky130_fd_pr__pfet_01v8 w=210 l=0.35 nf=42
+        ad=31.18 as=31.18 pd=227.5 ps=227.5
xrgip    gi_p vgate 0 sky130_fd_pr__res_high_po w=0.35 l=30
xrgin    gi_n vgate 0 sky130_fd_pr__res_high_po w=0.35 l=30

* the tank stands in as AC ground for the coupling capacitors
vtank    tank     0        0.7
cw_vctl_p vctl_p  0        5f
cw_vctl_i vctl_i  0        8f

* vctl_i starts 0.45 V away from vpre so the preset has work to do
.ic v(vctl_i)=0.45

* ---------------------------------------------------------------------------
* Window comparators on a slow ramp
* ---------------------------------------------------------------------------
* 5 mV/us through each threshold, fast in between
vramp    ramp     0        pwl(0 0.3 6u 0.3 7u 0.5 27u 0.6 28u 1.2 48u 1.3 49u 1.5
+                          50u 1.3 70u 1.2 71u 0.6 91u 0.5 92u 0.3)
xwin     vdd_w 0 ramp vwin_lo vwin_hi vi_low vi_high vwin
cw_low   vi_low   0        10f
cw_high  vi_high  0        10f

.control
set num_threads=1

op
let vwin_ma = 1e3*i(viwin)
print vwin_ma

* ---------------------------------------------------------------------------
* Taps, preset and window thresholds
* ---------------------------------------------------------------------------
tran 1n 93u 0 20n

* tap voltages at vctl_p with the pump idle, beside their sources
meas tran vctl_p_mid_v find v(vctl_p) at=0.95u
meas tran vctl_p_hi_v  find v(vctl_p) at=1.95u
meas tran vctl_p_lo_v  find v(vctl_p) at=2.95u
meas tran vmid_v       find v(vmid) at=0.95u
meas tran vtap_hi_v    find v(vtap_hi) at=1.95u
meas tran vtap_lo_v    find v(vtap_lo) at=2.95u
let tap_span_v = vctl_p_hi_v - vctl_p_lo_v
print tap_span_v

* vctl_i droop while idle, then preset from 0.45 V to 1 % of the step
meas tran vctl_i_idle_start_v find v(vctl_i) at=0.2u
meas tran vctl_i_idle_end_v   find v(vctl_i) at=3.9u
meas tran vctl_i_preset_v     find v(vctl_i) at=5.95u
meas tran vpre_v              find v(vpre) at=5.95u
let int_droop_mv_us = 1e3*(vctl_i_idle_end_v - vctl_i_idle_start_v)/3.7
let settle_level = vctl_i_preset_v - 0.01*(vctl_i_preset_v - vctl_i_idle_end_v)
meas tran preset_settled_s when v(vctl_i)=settle_level rise=1 from=4u
meas tran vctl_i_at_0u5_v find v(vctl_i) at=4.5u
let preset_settle_ns = 1e9*(preset_settled_s - 4e-6)
let preset_err_0u5_mv = 1e3*(vctl_i_preset_v - vctl_i_at_0u5_v)
print int_droop_mv_us preset_settle_ns preset_err_0u5_mv

* window trip points on the ramp, rising and falling
meas tran vi_high_rise_s when v(vi_high)=0.9 rise=1
meas tran vi_high_fall_s when v(vi_high)=0.9 fall=1
meas tran vi_low_fall_s  when v(vi_low)=0.9 fall=1
meas tran vi_low_rise_s  when v(vi_low)=0.9 rise=1
meas tran vwin_hi_up_v find v(ramp) at=vi_high_rise_s
meas tran vwin_hi_dn_v find v(ramp) at=vi_high_fall_s
meas tran vwin_lo_up_v find v(ramp) at=vi_low_fall_s
meas tran vwin_lo_dn_v find v(ramp) at=vi_low_rise_s
meas tran vwin_lo_ref_v find v(vwin_lo) at=17u
meas tran vwin_hi_ref_v find v(vwin_hi) at=38u
let vwin_hi_hyst_mv = 1e3*(vwin_hi_up_v - vwin_hi_dn_v)
let vwin_lo_hyst_mv = 1e3*(vwin_lo_up_v - vwin_lo_dn_v)
let vwin_hi_err_mv  = 1e3*((vwin_hi_up_v + vwin_hi_dn_v)/2 - vwin_hi_ref_v)
let vwin_lo_err_mv  = 1e3*((vwin_lo_up_v + vwin_lo_dn_v)/2 - vwin_lo_ref_v)
print vwin_lo_hyst_mv vwin_hi_hyst_mv vwin_lo_err_mv vwin_hi_err_mv
.endc

.end
