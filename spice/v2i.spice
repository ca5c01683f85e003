* Voltage-to-current converter for the ring
.subckt v2i vctrl ib_v2i ib_amp pstarve nstarve vdd vss

* sense the upper window with the NMOS pair
XNT tn ib_amp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 5 uA tail, unit copy of ib_amp
XNA1 dn1 vctrl tn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt pair, control input
XNA2 o x tn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt pair, feedback input
XPL1 dn1 dn1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ mirror load, long for gain
XPL2 o dn1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ mirror load

* sense the lower window with the PMOS pair
XNPB pb ib_amp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 5 uA into the tail diode
XPPB pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ tail diode
XPT tp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 5 uA tail
XPA1 dp1 vctrl tp tp sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ lvt pair in its own well, control input
XPA2 o x tp tp sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ lvt pair, feedback input
XNL1 dp1 dp1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ mirror load, long for gain
XNL2 o dp1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ mirror load
XCC o vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ dominant pole of the forcing loop, about 1.8 pF

* sum both halves at o into the second stage
XNB g o vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ keeps o near 0.75 to 0.95 V, where both pairs have headroom
XPG g g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74  $ diode, 1:1 with XPO

* force vctrl across the resistor and copy the current
XPO x g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74  $ carries vctrl/R, up to 80 uA at fast, lvt and wide to stay saturated at the top of the window
XR x vss vss sky130_fd_pr__res_high_po w=1.41 l=85 $ about 20 kOhm, sets the gain for a band span near 35 % of its centre
XPC nstarve g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74  $ copy of XPO into the starve diode

* add the floor current
XNF ib_v2i ib_v2i vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ diode for ib_v2i
XNF2 f ib_v2i vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 3x, a 30 uA floor narrows each band
XPF f f vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ diode, wide for the 30 uA floor
XPF2 nstarve f vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 1:1 into the starve diode

* build the starve gate lines
XND nstarve nstarve vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 1:4 to the ring NMOS
XNP pstarve nstarve vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 1:1 into the PMOS diode
XPD pstarve pstarve vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 1:4 to the ring PMOS
XCN nstarve vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ holds the line against ring kickback, about 0.5 pF
XCP vdd pstarve sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ same for the PMOS line

* wire loads
Cwx x vss 2f $ resistor head
Cwo o vss 2f $ amplifier output
Cwg g vss 3f $ gate line to both copies
Cwtn tn vss 1f $ tail node
Cwtp tp vss 1f $ tail node
Cwn nstarve vss 10f $ line to the ring
Cwp pstarve vss 10f $ line to the ring
Cwf f vss 1f $ floor mirror
.ends v2i
