* cml bench : quadrature divider and CML-to-CMOS buffers from a tank-like clock

.include ../spice/bias.sp
.include ../spice/vreg_clk.sp
.include ../spice/cml_div2.sp
.include ../spice/cml2cmos.sp

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------
* vdd steps by 20 mV at tstep for the output path pushing, which is
* referred to vdd through the vreg_clk rail as the budget is.
.param fclk   = 4.8e9
.param tstep  = 10n

vvdd   vdd     0       pwl(0 {vdd} {tstep} {vdd} {tstep+20p} {vdd+0.02})
vcml   vdd     vdd_cml 0
vibuf  vdd_clk vclk_buf 0

vsrc_p src_p   0       sin(0.75  0.5 {fclk})
vsrc_n src_n   0       sin(0.75 -0.5 {fclk})
rsrc_p src_p   clk_p   25
rsrc_n src_n   clk_n   25

* ---------------------------------------------------------------------------
* Bias block and its other loads
* ---------------------------------------------------------------------------
xbias    vdd 0 ibias_cp nbias_cml pbias_vco vmid vtap_hi vtap_lo vpre vwin_lo
+        vwin_hi vgate vclk_ref bias
xpl      pbias_vco pbias_vco vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
+        ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_nbias nbias_cml 0 10f
cw_vclk  vclk_ref  0 10f

* clock rail, with the pfd, ref_buf and divider load as its average current
xvreg    vdd 0 vclk_ref vdd_clk vreg_clk
iother   vdd_clk 0 0.4m

* ---------------------------------------------------------------------------
* Divider and four buffers, as in the core
* ---------------------------------------------------------------------------
xdiv     vdd_cml 0 nbias_cml clk_p clk_n i_p i_n q_p q_n cml_div2
xwck     vclk_buf 0 i_p i_n wck_p wck_n cml2cmos
xdqs     vclk_buf 0 q_p q_n dqs_p dqs_n cml2cmos
xfbbuf   vclk_buf 0 i_p i_n fb_p  fb_n  cml2cmos
xqdum    vclk_buf 0 q_p q_n qd_p  qd_n  cml2cmos

cl_wck_p wck_p 0 50f
cl_wck_n wck_n 0 50f
cl_dqs_p dqs_p 0 50f
cl_dqs_n dqs_n 0 50f
cl_fb_p  fb_p  0 50f
cl_fb_n  fb_n  0 50f
cl_qd_p  qd_p  0 50f
cl_qd_n  qd_n  0 50f

* The latches start balanced and would stay so in simulation without a kick.
ikick    i_n     0       pwl(0 0 10p 100u 60p 100u 70p 0)

.options method=trap
.control
set num_threads=1

* ---------------------------------------------------------------------------
* One run per clock frequency, the vdd_clk step in the first only
* ---------------------------------------------------------------------------
let flist = vector(3)
let flist[0] = 4.8e9
let flist[1] = 4.4e9
let flist[2] = 5.2e9
let run = 0
repeat 3
  let fc = flist[run]
  alterparam fclk = $&fc
  reset
  let tmax = 14.5n
  if run > 0
    let tmax = 9n
  end
  let dt = 1/(50*fc)
  tran $&dt $&tmax 0 $&dt

  * settled window before the step
  let ta = 5n
  let tb = 9n
  meas tran vdd_clk_v avg v(vdd_clk) from=$&ta to=$&tb
  let thr = vdd_clk_v/2

  * I output frequency over eight cycles
  meas tran t_i_first when v(i_p)=v(i_n) rise=1 td=$&ta
  meas tran t_i_ninth when v(i_p)=v(i_n) rise=9 td=$&ta
  let ifreq = 8/(t_i_ninth - t_i_first)
  let period = 1/ifreq

  * quadrature and duty averaged over four cycles of the CMOS outputs
  let quadsum = 0
  let dutysum = 0
  let tcur = ta
  repeat 4
    let t_wck_rise = 0
    let t_wck_fall = 0
    let t_dqs_rise = 0
    meas tran t_wck_rise when v(wck_p)=$&thr rise=1 td=$&tcur
    meas tran t_wck_fall when v(wck_p)=$&thr fall=1 td=$&t_wck_rise
    meas tran t_dqs_rise when v(dqs_p)=$&thr rise=1 td=$&t_wck_rise
    let quadsum = quadsum + (t_dqs_rise - t_wck_rise)/period*360 - 90
    let dutysum = dutysum + (t_wck_fall - t_wck_rise)/period*100
    let tcur = t_wck_rise + period/2
  end
  let quad = quadsum/4
  let duty = dutysum/4
  meas tran wck_max_v max v(wck_p) from=$&ta to=$&tb
  meas tran wck_min_v min v(wck_p) from=$&ta to=$&tb

  * CML swing and supply currents
  meas tran i_max_v max v(i_p) from=$&ta to=$&tb
  meas tran i_min_v min v(i_p) from=$&ta to=$&tb
  meas tran cml_supply_a avg i(vcml) from=$&ta to=$&tb
  meas tran buf_supply_a avg i(vibuf) from=$&ta to=$&tb
  let swing = i_max_v - i_min_v
  let cml_ma_v = cml_supply_a*1000
  let buf_ma_v = buf_supply_a*1000

  let ok = 0
  if abs(ifreq/(fc/2) - 1) < 0.001
    if wck_max_v > 0.9*vdd_clk_v
      if wck_min_v < 0.1*vdd_clk_v
        let ok = 1
      end
    end
  end
  let ifreq_ghz = ifreq/1e9

  if run = 0
    * tank crossing to wck_p delay before and after the vdd step, four
    * cycles each, at the rail's own mid level on each side
    meas tran vdd_clk_after avg v(vdd_clk) from=12n to=14n
    let thr2 = vdd_clk_after/2
    let dsum1 = 0
    let dsum2 = 0
    let tcur = 6n
    repeat 4
      let t_tank = 0
      let t_wck_edge = 0
      meas tran t_wck_edge when v(wck_p)=$&thr rise=1 td=$&tcur
      let tback = t_wck_edge - 1/fc
      meas tran t_tank when v(clk_p)=v(clk_n) rise=1 td=$&tback
      let dsum1 = dsum1 + t_wck_edge - t_tank
      let tcur = t_wck_edge + period/4
    end
    let tcur = 12n
    repeat 4
      let t_tank = 0
      let t_wck_edge = 0
      meas tran t_wck_edge when v(wck_p)=$&thr2 rise=1 td=$&tcur
      let tback = t_wck_edge - 1/fc
      meas tran t_tank when v(clk_p)=v(clk_n) rise=1 td=$&tback
      let dsum2 = dsum2 + t_wck_edge - t_tank
      let tcur = t_wck_edge + period/4
    end
    let pspv = (dsum2 - dsum1)/4/0.02*1e12
    echo "div_ok = $&ok"
    echo "i_freq_ghz = $&ifreq_ghz"
    echo "quad_err_deg = $&quad"
    echo "duty_pct = $&duty"
    echo "cml_swing_v = $&swing"
    echo "cml_ma = $&cml_ma_v"
    echo "buf_ma = $&buf_ma_v"
    echo "out_ps_per_v_vdd = $&pspv"
    echo "vdd_clk_v = $&vdd_clk_v"
  end
  if run = 1
    echo "div_ok_4g4 = $&ok"
    echo "i_freq_ghz_4g4 = $&ifreq_ghz"
    echo "quad_err_deg_4g4 = $&quad"
    echo "duty_pct_4g4 = $&duty"
  end
  if run = 2
    echo "div_ok_5g2 = $&ok"
    echo "i_freq_ghz_5g2 = $&ifreq_ghz"
    echo "quad_err_deg_5g2 = $&quad"
    echo "duty_pct_5g2 = $&duty"
  end
  let run = run + 1
end
.endc

.end
