* cp bench : pump currents, tap buffer, preset and window comparators

.include ../spice/cp_prop.sp
.include ../spice/cp_int.sp
.include ../spice/vwin.sp
.include ../spice/bias.sp
.include ../spice/vreg_clk.sp
.include ../spice/ref_buf.sp
.include ../spice/pfd.sp

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------
* The ammeters carry the supply current of the free pump pair and of vwin.
vvdd     vdd      0        {vdd}
vvclk    vclk     0        1.4
vipp     vdd      vdd_pp   0
vipi     vdd      vdd_pi   0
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
* PFD drive, 5 ns up at 20 ns and 5 ns dn at 60 ns
* ---------------------------------------------------------------------------
vup      up_s     0        pulse(0 1.4 20n 30p 30p 5n 1)
vupb     upb_s    0        pulse(1.4 0 20n 30p 30p 5n 1)
vdn      dn_s     0        pulse(0 1.4 60n 30p 30p 5n 1)
vdnb     dnb_s    0        pulse(1.4 0 60n 30p 30p 5n 1)

* ---------------------------------------------------------------------------
* Pumps held at 0.45, 0.9 and 1.35 V
* ---------------------------------------------------------------------------
vfpl     fpl      0        0.45
vfpm     fpm      0        0.9
vfph     fph      0        1.35
vfil     fil      0        0.45
vfim     fim      0        0.9
vfih     fih      0        1.35

rpl1     up_s  upl   200
rpl2     upb_s upbl  200
rpl3     dn_s  dnl   200
rpl4     dnb_s dnbl  200
xcppl    vdd 0 upl upbl dnl dnbl trim4 trim3 trim2 trim1 trim0 code0 code0
+        ibias_cp vmid vtap_hi vtap_lo fpl cp_prop

rpm1     up_s  upm   200
rpm2     upb_s upbm  200
rpm3     dn_s  dnm   200
rpm4     dnb_s dnbm  200
xcppm    vdd 0 upm upbm dnm dnbm trim4 trim3 trim2 trim1 trim0 code0 code0
+        ibias_cp vmid vtap_hi vtap_lo fpm cp_prop

rph1     up_s  uph   200
rph2     upb_s upbh  200
rph3     dn_s  dnh   200
rph4     dnb_s dnbh  200
xcpph    vdd 0 uph upbh dnh dnbh trim4 trim3 trim2 trim1 trim0 code0 code0
+        ibias_cp vmid vtap_hi vtap_lo fph cp_prop

ril1     up_s  uil   200
ril2     upb_s upbil 200
ril3     dn_s  dnil  200
ril4     dnb_s dnbil 200
xcpil    vdd 0 uil upbil dnil dnbil trim4 trim3 trim2 trim1 trim0 code0 code0
+        ibias_cp vpre fil cp_int

rim1     up_s  uim   200
rim2     upb_s upbim 200
rim3     dn_s  dnim  200
rim4     dnb_s dnbim 200
xcpim    vdd 0 uim upbim dnim dnbim trim4 trim3 trim2 trim1 trim0 code0 code0
+        ibias_cp vpre fim cp_int

rih1     up_s  uih   200
rih2     upb_s upbih 200
rih3     dn_s  dnih  200
rih4     dnb_s dnbih 200
xcpih    vdd 0 uih upbih dnih dnbih trim4 trim3 trim2 trim1 trim0 code0 code0
+        ibias_cp vpre fih cp_int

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

xcpp     vdd_pp 0 up_f upb_f dn_f dnb_f trim4 trim3 trim2 trim1 trim0 cal_up
+        cal_dn ibias_cp vmid vtap_hi vtap_lo vctl_p cp_prop
xcpi     vdd_pi 0 up_f upb_f dn_f dnb_f trim4 trim3 trim2 trim1 trim0 code0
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
* Pumps behind the real PFD, ref and fb coincident
* ---------------------------------------------------------------------------
* Six reference cycles from 1 ns, then both clocks stay low so that the long
* transients below see these pumps idle.
xvreg    vdd 0 vclk_ref vdd_clk vreg_clk
cw_vclk_rail vdd_clk 0 20f
vrefc    ref_s    0        pwl(0 0 1n 0 1.04n {vdd} 3.5n {vdd} 3.54n 0 6n 0 6.04n {vdd}
+                          8.5n {vdd} 8.54n 0 11n 0 11.04n {vdd} 13.5n {vdd} 13.54n 0
+                          16n 0 16.04n {vdd} 18.5n {vdd} 18.54n 0 21n 0 21.04n {vdd}
+                          23.5n {vdd} 23.54n 0 26n 0 26.04n {vdd} 28.5n {vdd} 28.54n 0)
vfbc     fb_s     0        pwl(0 0 1n 0 1.04n {vdd} 3.5n {vdd} 3.54n 0 6n 0 6.04n {vdd}
+                          8.5n {vdd} 8.54n 0 11n 0 11.04n {vdd} 13.5n {vdd} 13.54n 0
+                          16n 0 16.04n {vdd} 18.5n {vdd} 18.54n 0 21n 0 21.04n {vdd}
+                          23.5n {vdd} 23.54n 0 26n 0 26.04n {vdd} 28.5n {vdd} 28.54n 0)
rrefc    ref_s    ref_in   50
rfbc     fb_s     fb_in    50
ren      vdd      en       1k

* cp_prop at vmid, cp_int at 0.6, 0.9 and 1.2 V
xrb_lo   vdd_clk 0 ref_in ref_lo ref_buf
xfb_lo   vdd_clk 0 fb_in fb_lo ref_buf
xpfd_lo  vdd_clk 0 ref_lo fb_lo en up_lo upb_lo dn_lo dnb_lo pfd
cr_lo    ref_lo 0 10f
cf_lo    fb_lo  0 10f
cu_lo    up_lo  0 6f
cub_lo   upb_lo 0 6f
cd_lo    dn_lo  0 6f
cdb_lo   dnb_lo 0 6f
xcpq_lo  vdd 0 up_lo upb_lo dn_lo dnb_lo trim4 trim3 trim2 trim1 trim0 code0
+        code0 ibias_cp vmid vtap_hi vtap_lo oq_lo cp_prop
xciq_lo  vdd 0 up_lo upb_lo dn_lo dnb_lo trim4 trim3 trim2 trim1 trim0 code0
+        code0 ibias_cp vpre oi_lo cp_int
vq_lo    oq_lo  0 0.9
vi_lo    oi_lo  0 0.6

xrb_md   vdd_clk 0 ref_in ref_md ref_buf
xfb_md   vdd_clk 0 fb_in fb_md ref_buf
xpfd_md  vdd_clk 0 ref_md fb_md en up_md upb_md dn_md dnb_md pfd
cr_md    ref_md 0 10f
cf_md    fb_md  0 10f
cu_md    up_md  0 6f
cub_md   upb_md 0 6f
cd_md    dn_md  0 6f
cdb_md   dnb_md 0 6f
xcpq_md  vdd 0 up_md upb_md dn_md dnb_md trim4 trim3 trim2 trim1 trim0 code0
+        code0 ibias_cp vmid vtap_hi vtap_lo oq_md cp_prop
xciq_md  vdd 0 up_md upb_md dn_md dnb_md trim4 trim3 trim2 trim1 trim0 code0
+        code0 ibias_cp vpre oi_md cp_int
vq_md    oq_md  0 0.9
vi_md    oi_md  0 0.9

xrb_hi   vdd_clk 0 ref_in ref_hi ref_buf
xfb_hi   vdd_clk 0 fb_in fb_hi ref_buf
xpfd_hi  vdd_clk 0 ref_hi fb_hi en up_hi upb_hi dn_hi dnb_hi pfd
cr_hi    ref_hi 0 10f
cf_hi    fb_hi  0 10f
cu_hi    up_hi  0 6f
cub_hi   upb_hi 0 6f
cd_hi    dn_hi  0 6f
cdb_hi   dnb_hi 0 6f
xcpq_hi  vdd 0 up_hi upb_hi dn_hi dnb_hi trim4 trim3 trim2 trim1 trim0 code0
+        code0 ibias_cp vmid vtap_hi vtap_lo oq_hi cp_prop
xciq_hi  vdd 0 up_hi upb_hi dn_hi dnb_hi trim4 trim3 trim2 trim1 trim0 code0
+        code0 ibias_cp vpre oi_hi cp_int
vq_hi    oq_hi  0 0.9
vi_hi    oi_hi  0 1.2

* ---------------------------------------------------------------------------
* Window comparators on a slow ramp
* ---------------------------------------------------------------------------
* 2 mV/us through each threshold, fast in between
vramp    ramp     0        pwl(0 0.3 10u 0.3 12u 0.5 62u 0.6 64u 1.2 114u 1.3 116u 1.5
+                          118u 1.3 168u 1.2 170u 0.6 220u 0.5 222u 0.3)
xwin     vdd_w 0 ramp vwin_lo vwin_hi vi_low vi_high vwin
cw_low   vi_low   0        10f
cw_high  vi_high  0        10f

* ---------------------------------------------------------------------------
* Tap buffer output impedance probe
* ---------------------------------------------------------------------------
* A 1 A AC current into the buffer output reads its impedance directly.
izbuf    0        xcpp.tap_out dc 0 ac 1

.control
set num_threads=1

* ---------------------------------------------------------------------------
* Supply current, everything idle
* ---------------------------------------------------------------------------
op
let prop_ma  = 1e3*i(vipp)
let int_ma   = 1e3*i(vipi)
let vwin_ma  = 1e3*i(viwin)
let pump_ma  = prop_ma + int_ma + vwin_ma
print prop_ma int_ma vwin_ma pump_ma

* ---------------------------------------------------------------------------
* Tap buffer output impedance at vmid
* ---------------------------------------------------------------------------
ac lin 1 1meg 1meg
let zbuf_1mhz_ohm = mag(v(xcpp.tap_out))
print zbuf_1mhz_ohm
ac lin 1 10meg 10meg
let zbuf_10mhz_ohm = mag(v(xcpp.tap_out))
print zbuf_10mhz_ohm
ac lin 1 30meg 30meg
let zbuf_30mhz_ohm = mag(v(xcpp.tap_out))
print zbuf_30mhz_ohm

* ---------------------------------------------------------------------------
* Net charge per cycle behind the real PFD
* ---------------------------------------------------------------------------
* Cycles 3 to 6 are integrated. cp_prop is referred to its idle R_p current.
tran 2p 31n 0 2p
meas tran q_int_lo integ i(vi_lo) from=11n to=31n
meas tran q_int_md integ i(vi_md) from=11n to=31n
meas tran q_int_hi integ i(vi_hi) from=11n to=31n
meas tran q_prop   integ i(vq_md) from=11n to=31n
meas tran i_prop_idle avg i(vq_md) from=4.5n to=5.9n
meas tran vdd_clk_v avg v(vdd_clk) from=11n to=31n
let int_net_lo_fc = 1e15*q_int_lo/4
let int_net_fc    = 1e15*q_int_md/4
let int_net_hi_fc = 1e15*q_int_hi/4
let prop_net_fc   = 1e15*(q_prop - 20n*i_prop_idle)/4
print int_net_lo_fc int_net_fc int_net_hi_fc prop_net_fc vdd_clk_v
set q_lo = $&int_net_lo_fc
set q_md = $&int_net_fc
set q_hi = $&int_net_hi_fc

* ---------------------------------------------------------------------------
* Pump currents
* ---------------------------------------------------------------------------
* Each current is the average over the flat part of its pulse less the
* average just before it, which removes the R_p current of cp_prop.
tran 10p 80n 0 50p
linearize
let w_base_up = (time ge 15n) & (time le 19n)
let w_up      = (time ge 21.5n) & (time le 24.5n)
let w_base_dn = (time ge 55n) & (time le 59n)
let w_dn      = (time ge 61.5n) & (time le 64.5n)
let n_base_up = mean(w_base_up)
let n_up      = mean(w_up)
let n_base_dn = mean(w_base_dn)
let n_dn      = mean(w_dn)

let i_up_lo_ua = 1e6*(mean(i(vfpl)*w_base_up)/n_base_up - mean(i(vfpl)*w_up)/n_up)
let i_dn_lo_ua = 1e6*(mean(i(vfpl)*w_dn)/n_dn - mean(i(vfpl)*w_base_dn)/n_base_dn)
let i_up_ua    = 1e6*(mean(i(vfpm)*w_base_up)/n_base_up - mean(i(vfpm)*w_up)/n_up)
let i_dn_ua    = 1e6*(mean(i(vfpm)*w_dn)/n_dn - mean(i(vfpm)*w_base_dn)/n_base_dn)
let i_up_hi_ua = 1e6*(mean(i(vfph)*w_base_up)/n_base_up - mean(i(vfph)*w_up)/n_up)
let i_dn_hi_ua = 1e6*(mean(i(vfph)*w_dn)/n_dn - mean(i(vfph)*w_base_dn)/n_base_dn)
let mm_lo  = 200*abs(i_up_lo_ua - i_dn_lo_ua)/(i_up_lo_ua + i_dn_lo_ua)
let mm_mid = 200*abs(i_up_ua - i_dn_ua)/(i_up_ua + i_dn_ua)
let mm_hi  = 200*abs(i_up_hi_ua - i_dn_hi_ua)/(i_up_hi_ua + i_dn_hi_ua)
let mm_top = (mm_mid + mm_hi + abs(mm_mid - mm_hi))/2
let mismatch_pct = (mm_lo + mm_top + abs(mm_lo - mm_top))/2
print i_up_lo_ua i_dn_lo_ua i_up_ua i_dn_ua i_up_hi_ua i_dn_hi_ua mismatch_pct

let i_int_up_lo_ua = 1e6*(mean(i(vfil)*w_base_up)/n_base_up - mean(i(vfil)*w_up)/n_up)
let i_int_dn_lo_ua = 1e6*(mean(i(vfil)*w_dn)/n_dn - mean(i(vfil)*w_base_dn)/n_base_dn)
let i_int_up_ua    = 1e6*(mean(i(vfim)*w_base_up)/n_base_up - mean(i(vfim)*w_up)/n_up)
let i_int_dn_ua    = 1e6*(mean(i(vfim)*w_dn)/n_dn - mean(i(vfim)*w_base_dn)/n_base_dn)
let i_int_up_hi_ua = 1e6*(mean(i(vfih)*w_base_up)/n_base_up - mean(i(vfih)*w_up)/n_up)
let i_int_dn_hi_ua = 1e6*(mean(i(vfih)*w_dn)/n_dn - mean(i(vfih)*w_base_dn)/n_base_dn)
let im_lo  = 200*abs(i_int_up_lo_ua - i_int_dn_lo_ua)/(i_int_up_lo_ua + i_int_dn_lo_ua)
let im_mid = 200*abs(i_int_up_ua - i_int_dn_ua)/(i_int_up_ua + i_int_dn_ua)
let im_hi  = 200*abs(i_int_up_hi_ua - i_int_dn_hi_ua)/(i_int_up_hi_ua + i_int_dn_hi_ua)
let im_top = (im_mid + im_hi + abs(im_mid - im_hi))/2
let int_mismatch_pct = (im_lo + im_top + abs(im_lo - im_top))/2
let int_ratio = (i_up_ua + i_dn_ua)/(i_int_up_ua + i_int_dn_ua)
print i_int_up_lo_ua i_int_dn_lo_ua i_int_up_ua i_int_dn_ua i_int_up_hi_ua
print i_int_dn_hi_ua int_mismatch_pct int_ratio

* Net charge over the mean cp_int current is the static phase offset it
* forces on the loop. int_offset_ps is the worst of the three levels.
let i_int_ua = (i_int_up_ua + i_int_dn_ua)/2
let int_offset_lo_ps  = 1e3*($q_lo)/i_int_ua
let int_offset_mid_ps = 1e3*($q_md)/i_int_ua
let int_offset_hi_ps  = 1e3*($q_hi)/i_int_ua
let int_offset_ps = int_offset_mid_ps
if abs(int_offset_lo_ps) > abs(int_offset_ps)
  let int_offset_ps = int_offset_lo_ps
end
if abs(int_offset_hi_ps) > abs(int_offset_ps)
  let int_offset_ps = int_offset_hi_ps
end
print int_offset_lo_ps int_offset_mid_ps int_offset_hi_ps int_offset_ps

* ---------------------------------------------------------------------------
* Taps, preset and window thresholds
* ---------------------------------------------------------------------------
tran 1n 225u 0 20n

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
meas tran vwin_lo_ref_v find v(vwin_lo) at=40u
meas tran vwin_hi_ref_v find v(vwin_hi) at=90u
let vwin_hi_hyst_mv = 1e3*(vwin_hi_up_v - vwin_hi_dn_v)
let vwin_lo_hyst_mv = 1e3*(vwin_lo_up_v - vwin_lo_dn_v)
let vwin_hi_err_mv  = 1e3*((vwin_hi_up_v + vwin_hi_dn_v)/2 - vwin_hi_ref_v)
let vwin_lo_err_mv  = 1e3*((vwin_lo_up_v + vwin_lo_dn_v)/2 - vwin_lo_ref_v)
print vwin_lo_hyst_mv vwin_hi_hyst_mv vwin_lo_err_mv vwin_hi_err_mv
.endc

.end
