* Beta-multiplier bias with start-up
.subckt bias en ib_v2i ib_amp ib_ring vdd vss

* invert en
XPE enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static, minimum
XNE enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ static, minimum

* core, 10 uA a branch
XP1 n1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit mirror, 10 uA
XP2 pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ diode of the mirror
XN1 n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ reference diode
XN2 pg n1 rs vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74  $ 4x XN1, sets the current with RS
XRS rs vss vss sky130_fd_pr__res_high_po w=1.41 l=52 $ degeneration, sets 10 uA

* hold the core off while en is low
XPOFF pg en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pulls the mirror gate up
XNOFF n1 enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pulls the NMOS gate down

* kick the core until n1 rises
XS1 pg st n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ kick from the mirror gate into n1
XS2 st enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak pull-up, about 1 uA
XS3 st n1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ releases the kick once the core runs
XS4 st enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ keeps the kick off while disabled

* mirror the outputs
XOV ib_v2i pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1x unit, 10 uA floor for v2i
XOR ib_ring pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1x unit, 10 uA keep-alive for the ring
XOA ib_amp pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ half unit, 5 uA
XDA ib_amp ib_amp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ ib_amp reference diode, 5 uA

* wire loads
Cwpg pg vss 3f $ mirror gate to all outputs
Cwn1 n1 vss 1f $ core
Cwrs rs vss 1f $ core
Cwst st vss 1f $ start-up
Cwa ib_amp vss 20f $ ib_amp runs to several blocks
.ends bias
