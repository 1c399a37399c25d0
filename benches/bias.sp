* bias bench : reference outputs, clock rail, supply rejection and start-up

.include ../spice/bias.sp
.include ../spice/vreg_clk.sp

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
* The ammeters split the supply current between bias and the follower.
vvdd     vdd      0       dc {vdd} ac 1
vibias   vdd      vdd_b   0
vivreg   vdd      vdd_r   0

* ---------------------------------------------------------------------------
* Bias block and its loads
* ---------------------------------------------------------------------------
xbias    vdd_b 0 ibias_cp nbias_cml pbias_vco vmid vtap_hi vtap_lo vpre vwin_lo
+        vwin_hi vgate vclk_ref bias

* pump mirror device at the pump output level
xmcp     cp_d ibias_cp 0 0 sky130_fd_pr__nfet_01v8
+        w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vicp     cp_d     0       0.9

* CML tail diode
vinb     nbias_cml nb_d   0
xmnb     nb_d nb_d 0 0 sky130_fd_pr__nfet_01v8_lvt
+        w=10 l=0.5 nf=2 ad=2.175 as=2.175 pd=16.35 ps=16.35

* VCO tail diode, fed from the main supply through an ammeter
vipb     vdd      pb_s    0
xmpb     pbias_vco pbias_vco pb_s vdd sky130_fd_pr__pfet_01v8
+        w=20 l=0.5 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45

* gate loads and estimated wire
xmgmid   0 vmid    0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmgthi   0 vtap_hi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmgtlo   0 vtap_lo 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmgwlo   0 vwin_lo 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmgwhi   0 vwin_hi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_ibias ibias_cp  0 15f
cw_nbias nbias_cml 0 10f
cw_pbias pbias_vco 0 10f
cw_vmid  vmid      0 10f
cw_thi   vtap_hi   0 10f
cw_tlo   vtap_lo   0 10f
cw_vpre  vpre      0 10f
cw_wlo   vwin_lo   0 10f
cw_whi   vwin_hi   0 10f
cw_vgate vgate     0 8f
cw_vclk  vclk_ref  0 10f

* ---------------------------------------------------------------------------
* Clock rail and its load
* ---------------------------------------------------------------------------
xvreg    vdd_r 0 vclk_ref vdd_clk vreg_clk
iload    vdd_clk  0       6m

* ---------------------------------------------------------------------------
* Start-up copy, supply ramped from zero in 1 us
* ---------------------------------------------------------------------------
vramp    vdd_s    0       pwl(0 0 1u {vdd})
xbias_s  vdd_s 0 ibias_s nbias_s pbias_s vmid_s thi_s tlo_s vpre_s wlo_s whi_s
+        vgate_s vclk_s bias
xmcp_s   cp_s ibias_s 0 0 sky130_fd_pr__nfet_01v8
+        w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vicp_s   cp_s     0       0.9
vinb_s   nbias_s  nb_d_s  0
xmnb_s   nb_d_s nb_d_s 0 0 sky130_fd_pr__nfet_01v8_lvt
+        w=10 l=0.5 nf=2 ad=2.175 as=2.175 pd=16.35 ps=16.35
vipb_s   vdd_s    pb_s_s  0
xmpb_s   pbias_s pbias_s pb_s_s vdd_s sky130_fd_pr__pfet_01v8
+        w=20 l=0.5 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45
xvreg_s  vdd_s 0 vclk_s vdd_clk_s vreg_clk
rload_s  vdd_clk_s 0 1k

.control
set num_threads=1

* ---------------------------------------------------------------------------
* Operating point at 6 mA
* ---------------------------------------------------------------------------
op
let vmid_v      = v(vmid)
let vtap_hi_v   = v(vtap_hi)
let vtap_lo_v   = v(vtap_lo)
let vpre_v      = v(vpre)
let vwin_lo_v   = v(vwin_lo)
let vwin_hi_v   = v(vwin_hi)
let vgate_v     = v(vgate)
let vclk_ref_v  = v(vclk_ref)
let vdd_clk_v   = v(vdd_clk)
let ibias_cp_ua  = -1e6*i(vicp)
let nbias_cml_ua = 1e6*i(vinb)
let pbias_vco_ua = 1e6*i(vipb)
let bias_ma      = 1e3*i(vibias)
let follower_ma  = 1e3*i(vivreg)
print vmid_v vtap_hi_v vtap_lo_v vpre_v vwin_lo_v vwin_hi_v vgate_v
print vclk_ref_v vdd_clk_v ibias_cp_ua nbias_cml_ua pbias_vco_ua bias_ma follower_ma

* ---------------------------------------------------------------------------
* Light load and bleed
* ---------------------------------------------------------------------------
alter iload dc=0
op
let vdd_clk_noload_v = v(vdd_clk)
let bleed_ma         = 1e3*i(vivreg)
print vdd_clk_noload_v bleed_ma

* ---------------------------------------------------------------------------
* Load range of the clock rail
* ---------------------------------------------------------------------------
alter iload dc=1m
op
let vdd_clk_1ma_v = v(vdd_clk)
print vdd_clk_1ma_v
alter iload dc=7m
op
let vdd_clk_7ma_v = v(vdd_clk)
print vdd_clk_7ma_v
alter iload dc=6m

* ---------------------------------------------------------------------------
* Supply rejection to vdd_clk
* ---------------------------------------------------------------------------
* worst over the ripple band, 20 points a decade from 1 to 50 MHz
ac dec 20 1meg 50meg
let rr_db           = -db(v(vdd_clk))
let rr_worst_db     = vecmin(rr_db)
let rr_1mhz_db      = rr_db[0]
let rr_50mhz_db     = rr_db[length(rr_db) - 1]
let vmid_rr_1mhz_db = -db(v(vmid))[0]
print rr_worst_db rr_1mhz_db rr_50mhz_db vmid_rr_1mhz_db

* ---------------------------------------------------------------------------
* Start-up from the supply ramp
* ---------------------------------------------------------------------------
* The start-up row reads the pump reference at 30 us. The run goes on to
* 100 us so that its last point is the settled level of every output.
tran 10n 100u 0 10n
meas tran startup_ibias_cp_a find i(vicp_s) at=30u
meas tran startup_vmid_v find v(vmid_s) at=30u
meas tran startup_vdd_clk_v find v(vdd_clk_s) at=30u
let startup_ibias_cp_ua = -1e6*startup_ibias_cp_a
print startup_ibias_cp_ua startup_vmid_v startup_vdd_clk_v

* settling to 1 % of the last point, from vdd reaching 1.71 V
meas tran vdd_ok when v(vdd_s)=1.71 rise=1
let last = length(time) - 1
define settle(x) 1e6*(vecmax(time*(abs(x/x[last] - 1) gt 0.01)) - vdd_ok)
let settle_vdd_clk_us   = settle(v(vdd_clk_s))
let settle_vclk_ref_us  = settle(v(vclk_s))
let settle_ibias_cp_us  = settle(i(vicp_s))
let settle_nbias_cml_us = settle(i(vinb_s))
let settle_pbias_vco_us = settle(i(vipb_s))
let settle_vmid_us      = settle(v(vmid_s))
let settle_vtap_hi_us   = settle(v(thi_s))
let settle_vtap_lo_us   = settle(v(tlo_s))
let settle_vpre_us      = settle(v(vpre_s))
let settle_vwin_lo_us   = settle(v(wlo_s))
let settle_vwin_hi_us   = settle(v(whi_s))
let settle_vgate_us     = settle(v(vgate_s))

let startup_settle_us = 0
foreach out settle_vdd_clk_us settle_vclk_ref_us settle_ibias_cp_us settle_nbias_cml_us
+ settle_pbias_vco_us settle_vmid_us settle_vtap_hi_us settle_vtap_lo_us settle_vpre_us
+ settle_vwin_lo_us settle_vwin_hi_us settle_vgate_us
  if $out gt startup_settle_us
    let startup_settle_us = $out
  end
end
let vdd_ok_us = 1e6*vdd_ok
print vdd_ok_us startup_settle_us settle_vdd_clk_us settle_vclk_ref_us settle_ibias_cp_us
print settle_nbias_cml_us settle_pbias_vco_us settle_vmid_us settle_vtap_hi_us settle_vtap_lo_us
print settle_vpre_us settle_vwin_lo_us settle_vwin_hi_us settle_vgate_us
.endc

.end
