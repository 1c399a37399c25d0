* div bench : TSPC feedback and logic dividers, ratio, delay and pushing
* ---------------------------------------------------------------------------
* div.sp : divider bench
* ---------------------------------------------------------------------------

.include ../spice/tspc_div12.sp
.include ../spice/tspc_div2.sp

* ---------------------------------------------------------------------------
* Supplies and timing
* ---------------------------------------------------------------------------
* The divider rail ramps up from zero with the clock running, which covers the
* power-up start, and steps by 20 mV at tstep for the pushing figure.
.param vclk  = {0.7*vdd + 0.14}
.param dvclk = 20m
.param tin   = {1/2.4g}
.param tref  = 5n
.param tedge = 30p
.param tstep = 28n
.param tstop = 48n
.csparam vclk  = {vclk}
.csparam dvclk = {dvclk}
.csparam tin   = {tin}
.csparam tref  = {tref}
.csparam tstep = {tstep}
.csparam tstop = {tstop}

vsup   vdd_clk 0      pwl(0 0 1n {vclk} {tstep} {vclk} {tstep+100p} {vclk+dvclk})

* ---------------------------------------------------------------------------
* Clock drive
* ---------------------------------------------------------------------------
vfbclk fbs     0      pulse(0 {vclk} 0.2n {tedge} {tedge} {tin/2-tedge} {tin})
rfbclk fbs     fbclk  50
vref   refs    0      pulse(0 {vclk} 0.2n {tedge} {tedge} {tref/2-tedge} {tref})
rref   refs    ref    50

* ---------------------------------------------------------------------------
* Dividers under test and loads
* ---------------------------------------------------------------------------
xdiv12 vdd_clk 0      fbclk fb       tspc_div12
xfdiv2 vdd_clk 0      fb    fb_div2  tspc_div2
xrdiv2 vdd_clk 0      ref   ref_div2 tspc_div2

* PFD fb input (estimate) and wire
cfb    fb       0     16f
* logic clock input (estimate) and wire
cfdiv  fb_div2  0     12f
crdiv  ref_div2 0     12f

.tran 1p {tstop} 0 2p

.control
set num_threads=1
run
let vmid = vclk/2

* ---------------------------------------------------------------------------
* Division ratios
* ---------------------------------------------------------------------------
let tw = 5n
meas tran fb_first when v(fb)=$&vmid rise=1 td=$&tw
meas tran fb_last when v(fb)=$&vmid rise=3 td=$&tw
let fb_period = (fb_last - fb_first)/2
let div12_ratio = fb_period/tin
echo "div12_ratio = $&div12_ratio"
meas tran fbdiv_first when v(fb_div2)=$&vmid rise=1 td=$&tw
meas tran fbdiv_last when v(fb_div2)=$&vmid rise=2 td=$&tw
let div2_ratio = (fbdiv_last - fbdiv_first)/fb_period
echo "div2_ratio = $&div2_ratio"
let tw = 8n
meas tran refdiv_first when v(ref_div2)=$&vmid rise=1 td=$&tw
meas tran refdiv_last when v(ref_div2)=$&vmid rise=2 td=$&tw
let ref_div2_ratio = (refdiv_last - refdiv_first)/tref
echo "ref_div2_ratio = $&ref_div2_ratio"

* ---------------------------------------------------------------------------
* Delay before and after the supply step
* ---------------------------------------------------------------------------
* Each stage is traced back to the clock edge that caused its output edge,
* because the whole /12 delay can exceed one input period.
let before = 0
let index = 0
foreach start 12n 34n
  let tw = $start
  meas tran edge_out when v(fb)=$&vmid rise=1 td=$&tw
  let tw = edge_out - 3.2*tin
  meas tran edge_q2 when v(xdiv12.q2)=$&vmid rise=1 td=$&tw
  let tw = edge_q2 - 1.6*tin
  meas tran edge_q1 when v(xdiv12.q1)=$&vmid rise=1 td=$&tw
  let tw = edge_q1 - 0.8*tin
  meas tran edge_in when v(fbclk)=$&vmid rise=1 td=$&tw
  let delay = (edge_out - edge_in)*1e12
  if index = 0
    let before = delay
    echo "div12_delay_ps = $&delay"
  else
    let div12_ps_per_v = (before - delay)/(dvclk)
    echo "div12_delay_step_ps = $&delay"
    echo "div12_ps_per_v = $&div12_ps_per_v"
  end
  let index = index + 1
end

let tw = 12n
meas tran div2_out when v(fb_div2)=$&vmid rise=1 td=$&tw
let tw = div2_out - 0.4*tref
meas tran div2_in when v(fb)=$&vmid rise=1 td=$&tw
let div2_delay_ps = (div2_out - div2_in)*1e12
echo "div2_delay_ps = $&div2_delay_ps"

* ---------------------------------------------------------------------------
* Supply current of the /12 and both /2
* ---------------------------------------------------------------------------
let tw = 2*tref
let tend = tw + 2*tref
meas tran rail_current avg i(vsup) from=$&tw to=$&tend
let div_ma = -rail_current*1e3
echo "div_ma = $&div_ma"
.endc
.end
