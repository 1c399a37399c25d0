* ---------------------------------------------------------------------------
* cml2cmos.sp : CML to CMOS clock buffer on vdd_clk
* ---------------------------------------------------------------------------

.subckt cml2cmos vdd_clk vss in_p in_n out_p out_n

* Every inverter is built from one unit (1.5 um lvt nfet, 6.5 um pfet in two
* fingers), repeated rather than widened, so all stages share one trip point.
* The first three stages each carry a feedback resistor that holds the stage
* at that trip point. With the first stage alone self-biased, the signal
* rectified in later stages shifted their operating points, and the duty
* cycle fell to 34 % at ss with a 5.2 GHz clock.

* ---------------------------------------------------------------------------
* Input coupling and first stage
* ---------------------------------------------------------------------------
xcin_p in_p  g_p          sky130_fd_pr__cap_mim_m3_1 w=6 l=6                $ 72 fF, passes 85 % of the CML swing
xrfb_p a_p   g_p  vss     sky130_fd_pr__res_high_po w=0.35 l=19             $ 19 kOhm, holds the stage at its trip point
xn1pa  a_p   g_p  vss     vss     sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1
+      ad=0.435 as=0.435 pd=3.58 ps=3.58                                    $ stage 1, two units
xp1pa  a_p   g_p  vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 nf=2
+      ad=1.414 as=1.414 pd=10.62 ps=10.62                                  $ stage 1, two units
xn1pb  a_p   g_p  vss     vss     sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1
+      ad=0.435 as=0.435 pd=3.58 ps=3.58                                    $ stage 1, two units
xp1pb  a_p   g_p  vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 nf=2
+      ad=1.414 as=1.414 pd=10.62 ps=10.62                                  $ stage 1, two units

xcin_n in_n  g_n          sky130_fd_pr__cap_mim_m3_1 w=6 l=6                $ 72 fF, passes 85 % of the CML swing
xrfb_n a_n   g_n  vss     sky130_fd_pr__res_high_po w=0.35 l=19             $ 19 kOhm, holds the stage at its trip point
xn1na  a_n   g_n  vss     vss     sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1
+      ad=0.435 as=0.435 pd=3.58 ps=3.58                                    $ stage 1, two units
xp1na  a_n   g_n  vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 nf=2
+      ad=1.414 as=1.414 pd=10.62 ps=10.62                                  $ stage 1, two units
xn1nb  a_n   g_n  vss     vss     sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1
+      ad=0.435 as=0.435 pd=3.58 ps=3.58                                    $ stage 1, two units
xp1nb  a_n   g_n  vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 nf=2
+      ad=1.414 as=1.414 pd=10.62 ps=10.62                                  $ stage 1, two units

* ---------------------------------------------------------------------------
* Stage 2, self-biased
* ---------------------------------------------------------------------------
xrf2p  b_p   a_p  vss     sky130_fd_pr__res_high_po w=0.35 l=19             $ 19 kOhm, holds this stage at its trip point
xn2pa  b_p   a_p  vss     vss     sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1
+      ad=0.435 as=0.435 pd=3.58 ps=3.58                                    $ stage 2, two units
xp2pa  b_p   a_p  vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 nf=2
+      ad=1.414 as=1.414 pd=10.62 ps=10.62                                  $ stage 2, two units
xn2pb  b_p   a_p  vss     vss     sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1
+      ad=0.435 as=0.435 pd=3.58 ps=3.58                                    $ stage 2, two units
xp2pb  b_p   a_p  vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 nf=2
+      ad=1.414 as=1.414 pd=10.62 ps=10.62                                  $ stage 2, two units
xrf2n  b_n   a_n  vss     sky130_fd_pr__res_high_po w=0.35 l=19             $ 19 kOhm, holds this stage at its trip point
xn2na  b_n   a_n  vss     vss     sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1
+      ad=0.435 as=0.435 pd=3.58 ps=3.58                                    $ stage 2, two units
xp2na  b_n   a_n  vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 nf=2
+      ad=1.414 as=1.414 pd=10.62 ps=10.62                                  $ stage 2, two units
xn2nb  b_n   a_n  vss     vss     sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1
+      ad=0.435 as=0.435 pd=3.58 ps=3.58                                    $ stage 2, two units
xp2nb  b_n   a_n  vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 nf=2
+      ad=1.414 as=1.414 pd=10.62 ps=10.62                                  $ stage 2, two units

* ---------------------------------------------------------------------------
* Stage 3, self-biased
* ---------------------------------------------------------------------------
xrf3p  c_p   b_p  vss     sky130_fd_pr__res_high_po w=0.35 l=19             $ 19 kOhm, holds this stage at its trip point
xn3pa  c_p   b_p  vss     vss     sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1
+      ad=0.435 as=0.435 pd=3.58 ps=3.58                                    $ stage 3, two units
xp3pa  c_p   b_p  vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 nf=2
+      ad=1.414 as=1.414 pd=10.62 ps=10.62                                  $ stage 3, two units
xn3pb  c_p   b_p  vss     vss     sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1
+      ad=0.435 as=0.435 pd=3.58 ps=3.58                                    $ stage 3, two units
xp3pb  c_p   b_p  vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 nf=2
+      ad=1.414 as=1.414 pd=10.62 ps=10.62                                  $ stage 3, two units
xrf3n  c_n   b_n  vss     sky130_fd_pr__res_high_po w=0.35 l=19             $ 19 kOhm, holds this stage at its trip point
xn3na  c_n   b_n  vss     vss     sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1
+      ad=0.435 as=0.435 pd=3.58 ps=3.58                                    $ stage 3, two units
xp3na  c_n   b_n  vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 nf=2
+      ad=1.414 as=1.414 pd=10.62 ps=10.62                                  $ stage 3, two units
xn3nb  c_n   b_n  vss     vss     sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1
+      ad=0.435 as=0.435 pd=3.58 ps=3.58                                    $ stage 3, two units
xp3nb  c_n   b_n  vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 nf=2
+      ad=1.414 as=1.414 pd=10.62 ps=10.62                                  $ stage 3, two units

* ---------------------------------------------------------------------------
* Output drivers
* ---------------------------------------------------------------------------
xn4pa  out_p c_p  vss     vss     sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1
+      ad=0.435 as=0.435 pd=3.58 ps=3.58                                    $ driver, four units for 70 fF up to 2.6 GHz
xp4pa  out_p c_p  vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 nf=2
+      ad=1.414 as=1.414 pd=10.62 ps=10.62                                  $ driver, four units for 70 fF up to 2.6 GHz
xn4pb  out_p c_p  vss     vss     sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1
+      ad=0.435 as=0.435 pd=3.58 ps=3.58                                    $ driver, four units for 70 fF up to 2.6 GHz
xp4pb  out_p c_p  vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 nf=2
+      ad=1.414 as=1.414 pd=10.62 ps=10.62                                  $ driver, four units for 70 fF up to 2.6 GHz
xn4pc  out_p c_p  vss     vss     sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1
+      ad=0.435 as=0.435 pd=3.58 ps=3.58                                    $ driver, four units for 70 fF up to 2.6 GHz
xp4pc  out_p c_p  vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 nf=2
+      ad=1.414 as=1.414 pd=10.62 ps=10.62                                  $ driver, four units for 70 fF up to 2.6 GHz
xn4pd  out_p c_p  vss     vss     sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1
+      ad=0.435 as=0.435 pd=3.58 ps=3.58                                    $ driver, four units for 70 fF up to 2.6 GHz
xp4pd  out_p c_p  vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 nf=2
+      ad=1.414 as=1.414 pd=10.62 ps=10.62                                  $ driver, four units for 70 fF up to 2.6 GHz
xn4na  out_n c_n  vss     vss     sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1
+      ad=0.435 as=0.435 pd=3.58 ps=3.58                                    $ driver, four units for 70 fF up to 2.6 GHz
xp4na  out_n c_n  vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 nf=2
+      ad=1.414 as=1.414 pd=10.62 ps=10.62                                  $ driver, four units for 70 fF up to 2.6 GHz
xn4nb  out_n c_n  vss     vss     sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1
+      ad=0.435 as=0.435 pd=3.58 ps=3.58                                    $ driver, four units for 70 fF up to 2.6 GHz
xp4nb  out_n c_n  vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 nf=2
+      ad=1.414 as=1.414 pd=10.62 ps=10.62                                  $ driver, four units for 70 fF up to 2.6 GHz
xn4nc  out_n c_n  vss     vss     sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1
+      ad=0.435 as=0.435 pd=3.58 ps=3.58                                    $ driver, four units for 70 fF up to 2.6 GHz
xp4nc  out_n c_n  vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 nf=2
+      ad=1.414 as=1.414 pd=10.62 ps=10.62                                  $ driver, four units for 70 fF up to 2.6 GHz
xn4nd  out_n c_n  vss     vss     sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1
+      ad=0.435 as=0.435 pd=3.58 ps=3.58                                    $ driver, four units for 70 fF up to 2.6 GHz
xp4nd  out_n c_n  vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 nf=2
+      ad=1.414 as=1.414 pd=10.62 ps=10.62                                  $ driver, four units for 70 fF up to 2.6 GHz

.ends cml2cmos
