* ---------------------------------------------------------------------------
* vco.sp : complementary LC VCO with band bank and varactors
* ---------------------------------------------------------------------------

.subckt vco vdd vss pbias vgate band2 band1 band0 vctl_i vctl_p tank_p tank_n

* ---------------------------------------------------------------------------
* Tail mirror
* ---------------------------------------------------------------------------
xpdiode  pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=16
+        ad=12.32 as=12.32 pd=89.93 ps=89.93  $ 100 uA reference, same finger as the tail
xptail0  vtop pbias vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=1 nf=80
+        ad=58.73 as=58.73 pd=428.5 ps=428.5  $ 6 x 5 times the reference for 3 mA, 1 um long against pushing
xptail1  vtop pbias vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=1 nf=80
+        ad=58.73 as=58.73 pd=428.5 ps=428.5  $ same
xptail2  vtop pbias vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=1 nf=80
+        ad=58.73 as=58.73 pd=428.5 ps=428.5  $ same
xptail3  vtop pbias vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=1 nf=80
+        ad=58.73 as=58.73 pd=428.5 ps=428.5  $ same
xptail4  vtop pbias vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=1 nf=80
+        ad=58.73 as=58.73 pd=428.5 ps=428.5  $ same
xptail5  vtop pbias vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=1 nf=80
+        ad=58.73 as=58.73 pd=428.5 ps=428.5  $ same

* ---------------------------------------------------------------------------
* Cross-coupled pairs
* ---------------------------------------------------------------------------
xpcp     tank_p tank_n vtop vtop sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=40
+        ad=29.72 as=29.72 pd=216.9 ps=216.9  $ gm margin at ss with least drain capacitance
xpcn     tank_n tank_p vtop vtop sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=40
+        ad=29.72 as=29.72 pd=216.9 ps=216.9  $ matched to xpcp
xncp     tank_p tank_n vss vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=20
+        ad=12.18 as=12.18 pd=90.09 ps=90.09  $ low threshold leaves headroom for the pfet pair and tail
xncn     tank_n tank_p vss vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=20
+        ad=12.18 as=12.18 pd=90.09 ps=90.09  $ matched to xncp

* ---------------------------------------------------------------------------
* Band bank
* ---------------------------------------------------------------------------
* Off switches have drain and source held at vsw, about 0.8 V, so the
* junctions stay reverse biased under the tank swing and the gate-drain
* voltage stays below 1.8 V. A vdd pull-up would put 2.6 V on the oxide.
xpsw     vsw pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2
+        ad=2.175 as=2.175 pd=15.87 ps=15.87  $ one eighth of the reference, 12.5 uA
xrsw     vsw vss vss sky130_fd_pr__res_high_po w=0.35 l=64  $ 12.5 uA into 64 kOhm for 0.8 V
xcsw     vsw vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ holds vsw against second-harmonic kicks

* bit 0
xinvn0   bandn0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+        ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum inverter
xinvp0   bandn0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+        ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum inverter
xpass0   vsw bandn0 bias0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+        ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ passes vsw while the bit is 0, no DC load
xpull0   bias0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+        ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ grounds the switch terminals while the bit is 1
xcbp0    tank_p bk0_p sky130_fd_pr__cap_mim_m3_1 w=5.95 l=5.95  $ 1 x 80 MHz step
xcbn0    tank_n bk0_n sky130_fd_pr__cap_mim_m3_1 w=5.95 l=5.95  $ matched to the other plate
xsw0     bk0_p band0 bk0_n vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8
+        ad=3.915 as=3.915 pd=29.61 ps=29.61  $ on-resistance for switched-cap Q near 25
xrbp0    bk0_p bias0 vss sky130_fd_pr__res_high_po w=0.35 l=40  $ bias only, far above the tank impedance
xrbn0    bk0_n bias0 vss sky130_fd_pr__res_high_po w=0.35 l=40  $ bias only

* bit 1
xinvn1   bandn1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+        ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum inverter
xinvp1   bandn1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+        ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum inverter
xpass1   vsw bandn1 bias1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+        ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ passes vsw while the bit is 0, no DC load
xpull1   bias1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+        ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ grounds the switch terminals while the bit is 1
xcbp1    tank_p bk1_p sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5  $ 2 x 80 MHz step
xcbn1    tank_n bk1_n sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5  $ matched to the other plate
xsw1     bk1_p band1 bk1_n vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=16
+        ad=7.395 as=7.395 pd=55.93 ps=55.93  $ on-resistance for switched-cap Q near 25
xrbp1    bk1_p bias1 vss sky130_fd_pr__res_high_po w=0.35 l=40  $ bias only, far above the tank impedance
xrbn1    bk1_n bias1 vss sky130_fd_pr__res_high_po w=0.35 l=40  $ bias only

* bit 2
xinvn2   bandn2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+        ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum inverter
xinvp2   bandn2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+        ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum inverter
xpass2   vsw bandn2 bias2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+        ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ passes vsw while the bit is 0, no DC load
xpull2   bias2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+        ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ grounds the switch terminals while the bit is 1
xcbp2    tank_p bk2_p sky130_fd_pr__cap_mim_m3_1 w=12.05 l=12.05  $ 4 x 80 MHz step
xcbn2    tank_n bk2_n sky130_fd_pr__cap_mim_m3_1 w=12.05 l=12.05  $ matched to the other plate
xsw2     bk2_p band2 bk2_n vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=32
+        ad=14.35 as=14.35 pd=108.6 ps=108.6  $ on-resistance for switched-cap Q near 25
xrbp2    bk2_p bias2 vss sky130_fd_pr__res_high_po w=0.35 l=40  $ bias only, far above the tank impedance
xrbn2    bk2_n bias2 vss sky130_fd_pr__res_high_po w=0.35 l=40  $ bias only

* ---------------------------------------------------------------------------
* Integral varactor pair
* ---------------------------------------------------------------------------
xccip    tank_p gi_p sky130_fd_pr__cap_mim_m3_1 w=39 l=39  $ 5 x the 0.6 pF C_max
xccin    tank_n gi_n sky130_fd_pr__cap_mim_m3_1 w=39 l=39  $ matched
xvip     vctl_i gi_p vctl_i vctl_i sky130_fd_pr__pfet_01v8 w=210 l=0.35 nf=42
+        ad=31.18 as=31.18 pd=227.5 ps=227.5  $ 250 MHz or more per band at ss
xvin     vctl_i gi_n vctl_i vctl_i sky130_fd_pr__pfet_01v8 w=210 l=0.35 nf=42
+        ad=31.18 as=31.18 pd=227.5 ps=227.5  $ matched
xrgip    gi_p vgate vss sky130_fd_pr__res_high_po w=0.35 l=7.5  $ 7.5 kOhm gate bias, settles the gate in 30 ns
xrgin    gi_n vgate vss sky130_fd_pr__res_high_po w=0.35 l=7.5  $ gate bias

* ---------------------------------------------------------------------------
* Proportional varactor pair
* ---------------------------------------------------------------------------
xccpp    tank_p gp_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 5 x the 0.34 pF C_max
xccpn    tank_n gp_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ matched
xvpp     vctl_p gp_p vctl_p vctl_p sky130_fd_pr__pfet_01v8 w=120 l=0.35 nf=24
+        ad=18.12 as=18.12 pd=132.2 ps=132.2  $ K_p near -200 MHz/V at 0.9 V
xvpn     vctl_p gp_n vctl_p vctl_p sky130_fd_pr__pfet_01v8 w=120 l=0.35 nf=24
+        ad=18.12 as=18.12 pd=132.2 ps=132.2  $ matched
xrgpp    gp_p vgate vss sky130_fd_pr__res_high_po w=0.35 l=7.5  $ 7.5 kOhm gate bias, settles the gate in 30 ns
xrgpn    gp_n vgate vss sky130_fd_pr__res_high_po w=0.35 l=7.5  $ gate bias

* ---------------------------------------------------------------------------
* Fixed trim
* ---------------------------------------------------------------------------
xctrim   tank_p tank_n sky130_fd_pr__cap_mim_m3_1 w=10.2 l=10.2  $ centres band 3 to 4 on 4.8 GHz

.ends vco
