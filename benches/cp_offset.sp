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
rhi      hi       vdd      1k
rlo      lo       0        1k

* en rises before the first edge, so the operating point finds the PFD in reset
ven      en_s     0        pulse(0 {vdd} 0.3n 40p 40p 1 2)
ren      en_s     en       1k

* fb coincident with ref in the first run, 40 ps late in the second
vref     ref_s    0        pulse(0 {vdd} 1n 40p 40p 2.46n 5n)
vfb      fb_s     0        pulse(0 {vdd} 1n 40p 40p 2.46n 5n)
rref     ref_s    ref_in   50
rfb      fb_s     fb_in    50

* ---------------------------------------------------------------------------
* Cases: the codes that the logic picks at tt, ss and ff, the ends of the
* DAC, and vctl_i at 0.45, 0.9 and 1.25 V (vwin_hi)
* ---------------------------------------------------------------------------
* The logic's codes come from TRIM_PRODUCT over the D that the model counts,
* and the D that the logic counts against it, at each corner (13 and 14 at
* tt, 13 at ss, 15 and 17 at ff). Every case hangs on the same ibias_cp, so
* changing one case moves the others by a few ps.
x08lo    vdd vdd_clk ref_in fb_in en ibias_cp vmid vtap_hi vtap_lo vpre lo hi lo lo lo lo
+        vp08lo vi08lo offset_chain
x08md    vdd vdd_clk ref_in fb_in en ibias_cp vmid vtap_hi vtap_lo vpre lo hi lo lo lo lo
+        vp08md vi08md offset_chain
x08hi    vdd vdd_clk ref_in fb_in en ibias_cp vmid vtap_hi vtap_lo vpre lo hi lo lo lo lo
+        vp08hi vi08hi offset_chain
x13lo    vdd vdd_clk ref_in fb_in en ibias_cp vmid vtap_hi vtap_lo vpre lo hi hi lo hi lo
+        vp13lo vi13lo offset_chain
x13md    vdd vdd_clk ref_in fb_in en ibias_cp vmid vtap_hi vtap_lo vpre lo hi hi lo hi lo
+        vp13md vi13md offset_chain
x13hi    vdd vdd_clk ref_in fb_in en ibias_cp vmid vtap_hi vtap_lo vpre lo hi hi lo hi lo
+        vp13hi vi13hi offset_chain
x14lo    vdd vdd_clk ref_in fb_in en ibias_cp vmid vtap_hi vtap_lo vpre lo hi hi hi lo lo
+        vp14lo vi14lo offset_chain
x14md    vdd vdd_clk ref_in fb_in en ibias_cp vmid vtap_hi vtap_lo vpre lo hi hi hi lo lo
+        vp14md vi14md offset_chain
x14hi    vdd vdd_clk ref_in fb_in en ibias_cp vmid vtap_hi vtap_lo vpre lo hi hi hi lo lo
+        vp14hi vi14hi offset_chain
x15lo    vdd vdd_clk ref_in fb_in en ibias_cp vmid vtap_hi vtap_lo vpre lo hi hi hi hi lo
+        vp15lo vi15lo offset_chain
x15md    vdd vdd_clk ref_in fb_in en ibias_cp vmid vtap_hi vtap_lo vpre lo hi hi hi hi lo
+        vp15md vi15md offset_chain
x15hi    vdd vdd_clk ref_in fb_in en ibias_cp vmid vtap_hi vtap_lo vpre lo hi hi hi hi lo
+        vp15hi vi15hi offset_chain
x17lo    vdd vdd_clk ref_in fb_in en ibias_cp vmid vtap_hi vtap_lo vpre hi lo lo lo hi lo
+        vp17lo vi17lo offset_chain
x17md    vdd vdd_clk ref_in fb_in en ibias_cp vmid vtap_hi vtap_lo vpre hi lo lo lo hi lo
+        vp17md vi17md offset_chain
x17hi    vdd vdd_clk ref_in fb_in en ibias_cp vmid vtap_hi vtap_lo vpre hi lo lo lo hi lo
+        vp17hi vi17hi offset_chain
x31lo    vdd vdd_clk ref_in fb_in en ibias_cp vmid vtap_hi vtap_lo vpre hi hi hi hi hi lo
+        vp31lo vi31lo offset_chain
x31md    vdd vdd_clk ref_in fb_in en ibias_cp vmid vtap_hi vtap_lo vpre hi hi hi hi hi lo
+        vp31md vi31md offset_chain
x31hi    vdd vdd_clk ref_in fb_in en ibias_cp vmid vtap_hi vtap_lo vpre hi hi hi hi hi lo
+        vp31hi vi31hi offset_chain

vp08lo   vp08lo   0        0.9
vp08md   vp08md   0        0.9
vp08hi   vp08hi   0        0.9
vp13lo   vp13lo   0        0.9
vp13md   vp13md   0        0.9
vp13hi   vp13hi   0        0.9
vp14lo   vp14lo   0        0.9
vp14md   vp14md   0        0.9
vp14hi   vp14hi   0        0.9
vp15lo   vp15lo   0        0.9
vp15md   vp15md   0        0.9
vp15hi   vp15hi   0        0.9
vp17lo   vp17lo   0        0.9
vp17md   vp17md   0        0.9
vp17hi   vp17hi   0        0.9
vp31lo   vp31lo   0        0.9
vp31md   vp31md   0        0.9
vp31hi   vp31hi   0        0.9
vi08lo   vi08lo   0        0.45
vi08md   vi08md   0        0.9
vi08hi   vi08hi   0        1.25
vi13lo   vi13lo   0        0.45
vi13md   vi13md   0        0.9
vi13hi   vi13hi   0        1.25
vi14lo   vi14lo   0        0.45
vi14md   vi14md   0        0.9
vi14hi   vi14hi   0        1.25
vi15lo   vi15lo   0        0.45
vi15md   vi15md   0        0.9
vi15hi   vi15hi   0        1.25
vi17lo   vi17lo   0        0.45
vi17md   vi17md   0        0.9
vi17hi   vi17hi   0        1.25
vi31lo   vi31lo   0        0.45
vi31md   vi31md   0        0.9
vi31hi   vi31hi   0        1.25

.control
set num_threads=1

* ---------------------------------------------------------------------------
* Net charge a cycle at two offsets
* ---------------------------------------------------------------------------
* Cycles 3 to 6 are integrated. Current into vi is charge taken off vctl_i.
* Each run keeps its own plot (tran1, tran2), so both sets stay readable.
tran 40p 31.01n 0 40p
foreach case 08lo 08md 08hi 13lo 13md 13hi 14lo 14md 14hi 15lo 15md 15hi 17lo 17md 17hi 31lo 31md 31hi
  meas tran q0_$case integ i(vi$case) from=11n to=31n
end
meas tran vdd_clk_v avg v(vdd_clk) from=11n to=31n
print vdd_clk_v

alter @vfb[pulse] = [ 0 $&vsup 1.04n 40p 40p 2.46n 5n ]
tran 40p 31.01n 0 40p
foreach case 08lo 08md 08hi 13lo 13md 13hi 14lo 14md 14hi 15lo 15md 15hi 17lo 17md 17hi 31lo 31md 31hi
  meas tran q1_$case integ i(vi$case) from=11n to=31n
end

* ---------------------------------------------------------------------------
* Offset of zero net charge, fb after ref counted positive
* ---------------------------------------------------------------------------
let int_offset_ps = 0
foreach case 08lo 08md 08hi 13lo 13md 13hi 14lo 14md 14hi 15lo 15md 15hi 17lo 17md 17hi 31lo 31md 31hi
  let q0 = tran1.q0_$case
  let q1 = q1_$case
  let offset = -40*q0/(q1 - q0)
  let current_ua = 1e6*abs(q1 - q0)/(4*40e-12)
  echo "int_offset_ps_$case = $&offset"
  echo "int_current_ua_$case = $&current_ua"
  if abs(offset) > abs(int_offset_ps)
    let int_offset_ps = offset
  end
end
print int_offset_ps
.endc

.end
