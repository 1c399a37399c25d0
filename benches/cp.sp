* cp bench : pump currents, supply current and tap buffer impedance

.include ../spice/cp_prop.sp
.include ../spice/cp_int.sp
.include ../spice/bias.sp

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------
* The ammeters carry the supply current of the free pump pair. vclk stands
* for the PFD's high level on the idle pump inputs.
vvdd     vdd      0        {vdd}
vvclk    vclk     0        {0.7*vdd + 0.14}
vipp     vdd      vdd_pp   0
vipi     vdd      vdd_pi   0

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
* Pumps held at the ends of their ranges
* ---------------------------------------------------------------------------
* cp_prop at 0.8, 0.9 and 1.0 V, where vctl_p sits in lock, and cp_int at
* 0.45, 0.9 and 1.2 V, just under vwin_hi at every corner. The stop of
* cp_int trips near 1.29 V at ss.
* ---------------------------------------------------------------------------
vfpl     fpl      0        0.8
vfpm     fpm      0        0.9
vfph     fph      0        1.0
vfil     fil      0        0.45
vfim     fim      0        0.9
vfih     fih      0        1.2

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
rfup     up_f     0        200
rfupb    upb_f    vclk     200
rfdn     dn_f     0        200
rfdnb    dnb_f    vclk     200

xcpp     vdd_pp 0 up_f upb_f dn_f dnb_f trim4 trim3 trim2 trim1 trim0 code0
+        code0 ibias_cp vmid vtap_hi vtap_lo vctl_p cp_prop
xcpi     vdd_pi 0 up_f upb_f dn_f dnb_f trim4 trim3 trim2 trim1 trim0 code0
+        code0 ibias_cp vpre vctl_i cp_int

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
let pump_ma  = prop_ma + int_ma
print prop_ma int_ma pump_ma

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

.endc

.end
