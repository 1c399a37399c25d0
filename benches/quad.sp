* quad bench : write clock against strobe at the PHY, seeded mismatch

.include ../spice/bias.sp
.include ../spice/vreg_clk.sp
.include ../spice/cml_div2.sp
.include ../spice/cml2cmos.sp
.include ../spice/tspc_div12.sp

* ---------------------------------------------------------------------------
* Tank as a source
* ---------------------------------------------------------------------------
* The swing is looked up by the corner's supply: half of swing_diff_vpk of
* the vco bench in its centre band (1.321, 1.147 and 1.450 V at tt, ss and
* ff). The source resistance is half of the tank's parallel loss Q w L.
.param amp    = {vdd < 1.75 ? 0.574 : (vdd > 1.85 ? 0.725 : 0.660)}
.param rtank  = 199
.param fclk   = 4.8e9

vvdd   vdd     0       {vdd}
vsrc_p src_p   0       sin(0.75  {amp} {fclk})
vsrc_n src_n   0       sin(0.75 {-amp} {fclk})
rsrc_p src_p   tank_p  {rtank}
rsrc_n src_n   tank_n  {rtank}

* ---------------------------------------------------------------------------
* Bias and clock rail
* ---------------------------------------------------------------------------
* iother stands for the PFD, ref_buf and tspc_div2 draw on vdd_clk.
xbias    vdd 0 ibias_cp nbias_cml pbias_vco vmid vtap_hi vtap_lo vpre vwin_lo
+        vwin_hi vgate vclk_ref bias
xpl      pbias_vco pbias_vco vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
+        ad=1.16 as=1.16 pd=8.58 ps=8.58
xvreg    vdd 0 vclk_ref vdd_clk vreg_clk
iother   vdd_clk 0 0.4m

* ---------------------------------------------------------------------------
* Divider, buffers and their loads as in the core
* ---------------------------------------------------------------------------
xdiv     vdd 0 nbias_cml tank_p tank_n i_p i_n q_p q_n cml_div2
xwck     vdd_clk 0 i_p i_n wck_p wck_n cml2cmos
xdqs     vdd_clk 0 q_p q_n dqs_p dqs_n cml2cmos
xfbbuf   vdd_clk 0 i_p i_n fbclk fbclk_n cml2cmos
xqdummy  vdd_clk 0 q_p q_n qdum_p qdum_n cml2cmos
xdiv12   vdd_clk 0 fbclk fb_div12 tspc_div12

xcfbn    fbclk_n 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcfbp    fbclk   0 sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
xcqp     qdum_p  0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcqn     qdum_n  0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* PHY inputs
cphy_wp  wck_p   0 50f
cphy_wn  wck_n   0 50f
cphy_dp  dqs_p   0 50f
cphy_dn  dqs_n   0 50f

* wiring, as estimated for the core; the extracted divider carries its own
* output wiring, so i_p, i_n, q_p and q_n get no estimate
cw_tank_p   tank_p   0 8f
cw_tank_n   tank_n   0 8f
cw_fbclk    fbclk    0 6f
cw_fbclk_n  fbclk_n  0 6f
cw_fb_div12 fb_div12 0 4f
cw_wck_p    wck_p    0 20f
cw_wck_n    wck_n    0 20f
cw_dqs_p    dqs_p    0 20f
cw_dqs_n    dqs_n    0 20f
cw_qdum_p   qdum_p   0 6f
cw_qdum_n   qdum_n   0 6f
cw_nbias    nbias_cml 0 10f
cw_vclk_ref vclk_ref 0 10f

* The latches start in a divided state, because a balanced start left some
* seeds with buffers that did not switch rail to rail. A nodeset, not an
* initial condition, because the operating point held at these levels
* failed gmin and source stepping for some seeds.
.nodeset v(i_p)={vdd} v(i_n)={vdd-0.55} v(q_p)={vdd} v(q_n)={vdd-0.55}

.options method=trap rshunt=1e9
.control
set num_threads=1

* ---------------------------------------------------------------------------
* Settle, then four output cycles
* ---------------------------------------------------------------------------
let tsettle = 10n
let period  = 2/4.8e9
let tmax    = tsettle + 5.6*period
let dt      = 1/(50*4.8e9)
tran $&dt $&tmax 0 $&dt

meas tran rail avg v(vdd_clk) from=$&tsettle to=$&tmax
let half = rail/2

* ---------------------------------------------------------------------------
* Differential crossings, rising and falling, each averaged over four cycles
* ---------------------------------------------------------------------------
* dqs follows wck by a quarter period. Each falling crossing is taken half a
* period after its rising one, so every pair belongs to the same cycle.
let rise_sum = 0
let fall_sum = 0
let cml_sum  = 0
let tcur = tsettle
repeat 4
  let t_wr = 0
  let t_dr = 0
  let t_wf = 0
  let t_df = 0
  let t_ir = 0
  let t_qr = 0
  meas tran t_wr when v(wck_p)=v(wck_n) rise=1 td=$&tcur
  meas tran t_dr when v(dqs_p)=v(dqs_n) rise=1 td=$&t_wr
  meas tran t_wf when v(wck_p)=v(wck_n) fall=1 td=$&t_wr
  meas tran t_df when v(dqs_p)=v(dqs_n) fall=1 td=$&t_wf
  let tback = t_wr - period/2
  meas tran t_ir when v(i_p)=v(i_n) rise=1 td=$&tback
  meas tran t_qr when v(q_p)=v(q_n) rise=1 td=$&t_ir
  let rise_sum = rise_sum + (t_dr - t_wr)/period*360 - 90
  let fall_sum = fall_sum + (t_df - t_wf)/period*360 - 90
  let cml_sum  = cml_sum + (t_qr - t_ir)/period*360 - 90
  let tcur = t_wr + period/2
end
let err_rise = rise_sum/4
let err_fall = fall_sum/4
let err_cml  = cml_sum/4
let quad = err_rise
if abs(err_fall) > abs(err_rise)
  let quad = err_fall
end

* ---------------------------------------------------------------------------
* Single-ended duty of each output at half the rail
* ---------------------------------------------------------------------------
let tend = tsettle + 4*period
meas tran wp_hi max v(wck_p) from=$&tsettle to=$&tend
meas tran wp_lo min v(wck_p) from=$&tsettle to=$&tend
let duty_wck_p = 0
let duty_wck_n = 0
let duty_dqs_p = 0
let duty_dqs_n = 0
let t_a = 0
let t_b = 0
let t_c = 0
meas tran t_a when v(wck_p)=$&half rise=1 td=$&tsettle
meas tran t_b when v(wck_p)=$&half fall=1 td=$&t_a
meas tran t_c when v(wck_p)=$&half rise=1 td=$&t_b
let duty_wck_p = (t_b - t_a)/(t_c - t_a)*100
meas tran t_a when v(wck_n)=$&half rise=1 td=$&tsettle
meas tran t_b when v(wck_n)=$&half fall=1 td=$&t_a
meas tran t_c when v(wck_n)=$&half rise=1 td=$&t_b
let duty_wck_n = (t_b - t_a)/(t_c - t_a)*100
meas tran t_a when v(dqs_p)=$&half rise=1 td=$&tsettle
meas tran t_b when v(dqs_p)=$&half fall=1 td=$&t_a
meas tran t_c when v(dqs_p)=$&half rise=1 td=$&t_b
let duty_dqs_p = (t_b - t_a)/(t_c - t_a)*100
meas tran t_a when v(dqs_n)=$&half rise=1 td=$&tsettle
meas tran t_b when v(dqs_n)=$&half fall=1 td=$&t_a
meas tran t_c when v(dqs_n)=$&half rise=1 td=$&t_b
let duty_dqs_n = (t_b - t_a)/(t_c - t_a)*100

* ---------------------------------------------------------------------------
* Differential slope at the buffer inputs
* ---------------------------------------------------------------------------
let slope_i = deriv(v(i_p) - v(i_n))
let slope_q = deriv(v(q_p) - v(q_n))
let t_si = 0
let t_sq = 0
meas tran t_si when v(i_p)=v(i_n) rise=1 td=$&tsettle
meas tran t_sq when v(q_p)=v(q_n) rise=1 td=$&t_si
meas tran slope_i_at find slope_i at=$&t_si
meas tran slope_q_at find slope_q at=$&t_sq
let slope_in = slope_i_at*1e-9
if slope_q_at*1e-9 < slope_in
  let slope_in = slope_q_at*1e-9
end

echo "quad_err_deg = $&quad"
echo "quad_rise_deg = $&err_rise"
echo "quad_fall_deg = $&err_fall"
echo "quad_cml_deg = $&err_cml"
echo "input_slope_mv_ps = $&slope_in"
echo "duty_wck_p_pct = $&duty_wck_p"
echo "duty_wck_n_pct = $&duty_wck_n"
echo "duty_dqs_p_pct = $&duty_dqs_p"
echo "duty_dqs_n_pct = $&duty_dqs_n"
echo "vdd_clk_v = $&rail"
echo "wck_high_v = $&wp_hi"
echo "wck_low_v = $&wp_lo"
.endc

.end
