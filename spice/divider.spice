* Modular divider, N = 16 + p
.subckt divider fin p3 p2 p1 p0 rstb fb vdd vss

* chain the cells, fastest first
Xcell0 fin mod1 p0 rstb f1 mod0 vdd vss divcell
Xcell1 f1 mod2 p1 rstb f2 mod1 vdd vss divcell
Xcell2 f2 mod3 p2 rstb f3 mod2 vdd vss divcell
Xcell3 f3 vdd p3 rstb f4 mod3 vdd vss divcell

* buffer fb, retimed by fin in the first cell
XMfb1p fbb mod0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ modest input load on mod0
XMfb1n fbb mod0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ half of the PMOS
XMfb2p fb fbb vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3  $ drives the pfd and the logic, about 20 fF
XMfb2n fb fbb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ half of the PMOS

* add estimated wire loads
Cwf1 f1 vss 3f $ cell to cell clock
Cwf2 f2 vss 3f $ cell to cell clock
Cwf3 f3 vss 3f $ cell to cell clock
Cwf4 f4 vss 1f $ unused last output
Cwmod0 mod0 vss 2f $ to the fb buffer
Cwmod1 mod1 vss 3f $ cell to cell modulus
Cwmod2 mod2 vss 3f $ cell to cell modulus
Cwmod3 mod3 vss 3f $ cell to cell modulus
Cwfbb fbb vss 1f $ short local net
.ends
