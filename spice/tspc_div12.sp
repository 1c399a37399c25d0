* ---------------------------------------------------------------------------
* tspc_div12.sp : TSPC divide-by-12 feedback divider
* ---------------------------------------------------------------------------

.subckt tspc_div12 vdd_clk vss in out

* ---------------------------------------------------------------------------
* First divide-by-2 at 2.4 GHz
* ---------------------------------------------------------------------------
* Each flip-flop stores the complement of its input, so every /2 stage feeds
* its own output straight back.
* Both /2 stages use low-threshold devices. With regular-threshold devices the
* first stage toggled on only every third edge at 1.35 V of vdd_clk at ss and -40 C,
* and the divider counted 18. The low-threshold pfet has a 0.35 um minimum
* length, so its widths are 2.1 times the regular ones in the first stage
* and 1.5 times in the second.
xp11  s11      q1       vdd_clk  vdd_clk  sky130_fd_pr__pfet_01v8_lvt  w=3.15 l=0.35    ad=0.9135 as=0.9135 pd=6.88 ps=6.88      $ series pair, sized for ss at -40 C and 1.15 V
xp12  a1       in       s11      vdd_clk  sky130_fd_pr__pfet_01v8_lvt  w=3.15 l=0.35    ad=0.9135 as=0.9135 pd=6.88 ps=6.88      $ matches xp11
xn11  a1       q1       vss      vss      sky130_fd_pr__nfet_01v8_lvt  w=0.6 l=0.15     ad=0.174 as=0.174 pd=1.78 ps=1.78        $ sole pull-down, kept light for the q1 load
xp13  b1       in       vdd_clk  vdd_clk  sky130_fd_pr__pfet_01v8_lvt  w=2.1 l=0.35     ad=0.609 as=0.609 pd=4.78 ps=4.78        $ precharge within a 208 ps half cycle
xn12  b1       a1       s12      vss      sky130_fd_pr__nfet_01v8_lvt  w=1.5 l=0.15     ad=0.435 as=0.435 pd=3.58 ps=3.58        $ series evaluate pair
xn13  s12      in       vss      vss      sky130_fd_pr__nfet_01v8_lvt  w=1.5 l=0.15     ad=0.435 as=0.435 pd=3.58 ps=3.58        $ matches xn12
xp14  q1       b1       vdd_clk  vdd_clk  sky130_fd_pr__pfet_01v8_lvt  w=5.25 l=0.35    ad=1.5225 as=1.5225 pd=11.08 ps=11.08    $ drives the next stage clock
xn14  q1       in       s13      vss      sky130_fd_pr__nfet_01v8_lvt  w=1.5 l=0.15     ad=0.435 as=0.435 pd=3.58 ps=3.58        $ series pull-down pair
xn15  s13      b1       vss      vss      sky130_fd_pr__nfet_01v8_lvt  w=1.5 l=0.15     ad=0.435 as=0.435 pd=3.58 ps=3.58        $ matches xn14

* ---------------------------------------------------------------------------
* Second divide-by-2 at 1.2 GHz
* ---------------------------------------------------------------------------
xp21  s21      q2       vdd_clk  vdd_clk  sky130_fd_pr__pfet_01v8_lvt  w=1.5 l=0.35     ad=0.435 as=0.435 pd=3.58 ps=3.58        $ series pair at half the rate
xp22  a2       q1       s21      vdd_clk  sky130_fd_pr__pfet_01v8_lvt  w=1.5 l=0.35     ad=0.435 as=0.435 pd=3.58 ps=3.58        $ matches xp21
xn21  a2       q2       vss      vss      sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15    ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ minimum width
xp23  b2       q1       vdd_clk  vdd_clk  sky130_fd_pr__pfet_01v8_lvt  w=1.5 l=0.35     ad=0.435 as=0.435 pd=3.58 ps=3.58        $ precharge
xn22  b2       a2       s22      vss      sky130_fd_pr__nfet_01v8_lvt  w=1.2 l=0.15     ad=0.348 as=0.348 pd=2.98 ps=2.98        $ series evaluate pair
xn23  s22      q1       vss      vss      sky130_fd_pr__nfet_01v8_lvt  w=1.2 l=0.15     ad=0.348 as=0.348 pd=2.98 ps=2.98        $ matches xn22
xp24  q2       b2       vdd_clk  vdd_clk  sky130_fd_pr__pfet_01v8_lvt  w=3 l=0.35       ad=0.87 as=0.87 pd=6.58 ps=6.58          $ drives two /3 clock inputs
xn24  q2       q1       s23      vss      sky130_fd_pr__nfet_01v8_lvt  w=1.2 l=0.15     ad=0.348 as=0.348 pd=2.98 ps=2.98        $ series pull-down pair
xn25  s23      b2       vss      vss      sky130_fd_pr__nfet_01v8_lvt  w=1.2 l=0.15     ad=0.348 as=0.348 pd=2.98 ps=2.98        $ matches xn24

* ---------------------------------------------------------------------------
* Divide-by-3 at 600 MHz
* ---------------------------------------------------------------------------
* q3 and q4 cycle through 11, 01, 10. The unused state 00 enters the cycle at
* the next edge, so the counter has no lock-up state.
xp31  s31      q2       vdd_clk  vdd_clk  sky130_fd_pr__pfet_01v8  w=1 l=0.15             ad=0.29 as=0.29 pd=2.58 ps=2.58              $ clocked NAND of q3 and q4
xp32  a3       q3       s31      vdd_clk  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15          ad=0.2436 as=0.2436 pd=2.26 ps=2.26          $ parallel pull-up
xp33  a3       q4       s31      vdd_clk  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15          ad=0.2436 as=0.2436 pd=2.26 ps=2.26          $ parallel pull-up
xn31  a3       q3       s34      vss      sky130_fd_pr__nfet_01v8  w=0.6 l=0.15           ad=0.174 as=0.174 pd=1.78 ps=1.78            $ series pull-down
xn32  s34      q4       vss      vss      sky130_fd_pr__nfet_01v8  w=0.6 l=0.15           ad=0.174 as=0.174 pd=1.78 ps=1.78            $ series pull-down
xp34  b3       q2       vdd_clk  vdd_clk  sky130_fd_pr__pfet_01v8  w=0.7 l=0.15           ad=0.203 as=0.203 pd=1.98 ps=1.98            $ precharge
xn33  b3       a3       s32      vss      sky130_fd_pr__nfet_01v8  w=1 l=0.15             ad=0.29 as=0.29 pd=2.58 ps=2.58              $ series evaluate pair
xn34  s32      q2       vss      vss      sky130_fd_pr__nfet_01v8  w=1 l=0.15             ad=0.29 as=0.29 pd=2.58 ps=2.58              $ matches xn33
xp35  q3       b3       vdd_clk  vdd_clk  sky130_fd_pr__pfet_01v8  w=1.5 l=0.15           ad=0.435 as=0.435 pd=3.58 ps=3.58            $ drives the NAND, inverter and buffer
xn35  q3       q2       s33      vss      sky130_fd_pr__nfet_01v8  w=1 l=0.15             ad=0.29 as=0.29 pd=2.58 ps=2.58              $ series pull-down pair
xn36  s33      b3       vss      vss      sky130_fd_pr__nfet_01v8  w=1 l=0.15             ad=0.29 as=0.29 pd=2.58 ps=2.58              $ matches xn35

xp41  d4       q3       vdd_clk  vdd_clk  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15          ad=0.2436 as=0.2436 pd=2.26 ps=2.26          $ static inverter for the second flip-flop
xn41  d4       q3       vss      vss      sky130_fd_pr__nfet_01v8  w=0.42 l=0.15          ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ minimum width

xp42  s41      d4       vdd_clk  vdd_clk  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15          ad=0.2436 as=0.2436 pd=2.26 ps=2.26          $ series pair
xp43  a4       q2       s41      vdd_clk  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15          ad=0.2436 as=0.2436 pd=2.26 ps=2.26          $ matches xp42
xn42  a4       d4       vss      vss      sky130_fd_pr__nfet_01v8  w=0.42 l=0.15          ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ minimum width
xp44  b4       q2       vdd_clk  vdd_clk  sky130_fd_pr__pfet_01v8  w=0.7 l=0.15           ad=0.203 as=0.203 pd=1.98 ps=1.98            $ precharge
xn43  b4       a4       s42      vss      sky130_fd_pr__nfet_01v8  w=0.6 l=0.15           ad=0.174 as=0.174 pd=1.78 ps=1.78            $ series evaluate pair
xn44  s42      q2       vss      vss      sky130_fd_pr__nfet_01v8  w=0.6 l=0.15           ad=0.174 as=0.174 pd=1.78 ps=1.78            $ matches xn43
xp45  q4       b4       vdd_clk  vdd_clk  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15          ad=0.2436 as=0.2436 pd=2.26 ps=2.26          $ drives the NAND only
xn45  q4       q2       s43      vss      sky130_fd_pr__nfet_01v8  w=0.6 l=0.15           ad=0.174 as=0.174 pd=1.78 ps=1.78            $ series pull-down pair
xn46  s43      b4       vss      vss      sky130_fd_pr__nfet_01v8  w=0.6 l=0.15           ad=0.174 as=0.174 pd=1.78 ps=1.78            $ matches xn45

* ---------------------------------------------------------------------------
* Output buffer
* ---------------------------------------------------------------------------
xp51  o1       q3       vdd_clk  vdd_clk  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15          ad=0.4872 as=0.4872 pd=3.94 ps=3.94          $ first buffer stage, light load on q3
xn51  o1       q3       vss      vss      sky130_fd_pr__nfet_01v8  w=0.84 l=0.15          ad=0.2436 as=0.2436 pd=2.26 ps=2.26          $ minimum width
xp52  out      o1       vdd_clk  vdd_clk  sky130_fd_pr__pfet_01v8  w=4 l=0.15             ad=1.16 as=1.16 pd=8.58 ps=8.58              $ drives fb, a tspc_div2 and 10 fF of wire
xn52  out      o1       vss      vss      sky130_fd_pr__nfet_01v8  w=2 l=0.15             ad=0.58 as=0.58 pd=4.58 ps=4.58              $ half the pull-up width

.ends tspc_div12
