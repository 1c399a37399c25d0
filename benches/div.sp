* div bench : feedback and logic dividers in their core surroundings
* ---------------------------------------------------------------------------
* div.sp : divider ratios, delay and pushing on the vreg_clk rail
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
.param tstop = 32n
.param ltap  = 80
.csparam fvco  = {fvco}
.csparam fref  = {fref}
.csparam tstop = {tstop}

vvdd   vdd     0       {vdd}

* tank swing through the tank's own impedance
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
* Bias and the clock rail
* ---------------------------------------------------------------------------
xbias    vdd 0 ibias_cp nbias_cml pbias_vco vmid vtap_hi vtap_lo vpre vwin_lo
+        vwin_hi vgate vclk_ref bias
xvreg    vdd 0 vclk_ref vdd_clk vreg_clk

* bias outputs with their core loads estimated
xpl      pbias_vco pbias_vco vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
+        ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcp     cp_d ibias_cp 0 0 sky130_fd_pr__nfet_01v8
+        w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vicp     cp_d    0       0.9
cw_nbias nbias_cml 0 10f
cw_vclk  vclk_ref  0 10f

* ---------------------------------------------------------------------------
* Quadrature divider and the four buffers on vdd_clk
* ---------------------------------------------------------------------------
xdiv     vdd 0 nbias_cml tank_p tank_n i_p i_n q_p q_n cml_div2
xwck     vdd_clk 0 i_p i_n wck_p wck_n cml2cmos
xdqs     vdd_clk 0 q_p q_n dqs_p dqs_n cml2cmos
xfbbuf   vdd_clk 0 i_p i_n fbclk fbclk_n cml2cmos
xqdummy  vdd_clk 0 q_p q_n qdum_p qdum_n cml2cmos

* PHY inputs and the dummy loads of the core
cl_wck_p wck_p 0 50f
cl_wck_n wck_n 0 50f
cl_dqs_p dqs_p 0 50f
cl_dqs_n dqs_n 0 50f
xcfbn    fbclk_n 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcfbp    fbclk   0 sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
xcqp     qdum_p  0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcqn     qdum_n  0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
cw_fbclk fbclk 0 6f

* The latches start balanced and would stay so in simulation without a kick.
ikick    i_n     0       pwl(0 0 10p 100u 60p 100u 70p 0)

* ---------------------------------------------------------------------------
* Dividers, reference receiver and the PFD they drive
* ---------------------------------------------------------------------------
* the dividers draw their rail current through an ammeter
vidiv    vdd_clk vclk_div 0
xdiv12   vclk_div 0 fbclk fb_div12 tspc_div12
xrdiv2   vclk_div 0 ref_log ref_div2 tspc_div2
xfdiv2   vclk_div 0 fb_log fb_div2 tspc_div2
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
cw_ref_div2 ref_div2 0 10f
cw_fb_div2  fb_div2  0 10f

* pump switch gates and wire (estimate)
cl_up    up    0 15f
cl_upb   upb   0 15f
cl_dn    dn    0 15f
cl_dnb   dnb   0 15f

* logic clock inputs (estimate)
cl_rdiv  ref_div2 0 2f
cl_fdiv  fb_div2  0 2f

* ---------------------------------------------------------------------------
* Margin copy of the divider on a rail at least 100 mV lower
* ---------------------------------------------------------------------------
* A second bias and vreg_clk, the follower fed from a tap of its own
* vclk_ref, make the lower rail for a second tspc_div12 and ref_buf.
* vclk_ref is too weak to carry the tap and a second follower. The second
* feedback buffer stays on vdd_clk, so its clock swings above the divider's
* rail by the margin.
xbias_l  vdd 0 ibias_l nbias_l pbias_l vmid_l vtap_hi_l vtap_lo_l vpre_l vwin_lo_l
+        vwin_hi_l vgate_l vclk_ref_l bias
xrlow1   vclk_ref_l vclk_low 0 sky130_fd_pr__res_high_po w=0.69 l={ltap}
xrlow2   vclk_low   0        0 sky130_fd_pr__res_high_po w=0.69 l=1000
xvreg_l  vdd 0 vclk_low vdd_clk_low vreg_clk
xfbbuf_l vdd_clk 0 i_p i_n fbclk_low fbclk_n_low cml2cmos
xcfbn_l  fbclk_n_low 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcfbp_l  fbclk_low   0 sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
cw_fbc_l fbclk_low 0 6f
xdiv12_l vdd_clk_low 0 fbclk_low fb_low tspc_div12
xfbrbf_l vdd_clk_low 0 fb_low fb_low_buf ref_buf
cw_fb_l  fb_low 0 4f
cw_fbb_l fb_low_buf 0 30f
xrefb_l  vdd_clk_low 0 ref_in ref_low ref_buf
cw_ref_l ref_low 0 30f

* The operating point at ss and 125 C with low passives needs these
* starting values. Without them gmin and source stepping both failed.
.nodeset v(vdd_clk)=1.35 v(vdd_clk_low)=1.2 v(vclk_ref)=1.5 v(vclk_ref_l)=1.5
+        v(vclk_low)=1.4

.options method=trap

.control
set num_threads=1
let tin = 2/fvco
let dt = 1/(50*fvco)
tran $&dt $&tstop 0 $&dt

let ta = 6n
let tb = tstop - 1n
meas tran rail avg v(vdd_clk) from=$&ta to=$&tb
meas tran rail_low avg v(vdd_clk_low) from=$&ta to=$&tb
let thr = rail/2
let thr_low = rail_low/2
let rail_margin_mv = (rail - rail_low)*1e3
echo "vdd_clk_v = $&rail"
echo "vdd_clk_low_v = $&rail_low"
echo "rail_margin_mv = $&rail_margin_mv"

* ---------------------------------------------------------------------------
* Input periods counted between successive fb edges, on both rails
* ---------------------------------------------------------------------------
let copy = 0
repeat 2
  let tout = ta
  repeat 3
    let t_out1 = 0
    let t_out2 = 0
    if copy = 0
      meas tran t_out1 when v(fb)=$&thr rise=1 td=$&tout
      let tnext = t_out1 + 10p
      meas tran t_out2 when v(fb)=$&thr rise=1 td=$&tnext
    else
      meas tran t_out1 when v(fb_low)=$&thr_low rise=1 td=$&tout
      let tnext = t_out1 + 10p
      meas tran t_out2 when v(fb_low)=$&thr_low rise=1 td=$&tnext
    end
    let count = 0
    let tcur = t_out1
    repeat 30
      let t_in = 0
      if copy = 0
        meas tran t_in when v(fbclk)=$&thr rise=1 td=$&tcur
      else
        meas tran t_in when v(fbclk_low)=$&thr rise=1 td=$&tcur
      end
      if t_in <= tcur
        echo "fbclk edge missing after $&tcur s"
        break
      end
      if t_in > t_out2
        break
      end
      let count = count + 1
      let tcur = t_in + 10p
    end
    if copy = 0
      echo "div12_ratio = $&count"
    else
      echo "div12_ratio_low = $&count"
    end
    let tout = t_out2 - 10p
  end
  let copy = copy + 1
end

* ---------------------------------------------------------------------------
* Logic clock dividers: input edges in one output period
* ---------------------------------------------------------------------------
let t_div1 = 0
let t_div2 = 0
meas tran t_div1 when v(fb_div2)=$&thr rise=1 td=$&ta
let tnext = t_div1 + 10p
meas tran t_div2 when v(fb_div2)=$&thr rise=1 td=$&tnext
let t_in1 = 0
let t_in2 = 0
let t_in3 = 0
meas tran t_in1 when v(fb_log)=$&thr rise=1 td=$&t_div1
let tnext = t_in1 + 10p
meas tran t_in2 when v(fb_log)=$&thr rise=1 td=$&tnext
let tnext = t_in2 + 10p
meas tran t_in3 when v(fb_log)=$&thr rise=1 td=$&tnext
let fb_div2_ratio = 0
if t_in1 < t_div2
  let fb_div2_ratio = fb_div2_ratio + 1
  if t_in2 < t_div2
    let fb_div2_ratio = fb_div2_ratio + 1
    if t_in3 < t_div2
      let fb_div2_ratio = fb_div2_ratio + 1
    end
  end
end
echo "fb_div2_ratio = $&fb_div2_ratio"

let tr = 2n
let t_div1 = 0
let t_div2 = 0
meas tran t_div1 when v(ref_div2)=$&thr rise=1 td=$&tr
let tnext = t_div1 + 10p
meas tran t_div2 when v(ref_div2)=$&thr rise=1 td=$&tnext
let t_in1 = 0
let t_in2 = 0
let t_in3 = 0
meas tran t_in1 when v(ref_log)=$&thr rise=1 td=$&t_div1
let tnext = t_in1 + 10p
meas tran t_in2 when v(ref_log)=$&thr rise=1 td=$&tnext
let tnext = t_in2 + 10p
meas tran t_in3 when v(ref_log)=$&thr rise=1 td=$&tnext
let ref_div2_ratio = 0
if t_in1 < t_div2
  let ref_div2_ratio = ref_div2_ratio + 1
  if t_in2 < t_div2
    let ref_div2_ratio = ref_div2_ratio + 1
    if t_in3 < t_div2
      let ref_div2_ratio = ref_div2_ratio + 1
    end
  end
end
echo "ref_div2_ratio = $&ref_div2_ratio"

* ---------------------------------------------------------------------------
* Delay and pushing
* ---------------------------------------------------------------------------
* The divider output is timed from the fbclk edge before it, so
* div12_delay_ps is the delay modulo one fbclk period (417 ps). The ref_buf
* pushing appears on both PFD pins and cancels. The two copies count from their own
* power-up states, so their fb edges are compared modulo one fbclk period.
let tf = 12n
let t_fb = 0
let t_clk = 0
meas tran t_fb when v(fb_div12)=$&thr rise=1 td=$&tf
let tback = t_fb - tin
meas tran t_clk when v(fbclk)=$&thr rise=1 td=$&tback
let div12_delay_ps = (t_fb - t_clk)*1e12
echo "div12_delay_ps = $&div12_delay_ps"

let t_fb_low = 0
meas tran t_fb_low when v(fb_low)=$&thr_low rise=1 td=$&t_fb
let shift = t_fb_low - t_fb
let shift = shift - tin*floor(shift/tin + 0.5)
let div12_ps_per_v = shift/(rail - rail_low)*1e12
echo "div12_ps_per_v = $&div12_ps_per_v"

let t_pad = 0
let t_ref = 0
let t_ref_low = 0
meas tran t_pad when v(ref_in)=$&thr rise=1 td=$&tf
meas tran t_ref when v(ref)=$&thr rise=1 td=$&t_pad
meas tran t_ref_low when v(ref_low)=$&thr_low rise=1 td=$&t_pad
let ref_buf_delay_ps = (t_ref - t_pad)*1e12
let ref_buf_ps_per_v = (t_ref_low - t_ref)/(rail - rail_low)*1e12
echo "ref_buf_delay_ps = $&ref_buf_delay_ps"
echo "ref_buf_ps_per_v = $&ref_buf_ps_per_v"

* ---------------------------------------------------------------------------
* Supply current of the three dividers
* ---------------------------------------------------------------------------
let tc = 10n
let td = tc + 10n
meas tran div_supply avg i(vidiv) from=$&tc to=$&td
let div_ma = div_supply*1e3
echo "div_ma = $&div_ma"
.endc

.end
