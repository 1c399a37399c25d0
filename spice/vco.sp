* ---------------------------------------------------------------------------
* vco.sp : complementary LC VCO with band bank and varactors
* ---------------------------------------------------------------------------

.subckt vco vdd vss pbias vgate band2 band1 band0 vctl_i vctl_p tank_p tank_n

* ---------------------------------------------------------------------------
* Tail mirror
* ---------------------------------------------------------------------------
xpdiode  pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8
+        ad=6.525 as=6.525 pd=47.61 ps=47.61  $ 100 uA reference, same finger as the tail
xptail0  vtop pbias vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=0.5 nf=80
+        ad=58.73 as=58.73 pd=428.5 ps=428.5  $ 3 lines of 10 x the reference make 3 mA
xptail1  vtop pbias vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=0.5 nf=80
+        ad=58.73 as=58.73 pd=428.5 ps=428.5  $ same
xptail2  vtop pbias vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=0.5 nf=80
+        ad=58.73 as=58.73 pd=428.5 ps=428.5  $ same

* ---------------------------------------------------------------------------
* Cross-coupled pairs
* ---------------------------------------------------------------------------
xpcp     tank_p tank_n vtop vtop sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=32
+        ad=23.93 as=23.93 pd=174.6 ps=174.6  $ gm margin at ss with least drain capacitance
xpcn     tank_n tank_p vtop vtop sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=32
+        ad=23.93 as=23.93 pd=174.6 ps=174.6  $ matched to xpcp
xncp     tank_p tank_n vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=10
+        ad=6.38 as=6.38 pd=47.19 ps=47.19  $ low threshold leaves headroom for the pfet pair and tail
xncn     tank_n tank_p vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=10
+        ad=6.38 as=6.38 pd=47.19 ps=47.19  $ matched to xncp

* ---------------------------------------------------------------------------
* Band bank
* ---------------------------------------------------------------------------
* Off switches have their drain and source pulled to vdd through the
* resistors, so the junctions stay reverse biased under the tank swing.

* bit 0
xinvn0   bandb0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+        ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum inverter
xinvp0   bandb0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+        ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum inverter
xcbp0    tank_p bk0_p sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6  $ 1 x 80 MHz step
xcbn0    tank_n bk0_n sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6  $ matched to the other plate
xsw0     bk0_p band0 bk0_n vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4
+        ad=2.175 as=2.175 pd=16.45 ps=16.45  $ on-resistance for switched-cap Q near 25
xrbp0    bk0_p bandb0 vss sky130_fd_pr__res_high_po w=0.35 l=40  $ bias only, far above the tank impedance
xrbn0    bk0_n bandb0 vss sky130_fd_pr__res_high_po w=0.35 l=40  $ bias only

* bit 1
xinvn1   bandb1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+        ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum inverter
xinvp1   bandb1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+        ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum inverter
xcbp1    tank_p bk1_p sky130_fd_pr__cap_mim_m3_1 w=8 l=8  $ 2 x 80 MHz step
xcbn1    tank_n bk1_n sky130_fd_pr__cap_mim_m3_1 w=8 l=8  $ matched to the other plate
xsw1     bk1_p band1 bk1_n vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8
+        ad=3.915 as=3.915 pd=29.61 ps=29.61  $ on-resistance for switched-cap Q near 25
xrbp1    bk1_p bandb1 vss sky130_fd_pr__res_high_po w=0.35 l=40  $ bias only, far above the tank impedance
xrbn1    bk1_n bandb1 vss sky130_fd_pr__res_high_po w=0.35 l=40  $ bias only

* bit 2
xinvn2   bandb2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+        ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum inverter
xinvp2   bandb2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+        ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum inverter
xcbp2    tank_p bk2_p sky130_fd_pr__cap_mim_m3_1 w=11.35 l=11.35  $ 4 x 80 MHz step
xcbn2    tank_n bk2_n sky130_fd_pr__cap_mim_m3_1 w=11.35 l=11.35  $ matched to the other plate
xsw2     bk2_p band2 bk2_n vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=16
+        ad=7.395 as=7.395 pd=55.93 ps=55.93  $ on-resistance for switched-cap Q near 25
xrbp2    bk2_p bandb2 vss sky130_fd_pr__res_high_po w=0.35 l=40  $ bias only, far above the tank impedance
xrbn2    bk2_n bandb2 vss sky130_fd_pr__res_high_po w=0.35 l=40  $ bias only

* ---------------------------------------------------------------------------
* Integral varactor pair
* ---------------------------------------------------------------------------
xccip    tank_p gi_p sky130_fd_pr__cap_mim_m3_1 w=39 l=39  $ coupling above 5 x C_max
xccin    tank_n gi_n sky130_fd_pr__cap_mim_m3_1 w=39 l=39  $ matched
xvip     vctl_i gi_p vctl_i vctl_i sky130_fd_pr__pfet_01v8 w=210 l=0.35 nf=42
+        ad=31.18 as=31.18 pd=227.5 ps=227.5  $ K_i near -300 MHz/V
xvin     vctl_i gi_n vctl_i vctl_i sky130_fd_pr__pfet_01v8 w=210 l=0.35 nf=42
+        ad=31.18 as=31.18 pd=227.5 ps=227.5  $ matched
xrgip    gi_p vgate vss sky130_fd_pr__res_high_po w=0.35 l=30  $ gate bias, no DC load
xrgin    gi_n vgate vss sky130_fd_pr__res_high_po w=0.35 l=30  $ gate bias

* ---------------------------------------------------------------------------
* Proportional varactor pair
* ---------------------------------------------------------------------------
xccpp    tank_p gp_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ coupling above 5 x C_max
xccpn    tank_n gp_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ matched
xvpp     vctl_p gp_p vctl_p vctl_p sky130_fd_pr__pfet_01v8 w=120 l=0.35 nf=24
+        ad=18.12 as=18.12 pd=132.2 ps=132.2  $ K_p near -200 MHz/V
xvpn     vctl_p gp_n vctl_p vctl_p sky130_fd_pr__pfet_01v8 w=120 l=0.35 nf=24
+        ad=18.12 as=18.12 pd=132.2 ps=132.2  $ matched
xrgpp    gp_p vgate vss sky130_fd_pr__res_high_po w=0.35 l=30  $ gate bias, no DC load
xrgpn    gp_n vgate vss sky130_fd_pr__res_high_po w=0.35 l=30  $ gate bias

* ---------------------------------------------------------------------------
* Fixed trim
* ---------------------------------------------------------------------------
xctrim   tank_p tank_n sky130_fd_pr__cap_mim_m3_1 w=12.8 l=12.8  $ centres band 3 to 4 on 4.8 GHz

.ends vco
