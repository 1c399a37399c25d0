* ---------------------------------------------------------------------------
* vreg_clk.sp : cascoded native follower for the clock rail
* ---------------------------------------------------------------------------

.subckt vreg_clk vdd vss vclk_ref vdd_clk

* ---------------------------------------------------------------------------
* Gate filters
* ---------------------------------------------------------------------------
* The follower gate is a tap on vclk_ref at a fixed ratio, and the replica in
* bias is built around that ratio. Neither filter resistor carries DC
* current, so the ratio holds at both gates.
xrdiv1   vclk_ref vtap vss sky130_fd_pr__res_high_po w=0.69 l=42    $ 20 kOhm, follower gate at 0.946 of vclk_ref
xrdiv2   vtap     vss  vss sky130_fd_pr__res_high_po w=0.69 l=750   $ 355 kOhm, 4 uA divider
xrfc     vclk_ref vcas vss sky130_fd_pr__res_high_po w=0.69 l=422   $ 200 kOhm, second pole on the cascode gate
xrff     vtap     vfol vss sky130_fd_pr__res_high_po w=0.69 l=422   $ 200 kOhm, second pole on the follower gate

* follower gate, 6 x 1.8 pF
xcf1      vfol     vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.8 pF unit, 30 um square
xcf2      vfol     vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.8 pF unit, 30 um square
xcf3      vfol     vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.8 pF unit, 30 um square
xcf4      vfol     vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.8 pF unit, 30 um square
xcf5      vfol     vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.8 pF unit, 30 um square
xcf6      vfol     vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.8 pF unit, 30 um square

* cascode gate, 14 x 1.8 pF, which also shunts its gate-source coupling from mid
xcc1      vcas     vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.8 pF unit, 30 um square
xcc2      vcas     vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.8 pF unit, 30 um square
xcc3      vcas     vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.8 pF unit, 30 um square
xcc4      vcas     vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.8 pF unit, 30 um square
xcc5      vcas     vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.8 pF unit, 30 um square
xcc6      vcas     vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.8 pF unit, 30 um square
xcc7      vcas     vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.8 pF unit, 30 um square
xcc8      vcas     vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.8 pF unit, 30 um square
xcc9      vcas     vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.8 pF unit, 30 um square
xcc10     vcas     vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.8 pF unit, 30 um square
xcc11     vcas     vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.8 pF unit, 30 um square
xcc12     vcas     vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.8 pF unit, 30 um square
xcc13     vcas     vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.8 pF unit, 30 um square
xcc14     vcas     vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.8 pF unit, 30 um square

* ---------------------------------------------------------------------------
* Cascode
* ---------------------------------------------------------------------------
* The cascode runs at low current density so that its V_GS stays small and
* both devices keep some saturation margin at 1.71 V.
xmc1     vdd vcas mid vss sky130_fd_pr__nfet_03v3_nvt
+        w=100 l=0.5 nf=4 ad=18.12 as=18.12 pd=126.4 ps=126.4 $ cascode, 3.2 mm in all keeps its V_GS low
xmc2     vdd vcas mid vss sky130_fd_pr__nfet_03v3_nvt
+        w=100 l=0.5 nf=4 ad=18.12 as=18.12 pd=126.4 ps=126.4 $ cascode, 3.2 mm in all keeps its V_GS low
xmc3     vdd vcas mid vss sky130_fd_pr__nfet_03v3_nvt
+        w=100 l=0.5 nf=4 ad=18.12 as=18.12 pd=126.4 ps=126.4 $ cascode, 3.2 mm in all keeps its V_GS low
xmc4     vdd vcas mid vss sky130_fd_pr__nfet_03v3_nvt
+        w=100 l=0.5 nf=4 ad=18.12 as=18.12 pd=126.4 ps=126.4 $ cascode, 3.2 mm in all keeps its V_GS low
xmc5     vdd vcas mid vss sky130_fd_pr__nfet_03v3_nvt
+        w=100 l=0.5 nf=4 ad=18.12 as=18.12 pd=126.4 ps=126.4 $ cascode, 3.2 mm in all keeps its V_GS low
xmc6     vdd vcas mid vss sky130_fd_pr__nfet_03v3_nvt
+        w=100 l=0.5 nf=4 ad=18.12 as=18.12 pd=126.4 ps=126.4 $ cascode, 3.2 mm in all keeps its V_GS low
xmc7     vdd vcas mid vss sky130_fd_pr__nfet_03v3_nvt
+        w=100 l=0.5 nf=4 ad=18.12 as=18.12 pd=126.4 ps=126.4 $ cascode, 3.2 mm in all keeps its V_GS low
xmc8     vdd vcas mid vss sky130_fd_pr__nfet_03v3_nvt
+        w=100 l=0.5 nf=4 ad=18.12 as=18.12 pd=126.4 ps=126.4 $ cascode, 3.2 mm in all keeps its V_GS low
xmc9     vdd vcas mid vss sky130_fd_pr__nfet_03v3_nvt
+        w=100 l=0.5 nf=4 ad=18.12 as=18.12 pd=126.4 ps=126.4 $ cascode, 3.2 mm in all keeps its V_GS low
xmc10    vdd vcas mid vss sky130_fd_pr__nfet_03v3_nvt
+        w=100 l=0.5 nf=4 ad=18.12 as=18.12 pd=126.4 ps=126.4 $ cascode, 3.2 mm in all keeps its V_GS low
xmc11    vdd vcas mid vss sky130_fd_pr__nfet_03v3_nvt
+        w=100 l=0.5 nf=4 ad=18.12 as=18.12 pd=126.4 ps=126.4 $ cascode, 3.2 mm in all keeps its V_GS low
xmc12    vdd vcas mid vss sky130_fd_pr__nfet_03v3_nvt
+        w=100 l=0.5 nf=4 ad=18.12 as=18.12 pd=126.4 ps=126.4 $ cascode, 3.2 mm in all keeps its V_GS low
xmc13    vdd vcas mid vss sky130_fd_pr__nfet_03v3_nvt
+        w=100 l=0.5 nf=4 ad=18.12 as=18.12 pd=126.4 ps=126.4 $ cascode, 3.2 mm in all keeps its V_GS low
xmc14    vdd vcas mid vss sky130_fd_pr__nfet_03v3_nvt
+        w=100 l=0.5 nf=4 ad=18.12 as=18.12 pd=126.4 ps=126.4 $ cascode, 3.2 mm in all keeps its V_GS low
xmc15    vdd vcas mid vss sky130_fd_pr__nfet_03v3_nvt
+        w=100 l=0.5 nf=4 ad=18.12 as=18.12 pd=126.4 ps=126.4 $ cascode, 3.2 mm in all keeps its V_GS low
xmc16    vdd vcas mid vss sky130_fd_pr__nfet_03v3_nvt
+        w=100 l=0.5 nf=4 ad=18.12 as=18.12 pd=126.4 ps=126.4 $ cascode, 3.2 mm in all keeps its V_GS low
xmc17    vdd vcas mid vss sky130_fd_pr__nfet_03v3_nvt
+        w=100 l=0.5 nf=4 ad=18.12 as=18.12 pd=126.4 ps=126.4 $ cascode, 3.2 mm in all keeps its V_GS low
xmc18    vdd vcas mid vss sky130_fd_pr__nfet_03v3_nvt
+        w=100 l=0.5 nf=4 ad=18.12 as=18.12 pd=126.4 ps=126.4 $ cascode, 3.2 mm in all keeps its V_GS low
xmc19    vdd vcas mid vss sky130_fd_pr__nfet_03v3_nvt
+        w=100 l=0.5 nf=4 ad=18.12 as=18.12 pd=126.4 ps=126.4 $ cascode, 3.2 mm in all keeps its V_GS low
xmc20    vdd vcas mid vss sky130_fd_pr__nfet_03v3_nvt
+        w=100 l=0.5 nf=4 ad=18.12 as=18.12 pd=126.4 ps=126.4 $ cascode, 3.2 mm in all keeps its V_GS low
xmc21    vdd vcas mid vss sky130_fd_pr__nfet_03v3_nvt
+        w=100 l=0.5 nf=4 ad=18.12 as=18.12 pd=126.4 ps=126.4 $ cascode, 3.2 mm in all keeps its V_GS low
xmc22    vdd vcas mid vss sky130_fd_pr__nfet_03v3_nvt
+        w=100 l=0.5 nf=4 ad=18.12 as=18.12 pd=126.4 ps=126.4 $ cascode, 3.2 mm in all keeps its V_GS low
xmc23    vdd vcas mid vss sky130_fd_pr__nfet_03v3_nvt
+        w=100 l=0.5 nf=4 ad=18.12 as=18.12 pd=126.4 ps=126.4 $ cascode, 3.2 mm in all keeps its V_GS low
xmc24    vdd vcas mid vss sky130_fd_pr__nfet_03v3_nvt
+        w=100 l=0.5 nf=4 ad=18.12 as=18.12 pd=126.4 ps=126.4 $ cascode, 3.2 mm in all keeps its V_GS low
xmc25    vdd vcas mid vss sky130_fd_pr__nfet_03v3_nvt
+        w=100 l=0.5 nf=4 ad=18.12 as=18.12 pd=126.4 ps=126.4 $ cascode, 3.2 mm in all keeps its V_GS low
xmc26    vdd vcas mid vss sky130_fd_pr__nfet_03v3_nvt
+        w=100 l=0.5 nf=4 ad=18.12 as=18.12 pd=126.4 ps=126.4 $ cascode, 3.2 mm in all keeps its V_GS low
xmc27    vdd vcas mid vss sky130_fd_pr__nfet_03v3_nvt
+        w=100 l=0.5 nf=4 ad=18.12 as=18.12 pd=126.4 ps=126.4 $ cascode, 3.2 mm in all keeps its V_GS low
xmc28    vdd vcas mid vss sky130_fd_pr__nfet_03v3_nvt
+        w=100 l=0.5 nf=4 ad=18.12 as=18.12 pd=126.4 ps=126.4 $ cascode, 3.2 mm in all keeps its V_GS low
xmc29    vdd vcas mid vss sky130_fd_pr__nfet_03v3_nvt
+        w=100 l=0.5 nf=4 ad=18.12 as=18.12 pd=126.4 ps=126.4 $ cascode, 3.2 mm in all keeps its V_GS low
xmc30    vdd vcas mid vss sky130_fd_pr__nfet_03v3_nvt
+        w=100 l=0.5 nf=4 ad=18.12 as=18.12 pd=126.4 ps=126.4 $ cascode, 3.2 mm in all keeps its V_GS low
xmc31    vdd vcas mid vss sky130_fd_pr__nfet_03v3_nvt
+        w=100 l=0.5 nf=4 ad=18.12 as=18.12 pd=126.4 ps=126.4 $ cascode, 3.2 mm in all keeps its V_GS low
xmc32    vdd vcas mid vss sky130_fd_pr__nfet_03v3_nvt
+        w=100 l=0.5 nf=4 ad=18.12 as=18.12 pd=126.4 ps=126.4 $ cascode, 3.2 mm in all keeps its V_GS low

* ---------------------------------------------------------------------------
* Follower
* ---------------------------------------------------------------------------
xmf1     mid vfol vdd_clk vss sky130_fd_pr__nfet_03v3_nvt
+        w=100 l=0.5 nf=4 ad=18.12 as=18.12 pd=126.4 ps=126.4 $ follower, 1.2 mm of 25 um fingers like the replica
xmf2     mid vfol vdd_clk vss sky130_fd_pr__nfet_03v3_nvt
+        w=100 l=0.5 nf=4 ad=18.12 as=18.12 pd=126.4 ps=126.4 $ follower, 1.2 mm of 25 um fingers like the replica
xmf3     mid vfol vdd_clk vss sky130_fd_pr__nfet_03v3_nvt
+        w=100 l=0.5 nf=4 ad=18.12 as=18.12 pd=126.4 ps=126.4 $ follower, 1.2 mm of 25 um fingers like the replica
xmf4     mid vfol vdd_clk vss sky130_fd_pr__nfet_03v3_nvt
+        w=100 l=0.5 nf=4 ad=18.12 as=18.12 pd=126.4 ps=126.4 $ follower, 1.2 mm of 25 um fingers like the replica
xmf5     mid vfol vdd_clk vss sky130_fd_pr__nfet_03v3_nvt
+        w=100 l=0.5 nf=4 ad=18.12 as=18.12 pd=126.4 ps=126.4 $ follower, 1.2 mm of 25 um fingers like the replica
xmf6     mid vfol vdd_clk vss sky130_fd_pr__nfet_03v3_nvt
+        w=100 l=0.5 nf=4 ad=18.12 as=18.12 pd=126.4 ps=126.4 $ follower, 1.2 mm of 25 um fingers like the replica
xmf7     mid vfol vdd_clk vss sky130_fd_pr__nfet_03v3_nvt
+        w=100 l=0.5 nf=4 ad=18.12 as=18.12 pd=126.4 ps=126.4 $ follower, 1.2 mm of 25 um fingers like the replica
xmf8     mid vfol vdd_clk vss sky130_fd_pr__nfet_03v3_nvt
+        w=100 l=0.5 nf=4 ad=18.12 as=18.12 pd=126.4 ps=126.4 $ follower, 1.2 mm of 25 um fingers like the replica
xmf9     mid vfol vdd_clk vss sky130_fd_pr__nfet_03v3_nvt
+        w=100 l=0.5 nf=4 ad=18.12 as=18.12 pd=126.4 ps=126.4 $ follower, 1.2 mm of 25 um fingers like the replica
xmf10    mid vfol vdd_clk vss sky130_fd_pr__nfet_03v3_nvt
+        w=100 l=0.5 nf=4 ad=18.12 as=18.12 pd=126.4 ps=126.4 $ follower, 1.2 mm of 25 um fingers like the replica
xmf11    mid vfol vdd_clk vss sky130_fd_pr__nfet_03v3_nvt
+        w=100 l=0.5 nf=4 ad=18.12 as=18.12 pd=126.4 ps=126.4 $ follower, 1.2 mm of 25 um fingers like the replica
xmf12    mid vfol vdd_clk vss sky130_fd_pr__nfet_03v3_nvt
+        w=100 l=0.5 nf=4 ad=18.12 as=18.12 pd=126.4 ps=126.4 $ follower, 1.2 mm of 25 um fingers like the replica

* ---------------------------------------------------------------------------
* Bleed
* ---------------------------------------------------------------------------
xrbleed  vdd_clk vss vss sky130_fd_pr__res_high_po w=5.73 l=10.7  $ 0.68 kOhm, 2 mA narrows the current range of the follower

* ---------------------------------------------------------------------------
* Rail decoupling, 22 x 1.8 pF
* ---------------------------------------------------------------------------
xcd1      vdd_clk  vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.8 pF unit, 30 um square
xcd2      vdd_clk  vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.8 pF unit, 30 um square
xcd3      vdd_clk  vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.8 pF unit, 30 um square
xcd4      vdd_clk  vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.8 pF unit, 30 um square
xcd5      vdd_clk  vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.8 pF unit, 30 um square
xcd6      vdd_clk  vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.8 pF unit, 30 um square
xcd7      vdd_clk  vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.8 pF unit, 30 um square
xcd8      vdd_clk  vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.8 pF unit, 30 um square
xcd9      vdd_clk  vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.8 pF unit, 30 um square
xcd10     vdd_clk  vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.8 pF unit, 30 um square
xcd11     vdd_clk  vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.8 pF unit, 30 um square
xcd12     vdd_clk  vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.8 pF unit, 30 um square
xcd13     vdd_clk  vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.8 pF unit, 30 um square
xcd14     vdd_clk  vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.8 pF unit, 30 um square
xcd15     vdd_clk  vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.8 pF unit, 30 um square
xcd16     vdd_clk  vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.8 pF unit, 30 um square
xcd17     vdd_clk  vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.8 pF unit, 30 um square
xcd18     vdd_clk  vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.8 pF unit, 30 um square
xcd19     vdd_clk  vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.8 pF unit, 30 um square
xcd20     vdd_clk  vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.8 pF unit, 30 um square
xcd21     vdd_clk  vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.8 pF unit, 30 um square
xcd22     vdd_clk  vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.8 pF unit, 30 um square

.ends vreg_clk
