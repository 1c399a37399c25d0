* ---------------------------------------------------------------------------
* ref_buf.sp : reference clock receiver onto vdd_clk
* ---------------------------------------------------------------------------

.subckt ref_buf vdd_clk vss in out

* The input swings to 1.8 V above this rail, which only the gates see. Both
* stages are kept narrow, so the delay follows vdd_clk by about 440 ps/V and
* cancels part of the tspc_div12 pushing.
xp1   mid      in       vdd_clk  vdd_clk  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15          ad=0.2436 as=0.2436 pd=2.26 ps=2.26          $ narrow on purpose, see above
xn1   mid      in       vss      vss      sky130_fd_pr__nfet_01v8  w=0.42 l=0.15          ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ minimum width
xp2   out      mid      vdd_clk  vdd_clk  sky130_fd_pr__pfet_01v8  w=2 l=0.15             ad=0.58 as=0.58 pd=4.58 ps=4.58              $ drives the PFD, a tspc_div2 and 10 fF of wire
xn2   out      mid      vss      vss      sky130_fd_pr__nfet_01v8  w=1 l=0.15             ad=0.29 as=0.29 pd=2.58 ps=2.58              $ half the pull-up width

.ends ref_buf
