* ---------------------------------------------------------------------------
* cml2cmos.sp : CML to CMOS clock buffer on vdd_clk
* ---------------------------------------------------------------------------

.subckt cml2cmos vdd_clk vss in_p in_n out_p out_n

* ---------------------------------------------------------------------------
* Input coupling and self-biased first stage
* ---------------------------------------------------------------------------
* Every inverter is built from the same unit (2 um lvt nfet, 4 um pfet in two
* fingers), repeated rather than widened, so that all stages share one trip
* point and the first stage's self-bias carries through the chain.
xcin_p in_p g_p sky130_fd_pr__cap_mim_m3_1 w=4 l=4        $ 35 fF, 4x the first-stage gate
xrfb_p a_p g_p vss sky130_fd_pr__res_high_po w=0.35 l=19  $ 20 kOhm, gate held at the trip point
xn1pa a_p g_p vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ gain stage, two units
xp1pa a_p g_p vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87  $ gain stage, two units
xn1pb a_p g_p vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ gain stage, two units
xp1pb a_p g_p vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87  $ gain stage, two units

xcin_n in_n g_n sky130_fd_pr__cap_mim_m3_1 w=4 l=4        $ 35 fF, 4x the first-stage gate
xrfb_n a_n g_n vss sky130_fd_pr__res_high_po w=0.35 l=19  $ 20 kOhm, gate held at the trip point
xn1na a_n g_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ gain stage, two units
xp1na a_n g_n vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87  $ gain stage, two units
xn1nb a_n g_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ gain stage, two units
xp1nb a_n g_n vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87  $ gain stage, two units

* ---------------------------------------------------------------------------
* Second stage and cross-coupled keeper
* ---------------------------------------------------------------------------
* The keeper is one unit against two in each stage, so it aligns the two paths
* without latching. Two units were found to latch at ss.
xn2pa b_p a_p vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ second stage, two units
xp2pa b_p a_p vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87  $ second stage, two units
xn2pb b_p a_p vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ second stage, two units
xp2pb b_p a_p vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87  $ second stage, two units
xn2na b_n a_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ second stage, two units
xp2na b_n a_n vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87  $ second stage, two units
xn2nb b_n a_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ second stage, two units
xp2nb b_n a_n vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87  $ second stage, two units
xnkpa b_n b_p vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ keeper, half the stage
xpkpa b_n b_p vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87  $ keeper, half the stage
xnkna b_p b_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ keeper, half the stage
xpkna b_p b_n vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87  $ keeper, half the stage

* ---------------------------------------------------------------------------
* Output drivers
* ---------------------------------------------------------------------------
* Three inversions, so the path from in_p drives out_n.
xndna out_n b_p vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ driver, 60 fF in 70 ps
xpdna out_n b_p vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87  $ driver, 60 fF in 70 ps
xndnb out_n b_p vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ driver, 60 fF in 70 ps
xpdnb out_n b_p vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87  $ driver, 60 fF in 70 ps
xndnc out_n b_p vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ driver, 60 fF in 70 ps
xpdnc out_n b_p vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87  $ driver, 60 fF in 70 ps
xndnd out_n b_p vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ driver, 60 fF in 70 ps
xpdnd out_n b_p vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87  $ driver, 60 fF in 70 ps
xndpa out_p b_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ driver, 60 fF in 70 ps
xpdpa out_p b_n vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87  $ driver, 60 fF in 70 ps
xndpb out_p b_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ driver, 60 fF in 70 ps
xpdpb out_p b_n vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87  $ driver, 60 fF in 70 ps
xndpc out_p b_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ driver, 60 fF in 70 ps
xpdpc out_p b_n vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87  $ driver, 60 fF in 70 ps
xndpd out_p b_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ driver, 60 fF in 70 ps
xpdpd out_p b_n vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87  $ driver, 60 fF in 70 ps

.ends cml2cmos
