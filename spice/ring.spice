* Current-starved ring oscillator
.subckt ring en pstarve nstarve ib_ring n1 n2 n3 vdd vss

* stage 1, n1 to n2
XPS1 p1 pstarve vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9  $ 1.2x the W/L of the v2i forcing device, on its gate line
XPI1 n2 n1 p1 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16  $ lvt, faster than the others when cold, which cancels most of the drift at ss and low supply
XNI1 n2 n1 s1 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16  $ lvt for headroom, 2x min length against flicker noise
XNS1 s1 nstarve vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16  $ copies the v2i diode
XPK1 p1 pkeep vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ keep-alive, 1x ib_ring
XNK1 s1 ib_ring vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ keep-alive, 1x ib_ring

* stage 2, n2 to n3
XPS2 p2 pstarve vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9  $ as stage 1
XPI2 n3 n2 p2 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16  $ 2x NMOS width, minimum length keeps the fixed delay small
XNI2 n3 n2 s2 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16  $ as stage 1
XNS2 s2 nstarve vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16  $ as stage 1
XPK2 p2 pkeep vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as stage 1
XNK2 s2 ib_ring vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as stage 1

* stage 3, n3 to n1
* Stage 3 carries three times the starve current so that n1 still swings fully in the top bands.
XPS3 p3 pstarve vdd vdd sky130_fd_pr__pfet_01v8_lvt w=144 l=0.5 nf=24 ad=20.88 as=22.62 pd=150.96 ps=163.54  $ 3x stage 1, full swing into the bank
XPI3 n1 n3 p3 vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74  $ 2x stage 2, passes the 3x starve current
XNI3 n1 n3 s3 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.3 nf=4 ad=1.74 as=2.61 pd=12.58 ps=18.87  $ 2x stage 1, passes the 3x starve current
XNS3 s3 nstarve vss vss sky130_fd_pr__nfet_01v8 w=36 l=0.5 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32  $ 3x stage 1, full swing into the bank
XPK3 p3 pkeep vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as stage 1
XNK3 s3 ib_ring vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as stage 1

* mirror ib_ring into the keep-alive devices
XNKD ib_ring ib_ring vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ diode for ib_ring
XNKP pkeep ib_ring vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1:1 into the PMOS diode
XPKD pkeep pkeep vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ PMOS keep-alive diode

* park the ring while disabled
* Stage 1 keeps a pull-down and stages 2 and 3 a pull-up, so that the ring can no longer oscillate and
* stage 2 holds n3, the clkbuf input, high. With both starve lines off alone every ring node floated,
* and at slow n3 crept through mid-rail about 1.2 us after bias_en fell, which gave a late clk edge and
* crowbar current in clkbuf. The switches are minimum, so the ring runs on until the v2i current has
* fallen and still clocks the phasegen reset in. Their junctions on the rails raise the frequency by
* 0.1 to 1.3 per mille at tt, where a clamp on n3 itself lowered it by 1.3 to 2.3 per mille.
XPEI enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ static, minimum
XNEI enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static, minimum
XNF1 s1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, for the least load on the rail
XPF2 p2 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, for the least load on the rail
XPF3 p3 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, for the least load on the rail

* wire loads
Cwn1 n1 vss 3f $ ring node, also runs to the bank
Cwn2 n2 vss 2f $ short ring node
Cwn3 n3 vss 2f $ short ring node
Cwp1 p1 vss 1f $ stage supply rail
Cwp2 p2 vss 1f $ stage supply rail
Cwp3 p3 vss 1f $ stage supply rail
Cws1 s1 vss 1f $ stage ground rail
Cws2 s2 vss 1f $ stage ground rail
Cws3 s3 vss 1f $ stage ground rail
Cwk pkeep vss 2f $ keep-alive line across the stages
Cwenb enb vss 1f $ rail switch gates
.ends ring
