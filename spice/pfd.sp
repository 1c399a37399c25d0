* ---------------------------------------------------------------------------
* pfd.sp : tri-state phase-frequency detector with enable
* ---------------------------------------------------------------------------

.subckt pfd vdd_clk vss ref fb en up upb dn dnb

* ---------------------------------------------------------------------------
* Up flip-flop, clocked by ref
* ---------------------------------------------------------------------------
* xu and yu are dynamic and hold by charge for up to half a reference period.
xpu1  su1      rst      vdd_clk  vdd_clk  sky130_fd_pr__pfet_01v8  w=1 l=0.15             ad=0.29 as=0.29 pd=2.58 ps=2.58              $ series precharge pair, off during reset
xpu2  xu       ref      su1      vdd_clk  sky130_fd_pr__pfet_01v8  w=1 l=0.15             ad=0.29 as=0.29 pd=2.58 ps=2.58              $ matches xpu1
xnu1  xu       rst      vss      vss      sky130_fd_pr__nfet_01v8  w=1.5 l=0.15           ad=0.435 as=0.435 pd=3.58 ps=3.58            $ discharges xu in the reset path
xpu3  yu       xu       vdd_clk  vdd_clk  sky130_fd_pr__pfet_01v8  w=3 l=0.15             ad=0.87 as=0.87 pd=6.58 ps=6.58              $ restores yu in the reset path
xnu2  yu       ref      tu1      vss      sky130_fd_pr__nfet_01v8  w=3 l=0.15             ad=0.87 as=0.87 pd=6.58 ps=6.58              $ series evaluate pair sets the clock to output delay
xnu3  tu1      xu       vss      vss      sky130_fd_pr__nfet_01v8  w=3 l=0.15             ad=0.87 as=0.87 pd=6.58 ps=6.58              $ matches xnu2

xpu4  uu       yu       vdd_clk  vdd_clk  sky130_fd_pr__pfet_01v8  w=2.52 l=0.15          ad=0.7308 as=0.7308 pd=5.62 ps=5.62          $ predriver for upb
xnu4  uu       yu       vss      vss      sky130_fd_pr__nfet_01v8  w=1.26 l=0.15          ad=0.3654 as=0.3654 pd=3.1 ps=3.1            $ half the pull-up width
xpu5  upb      uu       vdd_clk  vdd_clk  sky130_fd_pr__pfet_01v8  w=3 l=0.15             ad=0.87 as=0.87 pd=6.58 ps=6.58              $ drives 15 fF of pump gate and wire
xnu5  upb      uu       vss      vss      sky130_fd_pr__nfet_01v8  w=1.5 l=0.15           ad=0.435 as=0.435 pd=3.58 ps=3.58            $ half the pull-up width
xnu6  yud      vdd_clk  yu       vss      sky130_fd_pr__nfet_01v8  w=1.26 l=0.15          ad=0.3654 as=0.3654 pd=3.1 ps=3.1            $ pass gate in place of the xpu4 inverter delay
xpu6  yud      vss      yu       vdd_clk  sky130_fd_pr__pfet_01v8  w=2.52 l=0.15          ad=0.7308 as=0.7308 pd=5.62 ps=5.62          $ pass gate, other half
xpu7  up       yud      vdd_clk  vdd_clk  sky130_fd_pr__pfet_01v8  w=3 l=0.15             ad=0.87 as=0.87 pd=6.58 ps=6.58              $ drives 15 fF of pump gate and wire
xnu7  up       yud      vss      vss      sky130_fd_pr__nfet_01v8  w=1.5 l=0.15           ad=0.435 as=0.435 pd=3.58 ps=3.58            $ half the pull-up width

* ---------------------------------------------------------------------------
* Down flip-flop, clocked by fb
* ---------------------------------------------------------------------------
xpd1  sd1      rst      vdd_clk  vdd_clk  sky130_fd_pr__pfet_01v8  w=1 l=0.15             ad=0.29 as=0.29 pd=2.58 ps=2.58              $ series precharge pair, off during reset
xpd2  xd       fb       sd1      vdd_clk  sky130_fd_pr__pfet_01v8  w=1 l=0.15             ad=0.29 as=0.29 pd=2.58 ps=2.58              $ matches xpd1
xnd1  xd       rst      vss      vss      sky130_fd_pr__nfet_01v8  w=1.5 l=0.15           ad=0.435 as=0.435 pd=3.58 ps=3.58            $ discharges xd in the reset path
xpd3  yd       xd       vdd_clk  vdd_clk  sky130_fd_pr__pfet_01v8  w=3 l=0.15             ad=0.87 as=0.87 pd=6.58 ps=6.58              $ restores yd in the reset path
xnd2  yd       fb       td1      vss      sky130_fd_pr__nfet_01v8  w=3 l=0.15             ad=0.87 as=0.87 pd=6.58 ps=6.58              $ series evaluate pair sets the clock to output delay
xnd3  td1      xd       vss      vss      sky130_fd_pr__nfet_01v8  w=3 l=0.15             ad=0.87 as=0.87 pd=6.58 ps=6.58              $ matches xnd2

xpd4  ud       yd       vdd_clk  vdd_clk  sky130_fd_pr__pfet_01v8  w=2.52 l=0.15          ad=0.7308 as=0.7308 pd=5.62 ps=5.62          $ predriver for dnb
xnd4  ud       yd       vss      vss      sky130_fd_pr__nfet_01v8  w=1.26 l=0.15          ad=0.3654 as=0.3654 pd=3.1 ps=3.1            $ half the pull-up width
xpd5  dnb      ud       vdd_clk  vdd_clk  sky130_fd_pr__pfet_01v8  w=3 l=0.15             ad=0.87 as=0.87 pd=6.58 ps=6.58              $ drives 15 fF of pump gate and wire
xnd5  dnb      ud       vss      vss      sky130_fd_pr__nfet_01v8  w=1.5 l=0.15           ad=0.435 as=0.435 pd=3.58 ps=3.58            $ half the pull-up width
xnd6  ydd      vdd_clk  yd       vss      sky130_fd_pr__nfet_01v8  w=1.26 l=0.15          ad=0.3654 as=0.3654 pd=3.1 ps=3.1            $ pass gate in place of the xpd4 inverter delay
xpd6  ydd      vss      yd       vdd_clk  sky130_fd_pr__pfet_01v8  w=2.52 l=0.15          ad=0.7308 as=0.7308 pd=5.62 ps=5.62          $ pass gate, other half
xpd7  dn       ydd      vdd_clk  vdd_clk  sky130_fd_pr__pfet_01v8  w=3 l=0.15             ad=0.87 as=0.87 pd=6.58 ps=6.58              $ drives 15 fF of pump gate and wire
xnd7  dn       ydd      vss      vss      sky130_fd_pr__nfet_01v8  w=1.5 l=0.15           ad=0.435 as=0.435 pd=3.58 ps=3.58            $ half the pull-up width

* ---------------------------------------------------------------------------
* Reset with enable
* ---------------------------------------------------------------------------
* The reset gate takes yu and yd directly, so up and dn overlap for only three
* gate delays (about 300 ps at tt). en arrives at 1.8 V and drives gates only.
xpr1  tr1      yu       vdd_clk  vdd_clk  sky130_fd_pr__pfet_01v8  w=3 l=0.15             ad=0.87 as=0.87 pd=6.58 ps=6.58              $ series pull-up is the critical edge
xpr2  rst      yd       tr1      vdd_clk  sky130_fd_pr__pfet_01v8  w=3 l=0.15             ad=0.87 as=0.87 pd=6.58 ps=6.58              $ matches xpr1
xpr3  rst      en       vdd_clk  vdd_clk  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15          ad=0.2436 as=0.2436 pd=2.26 ps=2.26          $ en low holds the reset
xnr1  rst      yu       tr2      vss      sky130_fd_pr__nfet_01v8  w=0.84 l=0.15          ad=0.2436 as=0.2436 pd=2.26 ps=2.26          $ parallel pull-down
xnr2  rst      yd       tr2      vss      sky130_fd_pr__nfet_01v8  w=0.84 l=0.15          ad=0.2436 as=0.2436 pd=2.26 ps=2.26          $ parallel pull-down
xnr3  tr2      en       vss      vss      sky130_fd_pr__nfet_01v8  w=1.68 l=0.15          ad=0.4872 as=0.4872 pd=3.94 ps=3.94          $ en in series with both

.ends pfd
