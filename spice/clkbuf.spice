* Ring clock buffer

.subckt clkbuf in clk vdd vss

* first stage on the ring node
XP1 n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ about 2.5 fF on the ring node, threshold near vdd/2
XN1 n1 in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, limits crowbar on slow edges

* taper to the clock load
XP2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fanout about 3.5, sharpens the slow first edge
XN2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fanout about 3.5
XP3 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fanout 2.7
XN3 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fanout 2.7
XP4 clk n3 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ drives phasegen, the divider and wire, about 45 fF, under 60 ps at slow
XN4 clk n3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ balanced edges for the TSPC flops

* internal wiring
Cw1 n1 vss 1f $ short net
Cw2 n2 vss 1f $ short net
Cw3 n3 vss 2f $ short net, wide gates
.ends
