* ---------------------------------------------------------------------------
* cp_int.sp : integral charge pump with hold, preset and C_int
* ---------------------------------------------------------------------------

.subckt cp_int vdd vss up upb dn dnb trim4 trim3 trim2 trim1 trim0 hold preset
+ ibias vpre vctl_i

* ---------------------------------------------------------------------------
* Sink DAC, 2.33 uA a unit
* ---------------------------------------------------------------------------
* Single fingers, because sub-micron nf splits hit model-bin failures.
* The source DAC repeats every bit, so the up/dn ratio holds at any code.
xnd0     sink_bit0 ibias vss vss sky130_fd_pr__nfet_01v8
+        w=0.4475 l=1 ad=0.1298 as=0.1298 pd=1.475 ps=1.475      $ 2.33 uA, 1/12 of the cp_prop bit
xnd1     sink_bit1 ibias vss vss sky130_fd_pr__nfet_01v8
+        w=0.895 l=1 ad=0.2596 as=0.2596 pd=2.37 ps=2.37         $ 4.67 uA, 1/12 of the cp_prop bit
xnd2     sink_bit2 ibias vss vss sky130_fd_pr__nfet_01v8
+        w=1.79 l=1 ad=0.5191 as=0.5191 pd=4.16 ps=4.16          $ 9.33 uA, 1/12 of the cp_prop bit
xnd3     sink_bit3 ibias vss vss sky130_fd_pr__nfet_01v8
+        w=3.58 l=1 ad=1.0382 as=1.0382 pd=7.74 ps=7.74          $ 18.7 uA, 1/12 of the cp_prop bit
xnd4     sink_bit4 ibias vss vss sky130_fd_pr__nfet_01v8
+        w=7.16 l=1 ad=2.0764 as=2.0764 pd=14.9 ps=14.9          $ 37.3 uA, 1/12 of the cp_prop bit
xnt0     sink_tail trim0 sink_bit0 vss sky130_fd_pr__nfet_01v8
+        w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ small drop at vctl_i 0.45 V
xnt1     sink_tail trim1 sink_bit1 vss sky130_fd_pr__nfet_01v8
+        w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58          $ small drop at vctl_i 0.45 V
xnt2     sink_tail trim2 sink_bit2 vss sky130_fd_pr__nfet_01v8
+        w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ small drop at vctl_i 0.45 V
xnt3     sink_tail trim3 sink_bit3 vss sky130_fd_pr__nfet_01v8
+        w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ small drop at vctl_i 0.45 V
xnt4     sink_tail trim4 sink_bit4 vss sky130_fd_pr__nfet_01v8
+        w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58              $ small drop at vctl_i 0.45 V

* ---------------------------------------------------------------------------
* Source DAC and PMOS mirror 1:1
* ---------------------------------------------------------------------------
xpd0     ref_bit0 ibias vss vss sky130_fd_pr__nfet_01v8
+        w=0.4475 l=1 ad=0.1298 as=0.1298 pd=1.475 ps=1.475      $ copy of the sink bit
xpd1     ref_bit1 ibias vss vss sky130_fd_pr__nfet_01v8
+        w=0.895 l=1 ad=0.2596 as=0.2596 pd=2.37 ps=2.37         $ copy of the sink bit
xpd2     ref_bit2 ibias vss vss sky130_fd_pr__nfet_01v8
+        w=1.79 l=1 ad=0.5191 as=0.5191 pd=4.16 ps=4.16          $ copy of the sink bit
xpd3     ref_bit3 ibias vss vss sky130_fd_pr__nfet_01v8
+        w=3.58 l=1 ad=1.0382 as=1.0382 pd=7.74 ps=7.74          $ copy of the sink bit
xpd4     ref_bit4 ibias vss vss sky130_fd_pr__nfet_01v8
+        w=7.16 l=1 ad=2.0764 as=2.0764 pd=14.9 ps=14.9          $ copy of the sink bit
xpt0     ref_tail trim0 ref_bit0 vss sky130_fd_pr__nfet_01v8
+        w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ copy of the sink switch
xpt1     ref_tail trim1 ref_bit1 vss sky130_fd_pr__nfet_01v8
+        w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58          $ copy of the sink switch
xpt2     ref_tail trim2 ref_bit2 vss sky130_fd_pr__nfet_01v8
+        w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ copy of the sink switch
xpt3     ref_tail trim3 ref_bit3 vss sky130_fd_pr__nfet_01v8
+        w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ copy of the sink switch
xpt4     ref_tail trim4 ref_bit4 vss sky130_fd_pr__nfet_01v8
+        w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58              $ copy of the sink switch
* The copy DAC sinks through xtrack, a native follower from vctl_i, so its
* drain sits near sink_tail at every vctl_i and the source current follows
* the sink current where the sink DAC runs short of headroom (vctl_i 0.45 V).
* A fixed copy drain at source_gate left the sink 6 % weak at vctl_i 0.45 V
* and code 31 at ss.
xtrack   source_gate vctl_i ref_tail vss sky130_fd_pr__nfet_03v3_nvt
+        w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58               $ native, drop near that of xupo
* xpr is 4.8 % short of xpo, which centres the offset over the codes and
* vctl_i levels at tt, ss and ff.
xpr      source_ref source_gate vdd vdd sky130_fd_pr__pfet_01v8
+        w=60.9 l=1 nf=8 ad=9.934 as=9.934 pd=71.12 ps=71.12     $ xpo less 4.8 %
xprs     source_gate vss source_ref vdd sky130_fd_pr__pfet_01v8
+        w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ copy of xdno, puts xpr at the source drop
xpo      source_mirror source_gate vdd vdd sky130_fd_pr__pfet_01v8
+        w=64 l=1 nf=8 ad=10.44 as=10.44 pd=74.61 ps=74.61       $ holds its current at vctl_i 1.25 V on 1.71 V
xstop    source_tail stop source_mirror vdd sky130_fd_pr__pfet_01v8
+        w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58              $ open while vctl_i is above v_stop

* ---------------------------------------------------------------------------
* Source stop against varactor oxide stress
* ---------------------------------------------------------------------------
* Above v_stop (1.33 V) the comparator opens xstop, so vctl_i cannot rise to
* where the varactor gate-to-well voltage passes 1.95 V. The sink side keeps
* working, so the loop can pull vctl_i back.
* The 10 uA copy is eight L = 1 devices in series, so it keeps the threshold
* of the ibias reference at every corner while its area holds the mismatch
* of the level near 0.5 %. A single L = 8 device tracked the corners 2 %
* worse. Every device of the copy carries DC only.
xssn1    stop_diode ibias stop_stack1 vss sky130_fd_pr__nfet_01v8
+        w=17.72 l=1 nf=2 ad=3.8541 as=3.8541 pd=27.45 ps=27.45  $ eight in series, 10 uA
xssn2    stop_stack1 ibias stop_stack2 vss sky130_fd_pr__nfet_01v8
+        w=17.72 l=1 nf=2 ad=3.8541 as=3.8541 pd=27.45 ps=27.45  $ stack of 8, see above
xssn3    stop_stack2 ibias stop_stack3 vss sky130_fd_pr__nfet_01v8
+        w=17.72 l=1 nf=2 ad=3.8541 as=3.8541 pd=27.45 ps=27.45  $ stack of 8, see above
xssn4    stop_stack3 ibias stop_stack4 vss sky130_fd_pr__nfet_01v8
+        w=17.72 l=1 nf=2 ad=3.8541 as=3.8541 pd=27.45 ps=27.45  $ stack of 8, see above
xssn5    stop_stack4 ibias stop_stack5 vss sky130_fd_pr__nfet_01v8
+        w=17.72 l=1 nf=2 ad=3.8541 as=3.8541 pd=27.45 ps=27.45  $ stack of 8, see above
xssn6    stop_stack5 ibias stop_stack6 vss sky130_fd_pr__nfet_01v8
+        w=17.72 l=1 nf=2 ad=3.8541 as=3.8541 pd=27.45 ps=27.45  $ stack of 8, see above
xssn7    stop_stack6 ibias stop_stack7 vss sky130_fd_pr__nfet_01v8
+        w=17.72 l=1 nf=2 ad=3.8541 as=3.8541 pd=27.45 ps=27.45  $ stack of 8, see above
xssn8    stop_stack7 ibias vss vss sky130_fd_pr__nfet_01v8
+        w=17.72 l=1 nf=2 ad=3.8541 as=3.8541 pd=27.45 ps=27.45  $ stack of 8, see above
xssd     stop_diode stop_diode vdd vdd sky130_fd_pr__pfet_01v8
+        w=64 l=8 nf=8 ad=10.44 as=10.44 pd=74.61 ps=74.61       $ long and large for matching, copy follows its drain less
xssm     v_stop stop_diode vdd vdd sky130_fd_pr__pfet_01v8
+        w=64 l=8 nf=8 ad=10.44 as=10.44 pd=74.61 ps=74.61       $ matches xssd
* The resistor is 3.9 % above 1.33 V / 10 uA, which makes up for the copy's
* low current at its 0.5 V drain drop and puts v_stop at 1.26 V (ss) to
* 1.34 V (ff).
xsres    v_stop vss vss sky130_fd_pr__res_high_po
+        w=0.69 l=292                                            $ 138 kOhm
xscap    v_stop vss sky130_fd_pr__cap_mim_m3_1
+        w=22.2 l=22.2                                           $ 1 pF against comparator kickback

xsct     cmp_tail ibias vss vss sky130_fd_pr__nfet_01v8
+        w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58                 $ 20 uA, vctl_i peaks within 30 mV above v_stop
xsca     cmp_mirror vctl_i cmp_tail vss sky130_fd_pr__nfet_01v8
+        w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58               $ gate load only on vctl_i
xscb     cmp_amp v_stop cmp_tail vss sky130_fd_pr__nfet_01v8
+        w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58               $ matches xsca
xspa     cmp_mirror cmp_mirror vdd vdd sky130_fd_pr__pfet_01v8
+        w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58               $ mirror load
xspb     cmp_amp cmp_mirror vdd vdd sky130_fd_pr__pfet_01v8
+        w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58               $ matches xspa
xscs     cmp_stage cmp_amp vdd vdd sky130_fd_pr__pfet_01v8
+        w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58             $ twice xspa, balances xscn
xscn     cmp_stage ibias vss vss sky130_fd_pr__nfet_01v8
+        w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58                 $ 20 uA
xsin     stop cmp_stage vss vss sky130_fd_pr__nfet_01v8
+        w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ minimum inverter
xsip     stop cmp_stage vdd vdd sky130_fd_pr__pfet_01v8
+        w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ minimum inverter

* ---------------------------------------------------------------------------
* Hold gating
* ---------------------------------------------------------------------------
* Both sides start from the complement PFD output (upb, dnb) through the
* same NOR, so the up and dn pulses cross the same threshold. dnb also
* drives one input of the dn dummy NOR, about 2 fF more than upb carries.
* A 1.4 V input leaves a pfet_01v8 off because its threshold is near 1 V.
xugn1    u_nor upb vss vss sky130_fd_pr__nfet_01v8
+        w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ nor pull-down
xugn2    u_nor hold vss vss sky130_fd_pr__nfet_01v8
+        w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ nor pull-down
xugp1    u_stack hold vdd vdd sky130_fd_pr__pfet_01v8
+        w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ stacked pull-up, twice the width
xugp2    u_nor upb u_stack vdd sky130_fd_pr__pfet_01v8
+        w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ stacked pull-up, twice the width
xdgn1    d_nor dnb vss vss sky130_fd_pr__nfet_01v8
+        w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ nor pull-down
xdgn2    d_nor hold vss vss sky130_fd_pr__nfet_01v8
+        w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ nor pull-down
xdgp1    d_stack hold vdd vdd sky130_fd_pr__pfet_01v8
+        w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ stacked pull-up, twice the width
xdgp2    d_nor dnb d_stack vdd sky130_fd_pr__pfet_01v8
+        w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ stacked pull-up, twice the width

* The up switch is two inverters from its NOR and the dn switch one. Both
* switch gates are driven hard, because each switch turns on at a gate
* voltage that follows vctl_i, and the slower gates of the first cut turned
* that into 33 ps of offset spread from vctl_i 0.45 to 1.2 V at ss. xuan and
* xuap set the balance between the paths, so their width is a trim (1.2
* times the minimum moves the offset by about +4.5 ps at tt against this
* 1.5 times).
xuan     u_inv u_nor vss vss sky130_fd_pr__nfet_01v8
+        w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84       $ balance trim, see above
xuap     u_inv u_nor vdd vdd sky130_fd_pr__pfet_01v8
+        w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58          $ balance trim, see above
xubn     up_gated u_inv vss vss sky130_fd_pr__nfet_01v8
+        w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1         $ sharp edge on the nfet switch
xubp     up_gated u_inv vdd vdd sky130_fd_pr__pfet_01v8
+        w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18          $ sharp edge on the nfet switch
xdin     dnb_gated d_nor vss vss sky130_fd_pr__nfet_01v8
+        w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1         $ sharp edge on the pfet switch
xdip     dnb_gated d_nor vdd vdd sky130_fd_pr__pfet_01v8
+        w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58              $ sharp edge on the pfet switch

* Each pair makes before it breaks at both ends of a pulse. A dummy turns
* off only after its main switch gate has switched, and turns back on from
* the earlier node (u_nor, dnb) before the main switch gate returns. With a
* dummy that followed its main gate one inverter later, the tail floated at
* the end of every pulse, and about half of the xupo channel charge stayed
* on vctl_i (1 fC of net sink a cycle at vctl_i 0.45 V, tt).
xuqn1    upb_gated up_gated dummy_stack vss sky130_fd_pr__nfet_01v8
+        w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       $ nand of up_gated and u_nor
xuqn2    dummy_stack u_nor vss vss sky130_fd_pr__nfet_01v8
+        w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       $ series pair, twice the minimum
xuqp1    upb_gated up_gated vdd vdd sky130_fd_pr__pfet_01v8
+        w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ nand pull-up
xuqp2    upb_gated u_nor vdd vdd sky130_fd_pr__pfet_01v8
+        w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ early edge at the pulse end
xdqn1    dn_gated dnb_gated vss vss sky130_fd_pr__nfet_01v8
+        w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ nor of dnb_gated and dnb
xdqn2    dn_gated dnb vss vss sky130_fd_pr__nfet_01v8
+        w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ early edge at the pulse end
xdqp1    dummy_pstack dnb vdd vdd sky130_fd_pr__pfet_01v8
+        w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ stacked pull-up, twice the width
xdqp2    dn_gated dnb_gated dummy_pstack vdd sky130_fd_pr__pfet_01v8
+        w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ stacked pull-up, twice the width

* ---------------------------------------------------------------------------
* Steering pairs
* ---------------------------------------------------------------------------
xupo     vctl_i up_gated sink_tail vss sky130_fd_pr__nfet_01v8
+        w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ narrow for low channel charge, 0.13 V drop at code 31
xupd     dummy upb_gated sink_tail vss sky130_fd_pr__nfet_01v8
+        w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ matches xupo
xdno     vctl_i dnb_gated source_tail vdd sky130_fd_pr__pfet_01v8
+        w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ narrow for low channel charge
xdnd     dummy dn_gated source_tail vdd sky130_fd_pr__pfet_01v8
+        w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ matches xdno

* ---------------------------------------------------------------------------
* Preset switch and C_int
* ---------------------------------------------------------------------------
xpre     vctl_i preset vpre vss sky130_fd_pr__nfet_03v3_nvt
+        w=8 l=0.9 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87        $ native, on at any vctl_i, longest against leakage
xci      vctl_i vss sky130_fd_pr__cap_mim_m3_1
+        w=70.6 l=70.6                                           $ 10 pF

* ---------------------------------------------------------------------------
* Dummy-node follower
* ---------------------------------------------------------------------------
* The follower is far too slow to hold the dummy node while one side alone
* steers into vctl_i (about 25 ps each cycle, since the dn switch turns on
* first). Without xdhold the node moved by 0.1 V, disturbed the sink tail
* and cut the pump gain at vctl_i 0.45 V by a quarter.
xdhold   dummy vss sky130_fd_pr__cap_mim_m3_1
+        w=22.2 l=22.2                                           $ 1 pF, 3 mV for 72 uA over 40 ps
xbn      load_gate ibias vss vss sky130_fd_pr__nfet_01v8
+        w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                 $ 10 uA
xbp      load_gate load_gate vdd vdd sky130_fd_pr__pfet_01v8
+        w=8 l=1 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87          $ diode, 10 uA
xpcn     cascode_gate ibias vss vss sky130_fd_pr__nfet_01v8
+        w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                 $ 5 uA
xpcp     cascode_gate cascode_gate vdd vdd sky130_fd_pr__pfet_01v8
+        w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                 $ narrow diode, folds sit 0.2 V below vdd
xrat     ra_tail ibias vss vss sky130_fd_pr__nfet_01v8
+        w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                 $ 5 uA
xrana    ra_fold_a vctl_i ra_tail vss sky130_fd_pr__nfet_03v3_nvt
+        w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58               $ native pair, gate load only on vctl_i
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
+        w=1.4 l=0.5 ad=0.406 as=0.406 pd=3.38 ps=3.38           $ native, V_GS near zero at 10 uA
xrs      vdd replica_gate dummy vss sky130_fd_pr__nfet_03v3_nvt
+        w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58               $ native, sources the sink current
xrf      vdd replica_drain replica_shift vss sky130_fd_pr__nfet_01v8
+        w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                 $ level shift
xrfb     replica_shift ibias vss vss sky130_fd_pr__nfet_01v8
+        w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                 $ 5 uA
xr2      dummy replica_shift vss vss sky130_fd_pr__nfet_01v8
+        w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58              $ sinks the source current

.ends cp_int
