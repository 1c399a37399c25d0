* ---------------------------------------------------------------------------
* tspc_div2.sp : TSPC divide-by-2 for the logic clocks
* ---------------------------------------------------------------------------

.subckt tspc_div2 vdd_clk vss in out

* ---------------------------------------------------------------------------
* Toggle flip-flop
* ---------------------------------------------------------------------------
xp1   s1       q        vdd_clk  vdd_clk  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15          ad=0.2436 as=0.2436 pd=2.26 ps=2.26          $ series pair, ample at 200 MHz
xp2   a        in       s1       vdd_clk  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15          ad=0.2436 as=0.2436 pd=2.26 ps=2.26          $ matches xp1
xn1   a        q        vss      vss      sky130_fd_pr__nfet_01v8  w=0.42 l=0.15          ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ minimum width
xp3   b        in       vdd_clk  vdd_clk  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15          ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ precharge, minimum width
xn2   b        a        s2       vss      sky130_fd_pr__nfet_01v8  w=0.42 l=0.15          ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ series evaluate pair, minimum width
xn3   s2       in       vss      vss      sky130_fd_pr__nfet_01v8  w=0.42 l=0.15          ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ matches xn2
xp4   q        b        vdd_clk  vdd_clk  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15          ad=0.2436 as=0.2436 pd=2.26 ps=2.26          $ drives its own input and the buffer
xn4   q        in       s3       vss      sky130_fd_pr__nfet_01v8  w=0.42 l=0.15          ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ series pull-down pair, minimum width
xn5   s3       b        vss      vss      sky130_fd_pr__nfet_01v8  w=0.42 l=0.15          ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ matches xn4

* ---------------------------------------------------------------------------
* Output buffer
* ---------------------------------------------------------------------------
* q floats for up to half an input period, so it is buffered before it
* leaves the cell.
xp6   qb       q        vdd_clk  vdd_clk  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15          ad=0.2436 as=0.2436 pd=2.26 ps=2.26          $ light load on q
xn6   qb       q        vss      vss      sky130_fd_pr__nfet_01v8  w=0.42 l=0.15          ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ minimum width
xp7   out      qb       vdd_clk  vdd_clk  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15          ad=0.4872 as=0.4872 pd=3.94 ps=3.94          $ drives a logic input and 10 fF of wire
xn7   out      qb       vss      vss      sky130_fd_pr__nfet_01v8  w=0.84 l=0.15          ad=0.2436 as=0.2436 pd=2.26 ps=2.26          $ half the pull-up width

.ends tspc_div2
