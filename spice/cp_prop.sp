* ---------------------------------------------------------------------------
* cp_prop.sp : proportional charge pump, tap buffer and R_p
* ---------------------------------------------------------------------------

.subckt cp_prop vdd vss up upb dn dnb trim4 trim3 trim2 trim1 trim0 cal_up cal_dn
+ ibias vmid vtap_hi vtap_lo vctl_p

* ---------------------------------------------------------------------------
* Sink DAC, 28 uA a unit
* ---------------------------------------------------------------------------
* Every bit is built from 2.92 um fingers so that the source DAC below,
* at half the current, uses exactly the same finger. The 2.92 um finger
* (not 2.8) makes up for the lower drain voltage than the reference.
xnd0     sink_bit0 ibias vss vss sky130_fd_pr__nfet_01v8
+        w=5.84 l=1 nf=2 ad=1.2702 as=1.2702 pd=9.63 ps=9.63     $ 28 uA at the reference current density
xnd1     sink_bit1 ibias vss vss sky130_fd_pr__nfet_01v8
+        w=11.68 l=1 nf=4 ad=2.117 as=2.117 pd=16.05 ps=16.05    $ 56 uA at the reference current density
xnd2     sink_bit2 ibias vss vss sky130_fd_pr__nfet_01v8
+        w=23.36 l=1 nf=8 ad=3.8106 as=3.8106 pd=28.89 ps=28.89  $ 112 uA at the reference current density
xnd3     sink_bit3 ibias vss vss sky130_fd_pr__nfet_01v8
+        w=46.72 l=1 nf=16 ad=7.1978 as=7.1978 pd=54.57 ps=54.57 $ 224 uA at the reference current density
xnd4     sink_bit4 ibias vss vss sky130_fd_pr__nfet_01v8
+        w=93.44 l=1 nf=32 ad=13.9722 as=13.9722 pd=105.93 ps=105.93 $ 448 uA at the reference current density
xnt0     sink_tail trim0 sink_bit0 vss sky130_fd_pr__nfet_01v8
+        w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ 2 um per unit, small drop at vctl_p 0.45 V
xnt1     sink_tail trim1 sink_bit1 vss sky130_fd_pr__nfet_01v8
+        w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58              $ 2 um per unit, small drop at vctl_p 0.45 V
xnt2     sink_tail trim2 sink_bit2 vss sky130_fd_pr__nfet_01v8
+        w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58            $ 2 um per unit, small drop at vctl_p 0.45 V
xnt3     sink_tail trim3 sink_bit3 vss sky130_fd_pr__nfet_01v8
+        w=16 l=0.15 nf=2 ad=3.48 as=3.48 pd=24.87 ps=24.87      $ 2 um per unit, small drop at vctl_p 0.45 V
xnt4     sink_tail trim4 sink_bit4 vss sky130_fd_pr__nfet_01v8
+        w=32 l=0.15 nf=4 ad=5.8 as=5.8 pd=41.45 ps=41.45        $ 2 um per unit, small drop at vctl_p 0.45 V

* ---------------------------------------------------------------------------
* Source DAC at half current and PMOS mirror 1:2
* ---------------------------------------------------------------------------
xpd0     ref_bit0 ibias vss vss sky130_fd_pr__nfet_01v8
+        w=2.92 l=1 ad=0.8468 as=0.8468 pd=6.42 ps=6.42          $ 14 uA, same finger as the sink DAC
xpd1     ref_bit1 ibias vss vss sky130_fd_pr__nfet_01v8
+        w=5.84 l=1 nf=2 ad=1.2702 as=1.2702 pd=9.63 ps=9.63     $ 28 uA, same finger as the sink DAC
xpd2     ref_bit2 ibias vss vss sky130_fd_pr__nfet_01v8
+        w=11.68 l=1 nf=4 ad=2.117 as=2.117 pd=16.05 ps=16.05    $ 56 uA, same finger as the sink DAC
xpd3     ref_bit3 ibias vss vss sky130_fd_pr__nfet_01v8
+        w=23.36 l=1 nf=8 ad=3.8106 as=3.8106 pd=28.89 ps=28.89  $ 112 uA, same finger as the sink DAC
xpd4     ref_bit4 ibias vss vss sky130_fd_pr__nfet_01v8
+        w=46.72 l=1 nf=16 ad=7.1978 as=7.1978 pd=54.57 ps=54.57 $ 224 uA, same finger as the sink DAC
xpt0     source_gate trim0 ref_bit0 vss sky130_fd_pr__nfet_01v8
+        w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ 1 um per unit, same drop as the sink switches
xpt1     source_gate trim1 ref_bit1 vss sky130_fd_pr__nfet_01v8
+        w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ 1 um per unit, same drop as the sink switches
xpt2     source_gate trim2 ref_bit2 vss sky130_fd_pr__nfet_01v8
+        w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58              $ 1 um per unit, same drop as the sink switches
xpt3     source_gate trim3 ref_bit3 vss sky130_fd_pr__nfet_01v8
+        w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58            $ 1 um per unit, same drop as the sink switches
xpt4     source_gate trim4 ref_bit4 vss sky130_fd_pr__nfet_01v8
+        w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58           $ 1 um per unit, same drop as the sink switches
* xpr is 1.1 % under half of xpo, which centres the up/dn error over the
* 0.45 to 1.35 V range of vctl_p with the full-swing switch drive.
xpr      source_ref source_gate vdd vdd sky130_fd_pr__pfet_01v8
+        w=158.2 l=1 nf=8 ad=25.8064 as=25.8064 pd=180.585 ps=180.585 $ half of xpo less 1.1 %
xprs     source_gate vss source_ref vdd sky130_fd_pr__pfet_01v8
+        w=32 l=0.15 nf=4 ad=5.8 as=5.8 pd=41.45 ps=41.45        $ half of xdno, puts xpr at the source drop
xpo      source_tail source_gate vdd vdd sky130_fd_pr__pfet_01v8
+        w=320 l=1 nf=16 ad=49.3 as=49.3 pd=344.93 ps=344.93     $ long for output resistance, 0.3 V drop at 870 uA

* ---------------------------------------------------------------------------
* Source limit against varactor oxide stress
* ---------------------------------------------------------------------------
* xlimm and xlimd stop sourcing as vctl_p nears stop_level (1.3 V), so the
* varactor gate-to-well voltage stays under 1.95 V in acquisition. They sit
* after the steering switches, so the limit follows vctl_p and not the switch
* drop, and source_tail carries no extra channel charge (a limiter between
* xpo and source_tail raised the vctl_p ripple five times). Their replica
* runs at one tenth of the width and the same current, which puts the limit
* near 100 uA, the R_p current at 1.4 V. The 20 pF holds v_lim against the
* gate-source capacitance of both limiters.
xlimm    main_limit v_lim vctl_p vss sky130_fd_pr__nfet_03v3_nvt
+        w=100 l=0.5 nf=2 ad=21.75 as=21.75 pd=150.87 ps=150.87  $ code 31 current falls 0.6 % from vctl_p 0.8 to 1.0 V
xlimd    dummy_limit v_lim dummy vss sky130_fd_pr__nfet_03v3_nvt
+        w=100 l=0.5 nf=2 ad=21.75 as=21.75 pd=150.87 ps=150.87  $ matches xlimm
xlrep    v_lim v_lim stop_level vss sky130_fd_pr__nfet_03v3_nvt
+        w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58              $ one tenth of xlimm
* The 10 uA copy is eight L = 1 devices in series, so it keeps the threshold
* of the ibias reference at every corner while its area holds the mismatch
* of the level near 0.5 %. A single L = 8 device tracked the corners 2 %
* worse. Every device of the copy carries DC only.
xlsn1    stop_diode ibias stop_stack1 vss sky130_fd_pr__nfet_01v8
+        w=17.72 l=1 nf=2 ad=3.8541 as=3.8541 pd=27.45 ps=27.45  $ eight in series, 10 uA
xlsn2    stop_stack1 ibias stop_stack2 vss sky130_fd_pr__nfet_01v8
+        w=17.72 l=1 nf=2 ad=3.8541 as=3.8541 pd=27.45 ps=27.45  $ stack of 8, see above
xlsn3    stop_stack2 ibias stop_stack3 vss sky130_fd_pr__nfet_01v8
+        w=17.72 l=1 nf=2 ad=3.8541 as=3.8541 pd=27.45 ps=27.45  $ stack of 8, see above
xlsn4    stop_stack3 ibias stop_stack4 vss sky130_fd_pr__nfet_01v8
+        w=17.72 l=1 nf=2 ad=3.8541 as=3.8541 pd=27.45 ps=27.45  $ stack of 8, see above
xlsn5    stop_stack4 ibias stop_stack5 vss sky130_fd_pr__nfet_01v8
+        w=17.72 l=1 nf=2 ad=3.8541 as=3.8541 pd=27.45 ps=27.45  $ stack of 8, see above
xlsn6    stop_stack5 ibias stop_stack6 vss sky130_fd_pr__nfet_01v8
+        w=17.72 l=1 nf=2 ad=3.8541 as=3.8541 pd=27.45 ps=27.45  $ stack of 8, see above
xlsn7    stop_stack6 ibias stop_stack7 vss sky130_fd_pr__nfet_01v8
+        w=17.72 l=1 nf=2 ad=3.8541 as=3.8541 pd=27.45 ps=27.45  $ stack of 8, see above
xlsn8    stop_stack7 ibias vss vss sky130_fd_pr__nfet_01v8
+        w=17.72 l=1 nf=2 ad=3.8541 as=3.8541 pd=27.45 ps=27.45  $ stack of 8, see above
xlsd     stop_diode stop_diode vdd vdd sky130_fd_pr__pfet_01v8
+        w=64 l=8 nf=8 ad=10.44 as=10.44 pd=74.61 ps=74.61       $ long and large for matching, copy follows its drain less
xlsm     v_lim stop_diode vdd vdd sky130_fd_pr__pfet_01v8
+        w=64 l=8 nf=8 ad=10.44 as=10.44 pd=74.61 ps=74.61       $ matches xlsd
xlres    stop_level vss vss sky130_fd_pr__res_high_po
+        w=0.69 l=281                                            $ 133 kOhm, 1.33 V at 10 uA
xlcap    v_lim vss sky130_fd_pr__cap_mim_m3_1
+        w=100 l=100                                             $ 20 pF

* ---------------------------------------------------------------------------
* Switch drivers
* ---------------------------------------------------------------------------
* The PFD sees one small inverter on upb and one on dnb and nothing on up or
* dn. Driving the wide switches straight from the PFD loaded dn and dnb with
* twice the gate area of up and upb and cut the dn pulse short.
xuan     u_first upb vss vss sky130_fd_pr__nfet_01v8
+        w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ same input load on both sides
xuap     u_first upb vdd vdd sky130_fd_pr__pfet_01v8
+        w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58              $ same input load on both sides
xdan     d_first dnb vss vss sky130_fd_pr__nfet_01v8
+        w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ same input load on both sides
xdap     d_first dnb vdd vdd sky130_fd_pr__pfet_01v8
+        w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58              $ same input load on both sides
xubn     u_second u_first vss vss sky130_fd_pr__nfet_01v8
+        w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ predriver
xubp     u_second u_first vdd vdd sky130_fd_pr__pfet_01v8
+        w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58              $ predriver
xucn     up_drive u_second vss vss sky130_fd_pr__nfet_01v8
+        w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58              $ drives the 24 um nfet
xucp     up_drive u_second vdd vdd sky130_fd_pr__pfet_01v8
+        w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58            $ drives the 24 um nfet
xdbn     d_second d_first vss vss sky130_fd_pr__nfet_01v8
+        w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58              $ drives the pass gate and the 64 um pfet
xdbp     d_second d_first vdd vdd sky130_fd_pr__pfet_01v8
+        w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58            $ drives the pass gate and the 64 um pfet
xdtn     dnb_drive vdd d_second vss sky130_fd_pr__nfet_01v8
+        w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58              $ matches the up inverter delay
xdtp     dnb_drive vss d_second vdd sky130_fd_pr__pfet_01v8
+        w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58            $ matches the up inverter delay

* Each dummy switch follows its main switch gate one inverter later.
xuqn     upb_drive up_drive vss vss sky130_fd_pr__nfet_01v8
+        w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ delays the dummy
xuqp     upb_drive up_drive vdd vdd sky130_fd_pr__pfet_01v8
+        w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58              $ delays the dummy
xdqn     dn_drive dnb_drive vss vss sky130_fd_pr__nfet_01v8
+        w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ delays the dummy, drives the 64 um pfet
xdqp     dn_drive dnb_drive vdd vdd sky130_fd_pr__pfet_01v8
+        w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58            $ delays the dummy, drives the 64 um pfet

* ---------------------------------------------------------------------------
* Steering pairs
* ---------------------------------------------------------------------------
xupo     vctl_p up_drive sink_tail vss sky130_fd_pr__nfet_01v8
+        w=24 l=0.15 nf=6 ad=4.06 as=4.06 pd=30.03 ps=30.03      $ cascodes the sink above vctl_p 0.9 V
xupd     dummy upb_drive sink_tail vss sky130_fd_pr__nfet_01v8
+        w=24 l=0.15 nf=6 ad=4.06 as=4.06 pd=30.03 ps=30.03      $ matches xupo
xdno     main_limit dnb_drive source_tail vdd sky130_fd_pr__pfet_01v8
+        w=64 l=0.15 nf=8 ad=10.44 as=10.44 pd=74.61 ps=74.61    $ low drop at vctl_p 1.35 V
xdnd     dummy_limit dn_drive source_tail vdd sky130_fd_pr__pfet_01v8
+        w=64 l=0.15 nf=8 ad=10.44 as=10.44 pd=74.61 ps=74.61    $ matches xdno

* ---------------------------------------------------------------------------
* Load bias for the followers
* ---------------------------------------------------------------------------
xbn      load_gate ibias vss vss sky130_fd_pr__nfet_01v8
+        w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                 $ 10 uA
xbp      load_gate load_gate vdd vdd sky130_fd_pr__pfet_01v8
+        w=8 l=1 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87          $ diode, 10 uA

* ---------------------------------------------------------------------------
* Tap mux
* ---------------------------------------------------------------------------
xiun     cal_dn_b cal_dn vss vss sky130_fd_pr__nfet_01v8
+        w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ minimum inverter
xiup     cal_dn_b cal_dn vdd vdd sky130_fd_pr__pfet_01v8
+        w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ minimum inverter
xmn1     sel_mid cal_up vss vss sky130_fd_pr__nfet_01v8
+        w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ minimum nor
xmn2     sel_mid cal_dn vss vss sky130_fd_pr__nfet_01v8
+        w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ minimum nor
xmp1     mid_stack cal_up vdd vdd sky130_fd_pr__pfet_01v8
+        w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ minimum nor
xmp2     sel_mid cal_dn mid_stack vdd sky130_fd_pr__pfet_01v8
+        w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ minimum nor
xln1     sel_lo cal_up vss vss sky130_fd_pr__nfet_01v8
+        w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ minimum nor
xln2     sel_lo cal_dn_b vss vss sky130_fd_pr__nfet_01v8
+        w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ minimum nor
xlp1     lo_stack cal_up vdd vdd sky130_fd_pr__pfet_01v8
+        w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ minimum nor
xlp2     sel_lo cal_dn_b lo_stack vdd sky130_fd_pr__pfet_01v8
+        w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ minimum nor
* Native switches pass 1.3 V with their gate at vdd and stay off with it at 0 V.
xshi     tap cal_up vtap_hi vss sky130_fd_pr__nfet_03v3_nvt
+        w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ minimum, drives a gate only
xsmd     tap sel_mid vmid vss sky130_fd_pr__nfet_03v3_nvt
+        w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ minimum, drives a gate only
xslo     tap sel_lo vtap_lo vss sky130_fd_pr__nfet_03v3_nvt
+        w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ minimum, drives a gate only

* ---------------------------------------------------------------------------
* Folded-cascode amplifiers, shared bias
* ---------------------------------------------------------------------------
xpcn     cascode_gate ibias vss vss sky130_fd_pr__nfet_01v8
+        w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                 $ 5 uA
xpcp     cascode_gate cascode_gate vdd vdd sky130_fd_pr__pfet_01v8
+        w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                 $ narrow diode, folds sit 0.2 V below vdd

* ---------------------------------------------------------------------------
* Tap buffer, amplifier
* ---------------------------------------------------------------------------
xtat     ta_tail ibias vss vss sky130_fd_pr__nfet_01v8
+        w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                 $ 5 uA
xtana    ta_fold_a tap ta_tail vss sky130_fd_pr__nfet_03v3_nvt
+        w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58               $ native pair, input from 0.45 to 1.35 V
xtanb    ta_fold_b tap_out ta_tail vss sky130_fd_pr__nfet_03v3_nvt
+        w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58               $ matches xtana
xtafa    ta_fold_a load_gate vdd vdd sky130_fd_pr__pfet_01v8
+        w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58               $ 7.5 uA, 0.2 V drop keeps the pair saturated
xtafb    ta_fold_b load_gate vdd vdd sky130_fd_pr__pfet_01v8
+        w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58               $ matches xtafa
xtaca    ta_mirror cascode_gate ta_fold_a vdd sky130_fd_pr__pfet_01v8
+        w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58             $ folding cascode
xtacb    tap_gate cascode_gate ta_fold_b vdd sky130_fd_pr__pfet_01v8
+        w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58             $ matches xtaca
xtama    ta_mirror ta_mirror vss vss sky130_fd_pr__nfet_01v8
+        w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                 $ mirror, 5 uA
xtamb    tap_gate ta_mirror vss vss sky130_fd_pr__nfet_01v8
+        w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                 $ matches xtama
xtacc    tap_gate vss sky130_fd_pr__cap_mim_m3_1
+        w=16 l=16                                               $ 0.5 pF, dominant pole of the outer loop

* ---------------------------------------------------------------------------
* Tap buffer, flipped follower
* ---------------------------------------------------------------------------
* xt1 and xt2 form a local shunt loop that gives the low output impedance at
* 30 MHz. The amplifier above only removes the offset of the native device.
xtl      follow_drain load_gate vdd vdd sky130_fd_pr__pfet_01v8
+        w=16 l=2 nf=2 ad=3.48 as=3.48 pd=24.87 ps=24.87         $ about 7 uA, long for loop gain
xt1      follow_drain tap_gate tap_out vss sky130_fd_pr__nfet_03v3_nvt
+        w=20 l=0.9 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45     $ longest native for loop gain, low V_GS at 1.3 V
xts      vdd tap_gate tap_out vss sky130_fd_pr__nfet_03v3_nvt
+        w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58               $ sources the R_p current
xtf      vdd follow_drain follow_shift vss sky130_fd_pr__nfet_01v8
+        w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                 $ level shift, follow_drain near 1.55 V
xtfb     follow_shift ibias vss vss sky130_fd_pr__nfet_01v8
+        w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                 $ 5 uA
xt2      tap_out follow_shift vss vss sky130_fd_pr__nfet_01v8
+        w=10 l=0.15 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87    $ sinks the R_p current

* ---------------------------------------------------------------------------
* R_p and C_ripple
* ---------------------------------------------------------------------------
xrp      tap_out vctl_p vss sky130_fd_pr__res_high_po
+        w=1.41 l=23.6                                           $ 5.75 kOhm, damping for 1.2 dB at ff
xcr      vctl_p vss sky130_fd_pr__cap_mim_m3_1
+        w=22.2 l=22.2                                           $ 1 pF

* ---------------------------------------------------------------------------
* Dummy-node follower
* ---------------------------------------------------------------------------
* The dummy node takes the whole pump current whenever only one side is
* steered to vctl_p, so xrs sources and xr2 sinks up to 870 uA.
xrat     ra_tail ibias vss vss sky130_fd_pr__nfet_01v8
+        w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                 $ 5 uA
xrana    ra_fold_a vctl_p ra_tail vss sky130_fd_pr__nfet_03v3_nvt
+        w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58               $ native pair, gate load only on vctl_p
xranb    ra_fold_b dummy ra_tail vss sky130_fd_pr__nfet_03v3_nvt
+        w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58               $ matches xrana
xrafa    ra_fold_a load_gate vdd vdd sky130_fd_pr__pfet_01v8
+        w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58               $ 7.5 uA, 0.2 V drop keeps the pair saturated
xrafb    ra_fold_b load_gate vdd vdd sky130_fd_pr__pfet_01v8
+        w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58               $ matches xrafa
xraca    ra_mirror cascode_gate ra_fold_a vdd sky130_fd_pr__pfet_01v8
+        w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58             $ folding cascode
xracb    replica_gate cascode_gate ra_fold_b vdd sky130_fd_pr__pfet_01v8
+        w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58             $ matches xraca
xrama    ra_mirror ra_mirror vss vss sky130_fd_pr__nfet_01v8
+        w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                 $ mirror, 5 uA
xramb    replica_gate ra_mirror vss vss sky130_fd_pr__nfet_01v8
+        w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                 $ matches xrama
xracc    replica_gate vss sky130_fd_pr__cap_mim_m3_1
+        w=16 l=16                                               $ 0.5 pF, dominant pole of the outer loop
xrl      replica_drain load_gate vdd vdd sky130_fd_pr__pfet_01v8
+        w=8 l=1 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87          $ 10 uA
xr1      replica_drain replica_gate dummy vss sky130_fd_pr__nfet_03v3_nvt
+        w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58               $ native, V_GS near zero at 10 uA
xrs      vdd replica_gate dummy vss sky130_fd_pr__nfet_03v3_nvt
+        w=16 l=0.5 nf=2 ad=3.48 as=3.48 pd=24.87 ps=24.87       $ native, sources the sink current
xrf      vdd replica_drain replica_shift vss sky130_fd_pr__nfet_01v8
+        w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                 $ level shift
xrfb     replica_shift ibias vss vss sky130_fd_pr__nfet_01v8
+        w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                 $ 5 uA
xr2      dummy replica_shift vss vss sky130_fd_pr__nfet_01v8
+        w=60 l=0.15 nf=6 ad=10.15 as=10.15 pd=72.03 ps=72.03    $ sinks the source current

.ends cp_prop
