* pfd bench : PFD gain, dead zone, reset pulse, enable and ref_buf delay
* ---------------------------------------------------------------------------
* pfd.sp : PFD and reference buffer bench
* ---------------------------------------------------------------------------

.include ../spice/ref_buf.sp
.include ../spice/pfd.sp
.include ../spice/bias.sp
.include ../spice/vreg_clk.sp
.include ../spice/cp_prop.sp
.include ../spice/cp_int.sp
.include ../spice/tspc_div2.sp

* ---------------------------------------------------------------------------
* Supplies and timing
* ---------------------------------------------------------------------------
.param vclk   = {0.7*vdd + 0.14}
.param dvclk  = 20m
.param per    = 5n
.param half   = 2.5n
.param tedge  = 50p
.param t0     = 1n
.csparam vclk  = {vclk}
.csparam dvclk = {dvclk}
.csparam per   = {per}
.csparam t0    = {t0}
.csparam vhalf = {vdd/2}
.csparam vprobe_half = {vclk/2}

vvdd   vdd     0      {vdd}
xbias  vdd 0 ibias_cp nbias_cml pbias_vco vmid vtap_hi vtap_lo vpre vwin_lo
+      vwin_hi vgate vclk_ref bias
xvreg  vdd 0 vclk_ref vdd_clk vreg_clk

* about 6 mA of clock buffers and dividers on vdd_clk, CML and VCO tail diodes
rclk   vdd_clk 0      230
xmnb   nbias_cml nbias_cml 0 0 sky130_fd_pr__nfet_01v8_lvt
+      w=10 l=0.5 nf=2 ad=2.175 as=2.175 pd=16.35 ps=16.35
xmpb   pbias_vco pbias_vco vdd vdd sky130_fd_pr__pfet_01v8
+      w=20 l=0.5 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45

* ammeters on the PFD and reference buffer rails
vsup   vdd_clk vdd_pfd 0
vsupb  vdd_clk vdd_buf 0
vsupf  vdd_clk vdd_fbb 0

* A separate ref_buf on its own rail, stepped by 20 mV while en is low, gives
* the delay pushing coefficient. It drives only a tspc_div2 load.
vprobe vdd_prb 0      pwl(0 {vclk} {t0+8.5*per} {vclk} {t0+8.5*per+100p} {vclk+dvclk})
xprobe vdd_prb 0      refin ref_probe ref_buf
cprobe ref_probe 0    13f

* ---------------------------------------------------------------------------
* Reference and feedback drive
* ---------------------------------------------------------------------------
* Feedback goes through its own ref_buf so the edge offsets set at the
* sources arrive unchanged at the PFD pins.
vref   refs    0      pulse(0 {vdd} {t0} {tedge} {tedge} {half-tedge} {per})
rref   refs    refin  50
xrbuf  vdd_buf 0      refin ref ref_buf

.param e2 = {t0 + 2*per - 200p}
.param e3 = {t0 + 3*per - 50p}
.param e4 = {t0 + 4*per - 10p}
.param e5 = {t0 + 5*per}
.param e6 = {t0 + 6*per + 10p}
.param e7 = {t0 + 7*per + 50p}
.param e8 = {t0 + 8*per + 200p}
.param e9 = {t0 + 9*per + 200p}
.param e10 = {t0 + 10*per + 200p}
vfb    fbs     0      pwl(0 0
+ {t0}          0 {t0+tedge}          {vdd} {t0+half}          {vdd} {t0+half+tedge}          0
+ {t0+per}      0 {t0+per+tedge}      {vdd} {t0+per+half}      {vdd} {t0+per+half+tedge}      0
+ {e2}          0 {e2+tedge}          {vdd} {e2+half}          {vdd} {e2+half+tedge}          0
+ {e3}          0 {e3+tedge}          {vdd} {e3+half}          {vdd} {e3+half+tedge}          0
+ {e4}          0 {e4+tedge}          {vdd} {e4+half}          {vdd} {e4+half+tedge}          0
+ {e5}          0 {e5+tedge}          {vdd} {e5+half}          {vdd} {e5+half+tedge}          0
+ {e6}          0 {e6+tedge}          {vdd} {e6+half}          {vdd} {e6+half+tedge}          0
+ {e7}          0 {e7+tedge}          {vdd} {e7+half}          {vdd} {e7+half+tedge}          0
+ {e8}          0 {e8+tedge}          {vdd} {e8+half}          {vdd} {e8+half+tedge}          0
+ {e9}          0 {e9+tedge}          {vdd} {e9+half}          {vdd} {e9+half+tedge}          0
+ {e10}         0 {e10+tedge}         {vdd} {e10+half}         {vdd} {e10+half+tedge}         0)
rfb    fbs     fbin   50
xfbuf  vdd_fbb 0      fbin fb ref_buf

* enable falls before the last two cycles
ven    ens     0      pwl(0 {vdd} {t0+8.5*per} {vdd} {t0+8.5*per+tedge} 0)
ren    ens     en     1k

* ---------------------------------------------------------------------------
* Device under test and loads
* ---------------------------------------------------------------------------
xdut   vdd_pfd 0      ref fb en up upb dn dnb pfd

* the logic-clock dividers behind their own buffers, and wire on ref and fb
xrdbuf vdd_clk 0      ref ref_log ref_buf
xfdbuf vdd_clk 0      fb fb_log ref_buf
xrdiv2 vdd_clk 0      ref_log ref_div2 tspc_div2
xfdiv2 vdd_clk 0      fb_log fb_div2 tspc_div2
cref   ref     0      10f
cfb    fb      0      10f
crlog  ref_log 0      4f
cflog  fb_log  0      4f
crdiv2 ref_div2 0     20f
cfdiv2 fb_div2 0      20f

* both pumps at trim code 18 with their outputs held, and wire
rhi    hi      vdd    1k
rlo    lo      0      1k
xcpp   vdd 0 up upb dn dnb hi lo lo hi lo lo lo ibias_cp vmid vtap_hi vtap_lo vp cp_prop
xcpi   vdd 0 up upb dn dnb hi lo lo hi lo lo lo ibias_cp vpre vi cp_int
vp     vp      0      0.9
vi     vi      0      0.9
cup    up      0      6f
cupb   upb     0      6f
cdn    dn      0      6f
cdnb   dnb     0      6f

.tran 1p {t0 + 11*per} 0 5p

.control
set num_threads=1
run
meas tran vdd_clk_v avg v(vdd_clk) from=$&t0 to=$&per
let vclk_half = vdd_clk_v/2

* ---------------------------------------------------------------------------
* Up minus dn pulse width over the offset sweep
* ---------------------------------------------------------------------------
let k = 2
foreach name m200 m50 m10 0 p10 p50 p200
  let tw = t0 + k*per - 1n
  meas tran up_width trig v(up) val=$&vclk_half rise=1 td=$&tw targ v(up) val=$&vclk_half fall=1 td=$&tw
  meas tran dn_width trig v(dn) val=$&vclk_half rise=1 td=$&tw targ v(dn) val=$&vclk_half fall=1 td=$&tw
  let diff = (up_width - dn_width)*1e12
  echo "up_minus_dn_ps_$name = $&diff"
  if k = 5
    let reset_ps = up_width*1e12
  end
  let k = k + 1
  * a failed meas keeps its old value, so each result is removed once used
  unlet up_width dn_width
end
echo "reset_ps = $&reset_ps"

* ---------------------------------------------------------------------------
* Complementary outputs
* ---------------------------------------------------------------------------
let tw = t0 + 8*per - 1n
meas tran up_rise when v(up)=$&vclk_half rise=1 td=$&tw
meas tran upb_fall when v(upb)=$&vclk_half fall=1 td=$&tw
meas tran dn_rise when v(dn)=$&vclk_half rise=1 td=$&tw
meas tran dnb_fall when v(dnb)=$&vclk_half fall=1 td=$&tw
let up_skew_ps = (upb_fall - up_rise)*1e12
let dn_skew_ps = (dnb_fall - dn_rise)*1e12
echo "up_skew_ps = $&up_skew_ps"
echo "dn_skew_ps = $&dn_skew_ps"

* ---------------------------------------------------------------------------
* Enable low
* ---------------------------------------------------------------------------
let tw = t0 + 9*per - 1n
let tend = t0 + 11*per
meas tran up_peak max v(up) from=$&tw to=$&tend
meas tran dn_peak max v(dn) from=$&tw to=$&tend
let outputs_when_disabled = 0
if up_peak > vclk_half
  let outputs_when_disabled = outputs_when_disabled + 1
end
if dn_peak > vclk_half
  let outputs_when_disabled = outputs_when_disabled + 1
end
echo "outputs_when_disabled = $&outputs_when_disabled"

* ---------------------------------------------------------------------------
* Reference buffer delay, pushing and supply current
* ---------------------------------------------------------------------------
let tw = t0 + 5*per - 1n
meas tran buf_in when v(refin)=$&vhalf rise=1 td=$&tw
meas tran buf_out when v(ref_probe)=$&vprobe_half rise=1 td=$&tw
let refbuf_ps = (buf_out - buf_in)*1e12
echo "refbuf_ps = $&refbuf_ps"
unlet buf_in buf_out
let tw = t0 + 10*per - 1n
meas tran buf_in when v(refin)=$&vhalf rise=1 td=$&tw
meas tran buf_out when v(ref_probe)=$&vprobe_half rise=1 td=$&tw
let refbuf_step_ps = (buf_out - buf_in)*1e12
let refbuf_ps_per_v = (refbuf_ps - refbuf_step_ps)/dvclk
echo "refbuf_ps_per_v = $&refbuf_ps_per_v"

let tw = t0 + 2*per
let tend = t0 + 8*per
meas tran clk_current avg i(vsup) from=$&tw to=$&tend
let pfd_ma = clk_current*1e3
echo "pfd_ma = $&pfd_ma"
meas tran buf_current avg i(vsupb) from=$&tw to=$&tend
let refbuf_ma = buf_current*1e3
echo "refbuf_ma = $&refbuf_ma"
.endc
.end
