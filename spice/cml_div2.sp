* ---------------------------------------------------------------------------
* cml_div2.sp : CML quadrature divide-by-2 with AC-coupled clock
* ---------------------------------------------------------------------------

.subckt cml_div2 vdd vss nbias clk_p clk_n i_p i_n q_p q_n

* ---------------------------------------------------------------------------
* Tail bias and clock gate bias
* ---------------------------------------------------------------------------
* nbias is lifted one resistor drop (0.52 V) above the mirror diode to about
* 1.27 V, and that node biases the clock gates through resistors. At ss the
* tail and the clock switches then share the headroom, each staying about
* 0.1 V above its saturation voltage while the clock crosses.
xrb    nbias nref  vss sky130_fd_pr__res_high_po w=0.69 l=10                $ 5.2 kOhm, clock bias 0.52 V above the diode
xmref  nref  nref  vss   vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=1
+      ad=1.74 as=1.74 pd=12.58 ps=12.58                                    $ one tail finger, 0.2 V saturation at 100 uA
xcnb   nbias vss   sky130_fd_pr__cap_mim_m3_1 w=20 l=20                     $ 0.8 pF, clock bias decoupling
xcnr   nref  vss   sky130_fd_pr__cap_mim_m3_1 w=20 l=20                     $ 0.8 pF, tail gate decoupling

* The top plate (c0) faces the tank to keep the bottom-plate parasitic off it.
xcck_p clk_p ck_p  sky130_fd_pr__cap_mim_m3_1 w=6 l=6                       $ 72 fF, 27 fF seen from the tank
xcck_n clk_n ck_n  sky130_fd_pr__cap_mim_m3_1 w=6 l=6                       $ 72 fF, 27 fF seen from the tank
xrck_p nbias ck_p  vss sky130_fd_pr__res_high_po w=0.35 l=19                $ 19 kOhm, high-pass corner near 70 MHz
xrck_n nbias ck_n  vss sky130_fd_pr__res_high_po w=0.35 l=19                $ 19 kOhm, high-pass corner near 70 MHz

* ---------------------------------------------------------------------------
* Master latch (I), transparent while ck_p is high
* ---------------------------------------------------------------------------
xrmp   vdd   i_p   vss sky130_fd_pr__res_high_po w=2.85 l=1.4               $ 303 Ohm, 0.58 V swing at 2.0 mA
xrmn   vdd   i_n   vss sky130_fd_pr__res_high_po w=2.85 l=1.4               $ 303 Ohm, 0.58 V swing at 2.0 mA
xmmd1  i_n   q_n   mtrk  vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4
+      ad=2.9 as=2.9 pd=21.45 ps=21.45                                      $ track pair, 16 um to steer 2.0 mA
xmmd2  i_p   q_p   mtrk  vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4
+      ad=2.9 as=2.9 pd=21.45 ps=21.45                                      $ track pair, 16 um to steer 2.0 mA
xmmx1  i_n   i_p   mhld  vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4
+      ad=2.9 as=2.9 pd=21.45 ps=21.45                                      $ hold pair at 1x, 0.6x loses its state at ss
xmmx2  i_p   i_n   mhld  vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4
+      ad=2.9 as=2.9 pd=21.45 ps=21.45                                      $ hold pair at 1x, 0.6x loses its state at ss
xmmc1  mtrk  ck_p  mtail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4
+      ad=2.9 as=2.9 pd=21.45 ps=21.45                                      $ clock switch, 16 um for the tank load
xmmc2  mhld  ck_n  mtail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4
+      ad=2.9 as=2.9 pd=21.45 ps=21.45                                      $ clock switch, 16 um for the tank load
xmmt   mtail nref  vss   vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5 nf=20
+      ad=18.27 as=18.27 pd=132.1 ps=132.1                                  $ 20 reference fingers, 2.0 mA

* ---------------------------------------------------------------------------
* Slave latch (Q), transparent while ck_n is high
* ---------------------------------------------------------------------------
xrsp   vdd   q_p   vss sky130_fd_pr__res_high_po w=2.85 l=1.4               $ 303 Ohm, 0.58 V swing at 2.0 mA
xrsn   vdd   q_n   vss sky130_fd_pr__res_high_po w=2.85 l=1.4               $ 303 Ohm, 0.58 V swing at 2.0 mA
xmsd1  q_n   i_p   strk  vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4
+      ad=2.9 as=2.9 pd=21.45 ps=21.45                                      $ track pair, 16 um to steer 2.0 mA
xmsd2  q_p   i_n   strk  vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4
+      ad=2.9 as=2.9 pd=21.45 ps=21.45                                      $ track pair, 16 um to steer 2.0 mA
xmsx1  q_n   q_p   shld  vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4
+      ad=2.9 as=2.9 pd=21.45 ps=21.45                                      $ hold pair at 1x, 0.6x loses its state at ss
xmsx2  q_p   q_n   shld  vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4
+      ad=2.9 as=2.9 pd=21.45 ps=21.45                                      $ hold pair at 1x, 0.6x loses its state at ss
xmsc1  strk  ck_n  stail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4
+      ad=2.9 as=2.9 pd=21.45 ps=21.45                                      $ clock switch, 16 um for the tank load
xmsc2  shld  ck_p  stail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4
+      ad=2.9 as=2.9 pd=21.45 ps=21.45                                      $ clock switch, 16 um for the tank load
xmst   stail nref  vss   vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5 nf=20
+      ad=18.27 as=18.27 pd=132.1 ps=132.1                                  $ 20 reference fingers, 2.0 mA

.ends cml_div2
