* cp_offset bench : integral pump static offset behind the real PFD
* ---------------------------------------------------------------------------
* cp_offset.sp : static offset of cp_int over vctl_i and trim code
* ---------------------------------------------------------------------------

.include ../spice/cp_prop.sp
.include ../spice/cp_int.sp
.include ../spice/bias.sp
.include ../spice/vreg_clk.sp
.include ../spice/ref_buf.sp
.include ../spice/pfd.sp
.include ../spice/tspc_div2.sp

.options method=trap klu
.csparam vsup = {vdd}

* ---------------------------------------------------------------------------
* One PFD and pump pair as in the core
* ---------------------------------------------------------------------------
* cp_prop is held at vmid and cp_int at vi, whose source current is the net
* charge. Both pumps load up, upb, dn and dnb as in the core.
.subckt offset_chain vdd vdd_clk ref_in fb_in en ibias_cp vmid vtap_hi vtap_lo vpre
+ t4 t3 t2 t1 t0 lo vp vi
xrefbuf  vdd_clk 0 ref_in ref ref_buf
xfbbuf   vdd_clk 0 fb_in fb ref_buf
xpfd     vdd_clk 0 ref fb en up upb dn dnb pfd
xrdbuf   vdd_clk 0 ref ref_log ref_buf
xfdbuf   vdd_clk 0 fb fb_log ref_buf
xrdiv2   vdd_clk 0 ref_log ref_div2 tspc_div2
xfdiv2   vdd_clk 0 fb_log fb_div2 tspc_div2
xcpp     vdd 0 up upb dn dnb t4 t3 t2 t1 t0 lo lo ibias_cp vmid vtap_hi vtap_lo vp cp_prop
xcpi     vdd 0 up upb dn dnb t4 t3 t2 t1 t0 lo lo ibias_cp vpre vi cp_int
cw_ref   ref      0 10f
cw_fb    fb       0 10f
cw_up    up       0 6f
cw_upb   upb      0 6f
cw_dn    dn       0 6f
cw_dnb   dnb      0 6f
cw_rlog  ref_log  0 4f
cw_flog  fb_log   0 4f
cw_rdiv2 ref_div2 0 20f
cw_fdiv2 fb_div2  0 20f
.ends offset_chain

* ---------------------------------------------------------------------------
* Supplies, bias and the clock rail
* ---------------------------------------------------------------------------
vvdd     vdd      0        {vdd}
xbias    vdd 0 ibias_cp nbias_cml pbias_vco vmid vtap_hi vtap_lo vpre vwin_lo
+        vwin_hi vgate vclk_ref bias
xvreg    vdd 0 vclk_ref vdd_clk vreg_clk

* about 6 mA of clock buffers and dividers on vdd_clk, CML and VCO tail diodes
rclk     vdd_clk  0        230
xmnb     nbias_cml nbias_cml 0 0 sky130_fd_pr__nfet_01v8_lvt
+        w=10 l=0.5 nf=2 ad=2.175 as=2.175 pd=16.35 ps=16.35
xmpb     pbias_vco pbias_vco vdd vdd sky130_fd_pr__pfet_01v8
+        w=20 l=0.5 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45

cw_ibias ibias_cp  0 15f
cw_vmid  vmid      0 10f
cw_thi   vtap_hi   0 10f
cw_tlo   vtap_lo   0 10f
cw_vpre  vpre      0 10f
cw_vclk  vclk_ref  0 10f

* ---------------------------------------------------------------------------
* Codes, enable and clocks
* ---------------------------------------------------------------------------
* The trim bits are set per case from the control block below.
vt4      t4_s     0        0
vt3      t3_s     0        0
vt2      t2_s     0        0
vt1      t1_s     0        0
vt0      t0_s     0        0
rt4      t4_s     t4       1k
rt3      t3_s     t3       1k
rt2      t2_s     t2       1k
rt1      t1_s     t1       1k
rt0      t0_s     t0       1k
rlo      lo       0        1k

* en rises before the first edge, so the operating point finds the PFD in reset
ven      en_s     0        pulse(0 {vdd} 0.3n 40p 40p 1 2)
ren      en_s     en       1k

* fb coincident with ref in the first run of a case, 40 ps late in the second
vref     ref_s    0        pulse(0 {vdd} 1n 40p 40p 2.46n 5n)
vfb      fb_s     0        pulse(0 {vdd} 1n 40p 40p 2.46n 5n)
rref     ref_s    ref_in   50
rfb      fb_s     fb_in    50

* ---------------------------------------------------------------------------
* One pump pair under test
* ---------------------------------------------------------------------------
* Each case runs alone on its own bias and clock rail, as in the core, so
* no case loads the ibias_cp or vdd_clk of another.
xc       vdd vdd_clk ref_in fb_in en ibias_cp vmid vtap_hi vtap_lo vpre
+        t4 t3 t2 t1 t0 lo vp vi offset_chain
vvp      vp       0        0.9
vvi      vi       0        0.9

.control
set num_threads=1
save vvi#branch

* ---------------------------------------------------------------------------
* Cases: the codes that the logic picks at tt, ss and ff, the ends of the
* DAC, and vctl_i at 0.45, 0.9 and 1.25 V (vwin_hi)
* ---------------------------------------------------------------------------
* The logic's codes come from TRIM_PRODUCT over the D that the model counts,
* and the D that the logic counts against it, at each corner (13 and 14 at
* tt, 13 at ss, 15 and 17 at ff).
set levels = ( lo md hi )
set vctl_i = ( 0.45 0.9 1.25 )
let int_offset_ps = 0

foreach code 08 13 14 15 17 31
  let trim = $code
  let bit4 = vsup*(floor(trim/16) - 2*floor(trim/32))
  let bit3 = vsup*(floor(trim/8) - 2*floor(trim/16))
  let bit2 = vsup*(floor(trim/4) - 2*floor(trim/8))
  let bit1 = vsup*(floor(trim/2) - 2*floor(trim/4))
  let bit0 = vsup*(trim - 2*floor(trim/2))
  alter @vt4[dc] = $&bit4
  alter @vt3[dc] = $&bit3
  alter @vt2[dc] = $&bit2
  alter @vt1[dc] = $&bit1
  alter @vt0[dc] = $&bit0

  let level = 1
  foreach name $levels
    let vctl = $vctl_i[$&level]
    alter @vvi[dc] = $&vctl
    let level = level + 1

* Net charge of the second cycle at two offsets. Current into vi is charge
* taken off vctl_i. Later cycles repeat the second within 0.1 ps of offset.
* The step is held to 20 ps because a 40 ps step scattered single cycles by
* up to 1.8 ps, while 20 ps reads within 1 ps of a 5 ps step.
    alter @vfb[pulse] = [ 0 $&vsup 1n 40p 40p 2.46n 5n ]
    tran 20p 11.01n 0 20p
    meas tran q0 integ i(vvi) from=6n to=11n
    set q0_run = "$&q0"
    alter @vfb[pulse] = [ 0 $&vsup 1.04n 40p 40p 2.46n 5n ]
    tran 20p 11.01n 0 20p
    meas tran q1 integ i(vvi) from=6n to=11n
    set q1_run = "$&q1"
    destroy all

* Offset of zero net charge, fb after ref counted positive
    let q0 = $q0_run
    let q1 = $q1_run
    let offset = -40*q0/(q1 - q0)
    let current_ua = 1e6*abs(q1 - q0)/40e-12
    echo "int_offset_ps_$code$name = $&offset"
    echo "int_current_ua_$code$name = $&current_ua"
    if abs(offset) > abs(int_offset_ps)
      let int_offset_ps = offset
    end
  end
end
print int_offset_ps
.endc

.end
