* ---------------------------------------------------------------------------
* vwin.sp : vctl_i window comparators with hysteresis
* ---------------------------------------------------------------------------

.subckt vwin vdd vss vctl_i vwin_lo vwin_hi vi_low vi_high

* ---------------------------------------------------------------------------
* Local bias
* ---------------------------------------------------------------------------
xrb      vdd bias_gate vss sky130_fd_pr__res_high_po
+        w=0.35 l=200                                            $ 200 kOhm, about 5 uA
xbd      bias_gate bias_gate vss vss sky130_fd_pr__nfet_01v8
+        w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                 $ diode for the 5 uA tails

* ---------------------------------------------------------------------------
* Low comparator, native pair for the 0.55 V threshold
* ---------------------------------------------------------------------------
* xlh adds about 10 % to xlb while vi_low is high, so the threshold moves
* up by a few mV and the flag cannot chatter.
xlt      lo_tail bias_gate vss vss sky130_fd_pr__nfet_01v8
+        w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                 $ 5 uA
xla      lo_mirror vctl_i lo_tail vss sky130_fd_pr__nfet_03v3_nvt
+        w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58               $ native, works at 0.45 V
xlb      lo_amp vwin_lo lo_tail vss sky130_fd_pr__nfet_03v3_nvt
+        w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58               $ matches xla
xlh      lo_amp vwin_lo lo_hyst vss sky130_fd_pr__nfet_03v3_nvt
+        w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        $ 10 % of xlb
xlhs     lo_hyst vi_low lo_tail vss sky130_fd_pr__nfet_01v8
+        w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ minimum switch
xlpa     lo_mirror lo_mirror vdd vdd sky130_fd_pr__pfet_01v8
+        w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58             $ wide, keeps the pair drains high
xlpb     lo_amp lo_mirror vdd vdd sky130_fd_pr__pfet_01v8
+        w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58             $ matches xlpa
xlcs     lo_stage lo_amp vdd vdd sky130_fd_pr__pfet_01v8
+        w=16 l=0.5 nf=2 ad=3.48 as=3.48 pd=24.87 ps=24.87       $ twice xlpa, balances xlcn
xlcn     lo_stage bias_gate vss vss sky130_fd_pr__nfet_01v8
+        w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                 $ 5 uA
* A Schmitt stage follows the slow second stage, because kickback from the
* flag edge made a plain inverter chatter at ss.
xlsn1    lo_sn lo_stage vss vss sky130_fd_pr__nfet_01v8
+        w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ Schmitt stack
xlsn2    lo_inv lo_stage lo_sn vss sky130_fd_pr__nfet_01v8
+        w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ Schmitt stack
xlsn3    lo_sn lo_inv vdd vss sky130_fd_pr__nfet_01v8
+        w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ Schmitt feedback
xlsp1    lo_sp lo_stage vdd vdd sky130_fd_pr__pfet_01v8
+        w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ Schmitt stack
xlsp2    lo_inv lo_stage lo_sp vdd sky130_fd_pr__pfet_01v8
+        w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ Schmitt stack
xlsp3    lo_sp lo_inv vss vdd sky130_fd_pr__pfet_01v8
+        w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ Schmitt feedback
xli2n    vi_low lo_inv vss vss sky130_fd_pr__nfet_01v8
+        w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ minimum inverter
xli2p    vi_low lo_inv vdd vdd sky130_fd_pr__pfet_01v8
+        w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ minimum inverter

* ---------------------------------------------------------------------------
* High comparator, standard pair for the 1.25 V threshold
* ---------------------------------------------------------------------------
xht      hi_tail bias_gate vss vss sky130_fd_pr__nfet_01v8
+        w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                 $ 5 uA
xha      hi_mirror vwin_hi hi_tail vss sky130_fd_pr__nfet_01v8
+        w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58               $ standard Vt, works at 1.25 V
xhb      hi_amp vctl_i hi_tail vss sky130_fd_pr__nfet_01v8
+        w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58               $ matches xha
xhh      hi_amp vctl_i hi_hyst vss sky130_fd_pr__nfet_01v8
+        w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        $ 10 % of xhb
xhhs     hi_hyst vi_high hi_tail vss sky130_fd_pr__nfet_01v8
+        w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ minimum switch
xhpa     hi_mirror hi_mirror vdd vdd sky130_fd_pr__pfet_01v8
+        w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58             $ wide, keeps the pair drains high
xhpb     hi_amp hi_mirror vdd vdd sky130_fd_pr__pfet_01v8
+        w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58             $ matches xhpa
xhcs     hi_stage hi_amp vdd vdd sky130_fd_pr__pfet_01v8
+        w=16 l=0.5 nf=2 ad=3.48 as=3.48 pd=24.87 ps=24.87       $ twice xhpa, balances xhcn
xhcn     hi_stage bias_gate vss vss sky130_fd_pr__nfet_01v8
+        w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                 $ 5 uA
xhsn1    hi_sn hi_stage vss vss sky130_fd_pr__nfet_01v8
+        w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ Schmitt stack
xhsn2    hi_inv hi_stage hi_sn vss sky130_fd_pr__nfet_01v8
+        w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ Schmitt stack
xhsn3    hi_sn hi_inv vdd vss sky130_fd_pr__nfet_01v8
+        w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ Schmitt feedback
xhsp1    hi_sp hi_stage vdd vdd sky130_fd_pr__pfet_01v8
+        w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ Schmitt stack
xhsp2    hi_inv hi_stage hi_sp vdd sky130_fd_pr__pfet_01v8
+        w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ Schmitt stack
xhsp3    hi_sp hi_inv vss vdd sky130_fd_pr__pfet_01v8
+        w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ Schmitt feedback
xhi2n    vi_high hi_inv vss vss sky130_fd_pr__nfet_01v8
+        w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ minimum inverter
xhi2p    vi_high hi_inv vdd vdd sky130_fd_pr__pfet_01v8
+        w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ minimum inverter

.ends vwin
