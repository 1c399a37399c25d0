* ---------------------------------------------------------------------------
* cml_div2.sp : CML quadrature divide-by-2 with AC-coupled clock
* ---------------------------------------------------------------------------

.subckt cml_div2 vdd vss nbias clk_p clk_n i_p i_n q_p q_n

* ---------------------------------------------------------------------------
* Tail bias and clock gate bias
* ---------------------------------------------------------------------------
* nbias sits one resistor drop (0.3 V) above the mirror diode, about 1.0 V,
* and that node biases the clock gates, so the tail keeps its headroom.
xrb    nbias nref  vss sky130_fd_pr__res_high_po w=0.69 l=8.3              $ 4.5 kOhm, 0.45 V at 100 uA
xmref  nref  nref  vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=1
+      ad=1.74 as=1.74 pd=12.58 ps=12.58                                    $ one tail finger, 100 uA
xcnb   nbias vss   sky130_fd_pr__cap_mim_m3_1 w=20 l=20                    $ clock bias decoupling, 0.8 pF
xcnr   nref  vss   sky130_fd_pr__cap_mim_m3_1 w=20 l=20                    $ tail gate decoupling, 0.8 pF

xcck_p clk_p ck_p  sky130_fd_pr__cap_mim_m3_1 w=7 l=7                      $ 100 fF, 4x the switch gates
xcck_n clk_n ck_n  sky130_fd_pr__cap_mim_m3_1 w=7 l=7                      $ 100 fF, 4x the switch gates
xrck_p nbias ck_p  vss sky130_fd_pr__res_high_po w=0.35 l=19              $ 20 kOhm, corner far below 4.4 GHz
xrck_n nbias ck_n  vss sky130_fd_pr__res_high_po w=0.35 l=19              $ 20 kOhm, corner far below 4.4 GHz

* ---------------------------------------------------------------------------
* Master latch (I), transparent while ck_p is high
* ---------------------------------------------------------------------------
xrmp   vdd   i_p   vss sky130_fd_pr__res_high_po w=2.85 l=1.55             $ 320 Ohm, 0.5 V swing at 1.6 mA
xrmn   vdd   i_n   vss sky130_fd_pr__res_high_po w=2.85 l=1.55             $ 320 Ohm, 0.5 V swing at 1.6 mA
xmmd1  i_n   q_n   mtrk  vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4
+      ad=2.175 as=2.175 pd=16.45 ps=16.45                                    $ track pair, full steering at 0.25 V
xmmd2  i_p   q_p   mtrk  vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4
+      ad=2.175 as=2.175 pd=16.45 ps=16.45                                    $ track pair, full steering at 0.25 V
xmmx1  i_n   i_p   mhld  vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4
+      ad=2.175 as=2.175 pd=16.45 ps=16.45                                    $ hold pair, loop gain above 1
xmmx2  i_p   i_n   mhld  vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4
+      ad=2.175 as=2.175 pd=16.45 ps=16.45                                    $ hold pair, loop gain above 1
xmmc1  mtrk  ck_p  mtail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=6
+      ad=4.06 as=4.06 pd=30.03 ps=30.03                                  $ clock switch, small gate for the tank
xmmc2  mhld  ck_n  mtail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=6
+      ad=4.06 as=4.06 pd=30.03 ps=30.03                                  $ clock switch, small gate for the tank
xmmt   mtail nref  vss   vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.5 nf=16
+      ad=14.79 as=14.79 pd=106.9 ps=106.9                                  $ 16 reference fingers, 1.6 mA

* ---------------------------------------------------------------------------
* Slave latch (Q), transparent while ck_n is high
* ---------------------------------------------------------------------------
xrsp   vdd   q_p   vss sky130_fd_pr__res_high_po w=2.85 l=1.55             $ 320 Ohm, 0.5 V swing at 1.6 mA
xrsn   vdd   q_n   vss sky130_fd_pr__res_high_po w=2.85 l=1.55             $ 320 Ohm, 0.5 V swing at 1.6 mA
xmsd1  q_n   i_p   strk  vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4
+      ad=2.175 as=2.175 pd=16.45 ps=16.45                                    $ track pair, full steering at 0.25 V
xmsd2  q_p   i_n   strk  vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4
+      ad=2.175 as=2.175 pd=16.45 ps=16.45                                    $ track pair, full steering at 0.25 V
xmsx1  q_n   q_p   shld  vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4
+      ad=2.175 as=2.175 pd=16.45 ps=16.45                                    $ hold pair, loop gain above 1
xmsx2  q_p   q_n   shld  vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4
+      ad=2.175 as=2.175 pd=16.45 ps=16.45                                    $ hold pair, loop gain above 1
xmsc1  strk  ck_n  stail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=6
+      ad=4.06 as=4.06 pd=30.03 ps=30.03                                  $ clock switch, small gate for the tank
xmsc2  shld  ck_p  stail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=6
+      ad=4.06 as=4.06 pd=30.03 ps=30.03                                  $ clock switch, small gate for the tank
xmst   stail nref  vss   vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.5 nf=16
+      ad=14.79 as=14.79 pd=106.9 ps=106.9                                  $ 16 reference fingers, 1.6 mA

.ends cml_div2
