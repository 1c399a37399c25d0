* ---------------------------------------------------------------------------
* bias.sp : res_high_po current reference and ground-referred bias outputs
* ---------------------------------------------------------------------------

.subckt bias vdd vss ibias_cp nbias_cml pbias_vco vmid vtap_hi vtap_lo vpre
+ vwin_lo vwin_hi vgate vclk_ref

* ---------------------------------------------------------------------------
* Reference core, 10 uA
* ---------------------------------------------------------------------------
* xmzt is biased near its zero-temperature-coefficient point (0.9 V at
* 10 uA), and the amplifier copies that voltage onto xrref, so every I x R
* output holds its value over temperature.
xmpzt    vzt pgate vdd vdd sky130_fd_pr__pfet_01v8
+        w=40 l=2 nf=8 ad=6.525 as=6.525 pd=47.61 ps=47.61    $ unit mirror device, 10 uA
xmzt     vzt vzt vss vss sky130_fd_pr__nfet_01v8
+        w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58          $ W/L 0.75 puts 10 uA at the ZTC point
xmpref   vref pgate vdd vdd sky130_fd_pr__pfet_01v8
+        w=40 l=2 nf=8 ad=6.525 as=6.525 pd=47.61 ps=47.61    $ unit, drives the reference resistor
xrref    vref vss vss sky130_fd_pr__res_high_po w=0.69 l=190  $ 90 kOhm, 0.9 V / 10 uA

* error amplifier, output on pgate
xmina    amp_a vref amp_tail vss sky130_fd_pr__nfet_01v8
+        w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58              $ regular Vt keeps the tail above 0.25 V
xminb    pgate vzt amp_tail vss sky130_fd_pr__nfet_01v8
+        w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58              $ matches xmina
xmpla    amp_a amp_a vdd vdd sky130_fd_pr__pfet_01v8
+        w=40 l=2 nf=8 ad=6.525 as=6.525 pd=47.61 ps=47.61    $ load sized like the mirror unit so pgate rests near its bias
xmplb    pgate amp_a vdd vdd sky130_fd_pr__pfet_01v8
+        w=40 l=2 nf=8 ad=6.525 as=6.525 pd=47.61 ps=47.61    $ matches xmpla
xmntail  amp_tail nmaster vss vss sky130_fd_pr__nfet_01v8
+        w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ half the master, 10 uA
xccomp   vdd pgate sky130_fd_pr__cap_mim_m3_1 w=15 l=15       $ 0.45 pF dominant pole, ties pgate to vdd at high frequency

* ---------------------------------------------------------------------------
* Start-up
* ---------------------------------------------------------------------------
xms1     start vss vdd vdd sky130_fd_pr__pfet_01v8
+        w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ weak pull-up, under 1 uA (l=20 fails the ss model check)
xms2     start vref vss vss sky130_fd_pr__nfet_01v8
+        w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ overpowers xms1 once vref is up
xms3     pgate start vss vss sky130_fd_pr__nfet_01v8
+        w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ pulls the mirror on from the zero-current state

* ---------------------------------------------------------------------------
* Tap string: vtap_lo 0.5, vwin_lo 0.55, vmid 0.9, vwin_hi 1.25, vtap_hi 1.3
* ---------------------------------------------------------------------------
xmpstr   vtap_hi pgate vdd vdd sky130_fd_pr__pfet_01v8
+        w=40 l=2 nf=8 ad=6.525 as=6.525 pd=47.61 ps=47.61    $ one unit, 10 uA
xrs1     vtap_hi vwin_hi vss sky130_fd_pr__res_high_po w=0.69 l=9.5    $ 5 kOhm
xrs2     vwin_hi vmid    vss sky130_fd_pr__res_high_po w=0.69 l=73.2   $ 35 kOhm
xrs3     vmid    vwin_lo vss sky130_fd_pr__res_high_po w=0.69 l=73.2   $ 35 kOhm
xrs4     vwin_lo vtap_lo vss sky130_fd_pr__res_high_po w=0.69 l=9.5    $ 5 kOhm
xrs5     vtap_lo vss     vss sky130_fd_pr__res_high_po w=0.69 l=105    $ 50 kOhm
xcmid    vmid vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100               $ 20 pF, string and mirror noise pole near 90 kHz

* ---------------------------------------------------------------------------
* Pump reference, 20 uA
* ---------------------------------------------------------------------------
xmpcp    ibias_cp pgate vdd vdd sky130_fd_pr__pfet_01v8
+        w=80 l=2 nf=16 ad=12.33 as=12.33 pd=89.93 ps=89.93 $ two units
xmncp    ibias_cp ibias_cp vss vss sky130_fd_pr__nfet_01v8
+        w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58              $ device the pumps mirror

* ---------------------------------------------------------------------------
* CML tail current, 100 uA sourced
* ---------------------------------------------------------------------------
xmpnb    nbias_cml pgate vdd vdd sky130_fd_pr__pfet_01v8
+        w=400 l=2 nf=80 ad=58.73 as=58.73 pd=428.5 ps=428.5 $ ten units

* ---------------------------------------------------------------------------
* VCO tail current, 100 uA sunk
* ---------------------------------------------------------------------------
xmppm    nmaster pgate vdd vdd sky130_fd_pr__pfet_01v8
+        w=80 l=2 nf=16 ad=12.33 as=12.33 pd=89.93 ps=89.93 $ two units
xmnpmc   nmaster nmaster pm_cas vss sky130_fd_pr__nfet_01v8_lvt
+        w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58            $ same density as xmnpc, so both bottom devices see one V_DS
xmnpm    pm_cas nmaster vss vss sky130_fd_pr__nfet_01v8
+        w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58              $ own master keeps VCO kickback off ibias_cp
xmnpc    pbias_vco nmaster pb_cas vss sky130_fd_pr__nfet_01v8_lvt
+        w=20 l=0.5 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74    $ low Vt cascode on the master gate, holds the sink near 0.2 V
xmnpb    pb_cas nmaster vss vss sky130_fd_pr__nfet_01v8
+        w=20 l=2 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74      $ five times the master

* ---------------------------------------------------------------------------
* Varactor gate bias
* ---------------------------------------------------------------------------
xmpcpy   vcopy pgate vdd vdd sky130_fd_pr__pfet_01v8
+        w=40 l=2 nf=8 ad=6.525 as=6.525 pd=47.61 ps=47.61    $ one unit
xrcpy    vcopy vss vss sky130_fd_pr__res_high_po w=0.69 l=192      $ 91 kOhm, 0.9 V with the replica current taken out
xmprep   vgate vgate vcopy vcopy sky130_fd_pr__pfet_01v8
+        w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ replica of the varactor device
xmnrep   vgate nmaster vss vss sky130_fd_pr__nfet_01v8
+        w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ about 0.25 uA, less where vgate nears ground
xcgate   vgate vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100              $ 20 pF, absorbs the gates' charge at oscillator start-up

* ---------------------------------------------------------------------------
* Preset level, 60 uA into 15 kOhm
* ---------------------------------------------------------------------------
xmppre   vpre pgate vdd vdd sky130_fd_pr__pfet_01v8
+        w=240 l=2 nf=48 ad=35.53 as=35.53 pd=259.2 ps=259.2 $ six units
xrpre    vpre vss vss sky130_fd_pr__res_high_po w=0.69 l=30.75    $ 15 kOhm source resistance

* ---------------------------------------------------------------------------
* Clock-rail reference
* ---------------------------------------------------------------------------
* vclk_ref is the cascode gate of vreg_clk. The replica gate sits on a
* lower tap than the follower gate, which gives the replica the V_DS that the
* follower has at 125 C, where the native threshold is near -0.3 V.
xmpclk   vclk_ref pgate vdd vdd sky130_fd_pr__pfet_01v8
+        w=240 l=2 nf=48 ad=35.53 as=35.53 pd=259.2 ps=259.2 $ six units, 60 uA
xrcd1    vclk_ref vclk_tap vss sky130_fd_pr__res_high_po w=0.69 l=160   $ 76 kOhm, replica gate at 0.80 of vclk_ref
xrcd2    vclk_tap vss      vss sky130_fd_pr__res_high_po w=0.69 l=631   $ 299 kOhm, 4 uA divider
xmnclk   vclk_ref vclk_tap vclk_src vss sky130_fd_pr__nfet_03v3_nvt
+        w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58         $ one follower finger at its mid-load density
xrclk    vclk_src vss vss sky130_fd_pr__res_high_po w=0.69 l=50.95 $ 24 kOhm, rail target at the replica source
xcclk1   vclk_ref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30             $ 4 x 1.8 pF, first filter pole
xcclk2   vclk_ref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30             $ 4 x 1.8 pF, first filter pole
xcclk3   vclk_ref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30             $ 4 x 1.8 pF, first filter pole
xcclk4   vclk_ref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30             $ 4 x 1.8 pF, first filter pole

.ends bias
