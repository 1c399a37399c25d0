* cml bench : quadrature divider and CML-to-CMOS buffers from a tank-like clock

.include ../spice/bias.sp
.include ../spice/cml_div2.sp
.include ../spice/cml2cmos.sp

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------
.param fclk   = 4.8e9
.param vclk   = {vdd*1.4/1.8}
.param tstep  = 7n

vvdd   vdd     0       {vdd}
vcml   vdd     vdd_cml 0
vclk   vdd_clk 0       pwl(0 {vclk} {tstep} {vclk} {tstep+20p} {vclk+0.02})

vsrc_p src_p   0       sin(0.75  0.5 {fclk})
vsrc_n src_n   0       sin(0.75 -0.5 {fclk})
rsrc_p src_p   clk_p   25
rsrc_n src_n   clk_n   25

* ---------------------------------------------------------------------------
* Bias block and its other loads
* ---------------------------------------------------------------------------
xbias  vdd 0 ibias_cp nbias_cml pbias_vco vmid vtap_hi vtap_lo vpre vwin_lo
+      vwin_hi vgate vclk_ref bias
xpl    pbias_vco pbias_vco vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
+      ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_nbias nbias_cml 0 10f

* ---------------------------------------------------------------------------
* Divider and four buffers, as in the core
* ---------------------------------------------------------------------------
xdiv   vdd_cml 0 nbias_cml clk_p clk_n i_p i_n q_p q_n cml_div2
xwck   vdd_clk 0 i_p i_n wck_p wck_n cml2cmos
xdqs   vdd_clk 0 q_p q_n dqs_p dqs_n cml2cmos
xfbbuf vdd_clk 0 i_p i_n fb_p  fb_n  cml2cmos
xqdum  vdd_clk 0 q_p q_n qd_p  qd_n  cml2cmos

cw_i_p i_p 0 12f
cw_i_n i_n 0 12f
cw_q_p q_p 0 12f
cw_q_n q_n 0 12f
cl_wck_p wck_p 0 50f
cl_wck_n wck_n 0 50f
cl_dqs_p dqs_p 0 50f
cl_dqs_n dqs_n 0 50f
cl_fb_p  fb_p  0 50f
cl_fb_n  fb_n  0 50f
cl_qd_p  qd_p  0 50f
cl_qd_n  qd_n  0 50f

.ic v(i_p)=1.6 v(i_n)=1.4

.options method=trap
.control
set num_threads=1
set noaskquit

* ---------------------------------------------------------------------------
* One run per clock frequency, the supply step in the first only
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
  let tmax = 12n
  if run > 0
    let tmax = 7n
  end
  let dt = 1/(50*fc)
  tran $&dt $&tmax 0 $&dt

  * rail and window
  meas tran vck avg v(vdd_clk) from=4n to=7n
  let thr = vck/2
  let tout = 2/fc
  let ta = 4n
  let tb = 7n

  * frequency of the I output
  meas tran ti0 when v(i_p)=v(i_n) rise=1 td=$&ta
  meas tran ti4 when v(i_p)=v(i_n) rise=5 td=$&ta
  let ifreq = 4/(ti4 - ti0)

  * CMOS crossings, quadrature and duty
  meas tran tw0 when v(wck_p)=$&thr rise=1 td=$&ta
  meas tran tw1 when v(wck_p)=$&thr fall=1 td=$&tw0
  meas tran tw2 when v(wck_p)=$&thr rise=1 td=$&tw1
  meas tran tq0 when v(dqs_p)=$&thr rise=1 td=$&tw0
  let period = tw2 - tw0
  let quad = (tq0 - tw0)/period*360 - 90
  let duty = (tw1 - tw0)/period*100
  meas tran wmax max v(wck_p) from=$&ta to=$&tb
  meas tran wmin min v(wck_p) from=$&ta to=$&tb

  * CML swing and supply currents
  meas tran imax max v(i_p) from=$&ta to=$&tb
  meas tran imin min v(i_p) from=$&ta to=$&tb
  meas tran icml avg i(vcml) from=$&ta to=$&tb
  meas tran ibuf avg i(vclk) from=$&ta to=$&tb
  let swing = imax - imin
  let cml_ma_v = icml*1000
  let buf_ma_v = -ibuf*1000

  let ok = 0
  if abs(ifreq/(fc/2) - 1) < 0.005
    if wmax > 0.9*vck
      if wmin < 0.1*vck
        let ok = 1
      end
    end
  end
  let ifreq_ghz = ifreq/1e9

  if run = 0
    * delay from the CML crossing to the CMOS edge, before and after the step
    meas tran tc1 when v(i_p)=v(i_n) rise=1 td=5n
    meas tran to1 when v(wck_p)=$&thr rise=1 td=$&tc1
    let thr2 = thr + 0.01
    meas tran tc2 when v(i_p)=v(i_n) rise=1 td=11n
    meas tran to2 when v(wck_p)=$&thr2 rise=1 td=$&tc2
    let pspv = ((to2 - tc2) - (to1 - tc1))/0.02*1e12
    echo "div_ok = $&ok"
    echo "i_freq_ghz = $&ifreq_ghz"
    echo "quad_err_deg = $&quad"
    echo "duty_pct = $&duty"
    echo "cml_swing_v = $&swing"
    echo "cml_ma = $&cml_ma_v"
    echo "buf_ma = $&buf_ma_v"
    echo "buf_ps_per_v = $&pspv"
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
