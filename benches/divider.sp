* divider bench : highest clock that the quadrature divider still halves

.include $ROOT/spice/bias.sp
.include $ROOT/spice/vreg_clk.sp
.include $ROOT/spice/cml2cmos.sp
.include $ROOT/spice/cml_div2.sp

* ---------------------------------------------------------------------------
* Tank as a source
* ---------------------------------------------------------------------------
* The locked corners carry no tank figures, so the swing is looked up by the
* corner's supply. The values are half of swing_diff_vpk of the vco bench in
* its centre band (1.321, 1.147 and 1.450 V at tt, ss and ff), the source
* resistance is half of the tank's parallel loss Q w L (Q 11, 1.2 nH, 4.8 GHz).
.param amp    = {vdd < 1.75 ? 0.574 : (vdd > 1.85 ? 0.725 : 0.660)}
.param rtank  = 199
.param fclk   = 4.8e9

vvdd   vdd     0       {vdd}
vsrc_p src_p   0       sin(0.75  {amp} {fclk})
vsrc_n src_n   0       sin(0.75 {-amp} {fclk})
rsrc_p src_p   clk_p   {rtank}
rsrc_n src_n   clk_n   {rtank}
cw_tank_p clk_p 0      8f
cw_tank_n clk_n 0      8f

* ---------------------------------------------------------------------------
* Bias and clock rail
* ---------------------------------------------------------------------------
xbias    vdd 0 ibias_cp nbias_cml pbias_vco vmid vtap_hi vtap_lo vpre vwin_lo
+        vwin_hi vgate vclk_ref bias
xpl      pbias_vco pbias_vco vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
+        ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_nbias nbias_cml 0 10f
cw_vclk  vclk_ref  0 10f
xvreg    vdd 0 vclk_ref vdd_clk vreg_clk
iother   vdd_clk 0 0.4m

* ---------------------------------------------------------------------------
* Divider and its four buffers
* ---------------------------------------------------------------------------
xdiv     vdd 0 nbias_cml clk_p clk_n i_p i_n q_p q_n cml_div2
xwck     vdd_clk 0 i_p i_n wck_p wck_n cml2cmos
xdqs     vdd_clk 0 q_p q_n dqs_p dqs_n cml2cmos
xfbbuf   vdd_clk 0 i_p i_n fb_p  fb_n  cml2cmos
xqdum    vdd_clk 0 q_p q_n qd_p  qd_n  cml2cmos

cw_i_p   i_p   0 12f
cw_i_n   i_n   0 12f
cw_q_p   q_p   0 12f
cw_q_n   q_n   0 12f
cl_wck_p wck_p 0 50f
cl_wck_n wck_n 0 50f
cl_dqs_p dqs_p 0 50f
cl_dqs_n dqs_n 0 50f
cl_fb_p  fb_p  0 50f
cl_fb_n  fb_n  0 50f
cl_qd_p  qd_p  0 50f
cl_qd_n  qd_n  0 50f

* The latches start balanced and would stay so without a kick.
ikick    i_n     0       pwl(0 0 10p 100u 60p 100u 70p 0)

* ---------------------------------------------------------------------------
* Known pair for the slope measurement
* ---------------------------------------------------------------------------
* Its differential slope is 30 mV/ps at the rising crossing and 15 mV/ps at
* the falling one, so a swapped edge or a lost factor of 2 shows in the log.
vchk_p   chk_p   0       pulse(0 0.6 0 40p 80p 150p 420p)
vchk_n   chk_n   0       pulse(0.6 0 0 40p 80p 150p 420p)

.options method=trap
.control
set num_threads=1

* ---------------------------------------------------------------------------
* Clock sweep upward in 400 MHz steps
* ---------------------------------------------------------------------------
* A point divides when I and Q each cross eight times in exactly eight
* periods of half the clock and I keeps at least half of its 4.8 GHz swing.
* The sweep stops at the first point that fails, and top_reached = 1 says
* that none did up to 11.6 GHz.
let fstart = 4.8e9
let fstep  = 0.4e9
let npoint = 18
let fmax   = 0
let swing0 = 0
let point  = 0
let failed = 0
repeat $&npoint
  if failed = 0
    let fc = fstart + point*fstep
    alterparam fclk = $&fc
    reset
    let dt = 1/(50*fc)
    let tmax = 1.5n + 24/fc
    tran $&dt $&tmax 0 $&dt

    let ta = 1.5n
    let t_i1 = 0
    let t_i9 = 0
    let t_q1 = 0
    let t_q9 = 0
    meas tran t_i1 when v(i_p)=v(i_n) rise=1 td=$&ta
    meas tran t_i9 when v(i_p)=v(i_n) rise=9 td=$&ta
    meas tran t_q1 when v(q_p)=v(q_n) rise=1 td=$&ta
    meas tran t_q9 when v(q_p)=v(q_n) rise=9 td=$&ta
    meas tran i_hi max v(i_p) from=$&ta to=$&tmax
    meas tran i_lo min v(i_p) from=$&ta to=$&tmax
    meas tran wck_hi max v(wck_p) from=$&ta to=$&tmax
    meas tran wck_lo min v(wck_p) from=$&ta to=$&tmax
    meas tran rail avg v(vdd_clk) from=$&ta to=$&tmax
    let swing = i_hi - i_lo
    if point = 0
      let swing0 = swing
    end

    * Differential slope at the crossings of the 4.8 GHz point, from a
    * central difference of 5 ps on each side, averaged over four cycles.
    if point = 0
      let ts = ta + 8/fc
      let h = 5p
      foreach pair i q chk
        let dv = v({$pair}_p) - v({$pair}_n)
        let rise_sum = 0
        let fall_sum = 0
        let edge = 1
        repeat 4
          meas tran t_r when v({$pair}_p)=v({$pair}_n) rise=$&edge td=$&ts
          meas tran t_f when v({$pair}_p)=v({$pair}_n) fall=$&edge td=$&ts
          let t_a = t_r - h
          let t_b = t_r + h
          meas tran v_a find dv at=$&t_a
          meas tran v_b find dv at=$&t_b
          let rise_sum = rise_sum + (v_b - v_a)/(2*h)
          let t_a = t_f - h
          let t_b = t_f + h
          meas tran v_a find dv at=$&t_a
          meas tran v_b find dv at=$&t_b
          let fall_sum = fall_sum + (v_a - v_b)/(2*h)
          let edge = edge + 1
        end
        let slope_rise = rise_sum/4e9
        let slope_fall = fall_sum/4e9
        echo "slope_{$pair}_rise_mv_ps = $&slope_rise"
        echo "slope_{$pair}_fall_mv_ps = $&slope_fall"
      end
    end

    let ok = 0
    let ti = t_i9 - t_i1
    let tq = t_q9 - t_q1
    let tnom = 16/fc
    if t_i1 > 0
      if t_q1 > 0
        if abs(ti/tnom - 1) < 0.005
          if abs(tq/tnom - 1) < 0.005
            if swing > 0.5*swing0
              let ok = 1
            end
          end
        end
      end
    end

    let fc_ghz = fc/1e9
    let follows = 0
    if wck_hi > 0.9*rail
      if wck_lo < 0.1*rail
        let follows = 1
      end
    end
    echo "point $&fc_ghz GHz divides $&ok swing $&swing V wck_follows $&follows"
    if ok = 1
      let fmax = fc
    else
      let failed = 1
    end
    let point = point + 1
  end
end

let fmax_ghz = fmax/1e9
let swing0_v = swing0
echo "cml_swing_4g8_v = $&swing0_v"
let top_reached = 1 - failed
echo "top_reached = $&top_reached"
echo "fmax_ghz = $&fmax_ghz"
.endc

.end
