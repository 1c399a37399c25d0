* ---------------------------------------------------------------------------
* pll_core.sp : dilcpll analog core, every leaf block
* ---------------------------------------------------------------------------
* Wire capacitances are estimates for a 300 um x 250 um floorplan at about
* 0.1 fF/um on metal 2 to metal 4. The divider outputs (i_p, i_n, q_p, q_n)
* carry none, because the extracted cml_div2 holds their wiring.

.subckt pll_core vdd vss ref_in band2 band1 band0 trim4 trim3 trim2 trim1 trim0
+ pfd_en int_hold int_preset cal_up cal_dn
+ wck_p wck_n dqs_p dqs_n ref_div2 fb_div2 vi_low vi_high

* ---------------------------------------------------------------------------
* References and the clock rail
* ---------------------------------------------------------------------------
xbias    vdd vss ibias_cp nbias_cml pbias_vco vmid vtap_hi vtap_lo vpre vwin_lo
+        vwin_hi vgate vclk_ref bias
xvreg    vdd vss vclk_ref vdd_clk vreg_clk

* ---------------------------------------------------------------------------
* Phase detector and pumps
* ---------------------------------------------------------------------------
xrefbuf  vdd_clk vss ref_in ref ref_buf
xpfd     vdd_clk vss ref fb pfd_en up upb dn dnb pfd
xcpp     vdd vss up upb dn dnb trim4 trim3 trim2 trim1 trim0 cal_up cal_dn
+        ibias_cp vmid vtap_hi vtap_lo vctl_p cp_prop
xcpi     vdd vss up upb dn dnb trim4 trim3 trim2 trim1 trim0 int_hold int_preset
+        ibias_cp vpre vctl_i cp_int
xvwin    vdd vss vctl_i vwin_lo vwin_hi vi_low vi_high vwin

* ---------------------------------------------------------------------------
* Oscillator and coil
* ---------------------------------------------------------------------------
xvco     vdd vss pbias_vco vgate band2 band1 band0 vctl_i vctl_p tank_p tank_n vco
xcoil    tank_p tank_n vss coil

* ---------------------------------------------------------------------------
* Quadrature divider and output buffers
* ---------------------------------------------------------------------------
xdiv     vdd vss nbias_cml tank_p tank_n i_p i_n q_p q_n cml_div2
xwck     vdd_clk vss i_p i_n wck_p wck_n cml2cmos
xdqs     vdd_clk vss q_p q_n dqs_p dqs_n cml2cmos
xfbbuf   vdd_clk vss i_p i_n fbclk fbclk_n cml2cmos
xqdummy  vdd_clk vss q_p q_n qdum_p qdum_n cml2cmos

* dummy loads match the 50 fF PHY input on wck_p and wck_n
* (xcfbp is smaller by the tspc_div12 input, about 22 fF by estimate)
xcfbn    fbclk_n vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcfbp    fbclk   vss sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
xcqp     qdum_p  vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcqn     qdum_n  vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* ---------------------------------------------------------------------------
* Feedback and logic-clock dividers
* ---------------------------------------------------------------------------
* fb passes through its own ref_buf, so the PFD sees the same edge and
* source on both pins. Each tspc_div2 hangs behind a ref_buf of its own,
* because its input load differs between its two states.
xdiv12   vdd_clk vss fbclk fb_div12 tspc_div12
xfbrbuf  vdd_clk vss fb_div12 fb ref_buf
xrdbuf   vdd_clk vss ref ref_log ref_buf
xfdbuf   vdd_clk vss fb fb_log ref_buf
xrdiv2   vdd_clk vss ref_log ref_div2 tspc_div2
xfdiv2   vdd_clk vss fb_log fb_div2 tspc_div2

* ---------------------------------------------------------------------------
* Estimated wire capacitance
* ---------------------------------------------------------------------------
cw_tank_p   tank_p   vss 8f
cw_tank_n   tank_n   vss 8f
cw_fbclk    fbclk    vss 6f
cw_fbclk_n  fbclk_n  vss 6f
cw_fb_div12 fb_div12 vss 4f
cw_fb       fb       vss 10f
cw_ref      ref      vss 10f
cw_fb_log   fb_log   vss 4f
cw_ref_log  ref_log  vss 4f
cw_wck_p    wck_p    vss 20f
cw_wck_n    wck_n    vss 20f
cw_dqs_p    dqs_p    vss 20f
cw_dqs_n    dqs_n    vss 20f
cw_qdum_p   qdum_p   vss 6f
cw_qdum_n   qdum_n   vss 6f
cw_up       up       vss 6f
cw_upb      upb      vss 6f
cw_dn       dn       vss 6f
cw_dnb      dnb      vss 6f
cw_vctl_p   vctl_p   vss 5f
cw_vctl_i   vctl_i   vss 8f
cw_ibias    ibias_cp vss 15f
cw_nbias    nbias_cml vss 10f
cw_pbias    pbias_vco vss 10f
cw_vmid     vmid     vss 10f
cw_vtap_hi  vtap_hi  vss 10f
cw_vtap_lo  vtap_lo  vss 10f
cw_vpre     vpre     vss 10f
cw_vwin_lo  vwin_lo  vss 10f
cw_vwin_hi  vwin_hi  vss 10f
cw_vgate    vgate    vss 8f
cw_vclk_ref vclk_ref vss 10f
cw_ref_div2 ref_div2 vss 10f
cw_fb_div2  fb_div2  vss 10f
cw_vi_low   vi_low   vss 10f
cw_vi_high  vi_high  vss 10f
.ends pll_core
