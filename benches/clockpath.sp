* clockpath bench : the clock path of the core at a crossing of supply and temperature
* ---------------------------------------------------------------------------
* clockpath.sp : quadrature divider, the four cml2cmos on the vreg_clk rail
* with the core's loads, tspc_div12 and the logic /2, judged on whether
* write clock, strobe and fb_div2 run
* ---------------------------------------------------------------------------

.include ../spice/bias.sp
.include ../spice/vreg_clk.sp
.include ../spice/cml_div2.sp
.include ../spice/cml2cmos.sp
.include ../spice/tspc_div12.sp
.include ../spice/tspc_div2.sp
.include ../spice/ref_buf.sp
.include ../spice/pfd.sp

* ---------------------------------------------------------------------------
* Supply, tank and reference
* ---------------------------------------------------------------------------
.param fvco  = 4.8e9
.param fref  = 200e6
.param tstop = 25n
.csparam fvco  = {fvco}
.csparam tstop = {tstop}

vvdd   vdd     0       {vdd}

* tank swing through the tank's own impedance, as in the div bench
vsrc_p src_p   0       sin(0.75  0.5 {fvco})
vsrc_n src_n   0       sin(0.75 -0.5 {fvco})
rsrc_p src_p   tank_p  25
rsrc_n src_n   tank_n  25
cw_tank_p tank_p 0 8f
cw_tank_n tank_n 0 8f

* reference pad, full-swing with 100 ps edges
vrefs  ref_s   0       pulse(0 {vdd} 0.3n 100p 100p {0.5/fref-100p} {1/fref})
rrefs  ref_s   ref_in  50

* ---------------------------------------------------------------------------
* Bias and the clock rail, both on transistors
* ---------------------------------------------------------------------------
xbias    vdd 0 ibias_cp nbias_cml pbias_vco vmid vtap_hi vtap_lo vpre vwin_lo
+        vwin_hi vgate vclk_ref bias
xvreg    vdd 0 vclk_ref vdd_clk vreg_clk

* bias outputs with their core loads estimated, as in the div bench
xpl      pbias_vco pbias_vco vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
+        ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcp     cp_d ibias_cp 0 0 sky130_fd_pr__nfet_01v8
+        w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vicp     cp_d    0       0.9
cw_nbias nbias_cml 0 10f
cw_vclk  vclk_ref  0 10f

* ---------------------------------------------------------------------------
* Quadrature divider and the four buffers, with the core's loads
* ---------------------------------------------------------------------------
xdiv     vdd 0 nbias_cml tank_p tank_n i_p i_n q_p q_n cml_div2
xwck     vdd_clk 0 i_p i_n wck_p wck_n cml2cmos
xdqs     vdd_clk 0 q_p q_n dqs_p dqs_n cml2cmos
xfbbuf   vdd_clk 0 i_p i_n fbclk fbclk_n cml2cmos
xqdummy  vdd_clk 0 q_p q_n qdum_p qdum_n cml2cmos

* PHY inputs (datasheet section 4) and the core's wire estimates
cl_wck_p wck_p 0 50f
cl_wck_n wck_n 0 50f
cl_dqs_p dqs_p 0 50f
cl_dqs_n dqs_n 0 50f
cw_wck_p wck_p 0 20f
cw_wck_n wck_n 0 20f
cw_dqs_p dqs_p 0 20f
cw_dqs_n dqs_n 0 20f
xcfbn    fbclk_n 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcfbp    fbclk   0 sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
xcqp     qdum_p  0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcqn     qdum_n  0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
cw_fbclk   fbclk   0 6f
cw_fbclk_n fbclk_n 0 6f
cw_qdum_p  qdum_p  0 6f
cw_qdum_n  qdum_n  0 6f

* The latches start balanced and would stay so in simulation without a kick.
ikick    i_n     0       pwl(0 0 10p 100u 60p 100u 70p 0)

* ---------------------------------------------------------------------------
* Dividers, reference receiver and the PFD, as in the core
* ---------------------------------------------------------------------------
xdiv12   vdd_clk 0 fbclk fb_div12 tspc_div12
xrdiv2   vdd_clk 0 ref_log ref_div2 tspc_div2
xfdiv2   vdd_clk 0 fb_log fb_div2 tspc_div2
xfbrbuf  vdd_clk 0 fb_div12 fb ref_buf
xrefbuf  vdd_clk 0 ref_in ref ref_buf
xrdbuf   vdd_clk 0 ref ref_log ref_buf
xfdbuf   vdd_clk 0 fb fb_log ref_buf
xpfd     vdd_clk 0 ref fb vdd_clk up upb dn dnb pfd

cw_fb_div12 fb_div12 0 4f
cw_fb       fb       0 10f
cw_ref      ref      0 10f
cw_fb_log   fb_log   0 4f
cw_ref_log  ref_log  0 4f
cw_ref_div2 ref_div2 0 20f
cw_fb_div2  fb_div2  0 20f
cl_up       up       0 15f
cl_upb      upb      0 15f
cl_dn       dn       0 15f
cl_dnb      dnb      0 15f

* Starting values of the rail, as in the div bench.
.nodeset v(vdd_clk)=1.35 v(vclk_ref)=1.5

.options method=trap

.control
set num_threads=1
let dt = 1/(50*fvco)
tran $&dt $&tstop 0 $&dt

* ---------------------------------------------------------------------------
* Judged from 4 ns, at half of the rail
* ---------------------------------------------------------------------------
let ta = 4n
let tb = tstop
meas tran rail avg v(vdd_clk) from=$&ta to=$&tb
let thr = rail/2
echo "vdd_clk_v = $&rail"
let tout = 2/fvco

* write clock and strobe: eight periods from the first rising mid-rail
* crossing after ta, their mean within 1 % of two tank periods
meas tran wck_hi max v(wck_p) from=$&ta to=$&tb
meas tran wck_lo min v(wck_p) from=$&ta to=$&tb
meas tran dqs_hi max v(dqs_p) from=$&ta to=$&tb
meas tran dqs_lo min v(dqs_p) from=$&ta to=$&tb
let wck_swing_v = wck_hi - wck_lo
let dqs_swing_v = dqs_hi - dqs_lo
echo "wck_swing_v = $&wck_swing_v"
echo "dqs_swing_v = $&dqs_swing_v"

let wck_ok = 0
let t_w1 = 0
let t_w9 = 0
meas tran t_w1 when v(wck_p)=$&thr rise=1 td=$&ta
meas tran t_w9 when v(wck_p)=$&thr rise=9 td=$&ta
if t_w1 > ta
  if t_w9 > t_w1
    if abs((t_w9 - t_w1)/8/tout - 1) < 0.01
      let wck_ok = 1
    end
  end
end
echo "wck_runs = $&wck_ok"

let dqs_ok = 0
let t_d1 = 0
let t_d9 = 0
meas tran t_d1 when v(dqs_p)=$&thr rise=1 td=$&ta
meas tran t_d9 when v(dqs_p)=$&thr rise=9 td=$&ta
if t_d1 > ta
  if t_d9 > t_d1
    if abs((t_d9 - t_d1)/8/tout - 1) < 0.01
      let dqs_ok = 1
    end
  end
end
echo "dqs_runs = $&dqs_ok"

* feedback clock into tspc_div12, and the /12 output's mean period over
* two of its periods
meas tran fbc_hi max v(fbclk) from=$&ta to=$&tb
meas tran fbc_lo min v(fbclk) from=$&ta to=$&tb
let fbclk_swing_v = fbc_hi - fbc_lo
echo "fbclk_swing_v = $&fbclk_swing_v"
let t_c1 = 0
let t_c3 = 0
meas tran t_c1 when v(fb_div12)=$&thr rise=1 td=$&ta
meas tran t_c3 when v(fb_div12)=$&thr rise=3 td=$&ta
let div12_ratio = 0
if t_c1 > ta
  if t_c3 > t_c1
    let div12_ratio = (t_c3 - t_c1)/2/tout
  end
end
echo "div12_ratio = $&div12_ratio"

* fb_div2: its second and third mid-rail crossings after ta, half of its 48
* tank periods apart within 10 %, a duty of 45 to 55 %; the first crossing
* may still be the dividers' start from power-up, which reached 10.6 ns at
* ss and -40 C in one trial buffer
let fbd_ok = 0
let t_f1 = 0
let t_f2 = 0
meas tran t_f1 when v(fb_div2)=$&thr cross=2 td=$&ta
meas tran t_f2 when v(fb_div2)=$&thr cross=3 td=$&ta
if t_f1 > ta
  if t_f2 > t_f1
    if abs((t_f2 - t_f1)/(24/fvco) - 1) < 0.1
      let fbd_ok = 1
    end
  end
end
echo "fb_div2_runs = $&fbd_ok"

let clock_ok = wck_ok*dqs_ok*fbd_ok
echo "clock_ok = $&clock_ok"
.endc

.end
