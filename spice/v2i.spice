* Voltage-to-current converter for the ring
.subckt v2i en vctrl ib_v2i ib_amp pstarve nstarve vdd vss

* invert en
XEP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ static, minimum
XEN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static, minimum

* sense the upper window with the NMOS pair
XNT tn ib_amp vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 10 uA tail, twice ib_amp, halves the pair noise
XNA1 dn1 vctrl tn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ lvt pair, control input
XNA2 o x tn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ lvt pair, feedback input
XPL1 dn1 dn1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ mirror load, large for flicker, short enough for the pair headroom at the window top
XPL2 o dn1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ mirror load

* sense the lower window with the PMOS pair
XNPB pb ib_amp vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 10 uA into the tail diode
XPPB pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ tail diode
XPT tp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 10 uA tail
XPA1 dp1 vctrl tp tp sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ lvt pair in its own well, control input
XPA2 o x tp tp sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ lvt pair, feedback input
XNL1 dp1 dp1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ mirror load, large for flicker, short enough for the pair headroom at the window bottom
XNL2 o dp1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ mirror load
XCC o vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ dominant pole of the forcing loop, about 1.8 pF

* drive the PMOS gate line from both halves
* pstarve is the gate line of the forcing device itself, so the ring PMOS copy XPO directly
* and only one mirror stands between the resistor and the ring on that side.
XNB pstarve o vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74  $ keeps o near 0.75 to 0.95 V, where both pairs have headroom
XPG pstarve pstarve vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48  $ diode, 1:1 with XPO

* force vctrl across the resistor and copy the current
* XNQ adds a square-law current that grows toward the top of the window, where the ring
* frequency follows its current less and less. It takes the slope deviation at tt from about 30 to 13 %.
XPO x pstarve vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48  $ up to 350 uA at fast, sized for 0.5 V of drain headroom at the top of the window
XR x vss vss sky130_fd_pr__res_high_po w=2.82 l=43 $ about 5 kOhm, low so that its current, not its noise, dominates
XNQ x vctrl vss vss sky130_fd_pr__nfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ about 60 uA at the window top
XPC nstarve pstarve vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48  $ copy of XPO into the starve diode

* sink the floor current at the resistor head
* The floor is a tenth of vdd across a res_high_po like XR, so it tracks the window and the
* resistor as the signal current does. Its gate is filtered near 50 kHz, since it carries no loop signal.
* The divider top is 0.41 um short, which takes out the 0.4 kOhm of its switch at tt. Switch and
* resistor track within 0.06 per mille of fk at the three corners.
XDS fkt enb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ divider switch, small against 180 kOhm, so it leaks 15 nA at most when off
XRD1 fkt fk vss sky130_fd_pr__res_high_po w=0.35 l=179.59 $ about 180 kOhm, divider top
XRD2 fk vss vss sky130_fd_pr__res_high_po w=0.35 l=20 $ about 20 kOhm, 0.1 vdd
XQA1 qd fk ib_v2i ib_v2i sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ reference input, ib_v2i is its tail
XQA2 q fr ib_v2i ib_v2i sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ feedback input
XQL1 qd qd vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ mirror load
XQL2 q qd vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ mirror load
XCQ q vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ about 0.5 pF, compensation
XNR vdd q fr vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ reference device, unit of XNF2
XRR fr vss vss sky130_fd_pr__res_high_po w=1.41 l=96 $ about 22 kOhm, 8 uA at tt
XRFF q fg vss sky130_fd_pr__res_high_po w=0.35 l=300 $ about 300 kOhm, with XCF a corner near 50 kHz
XCF fg vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ about 10 pF, bottom plate on vss
XNF2 x fg fs vss sky130_fd_pr__nfet_01v8_lvt w=80 l=4 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48  $ 10x XNR, about 80 uA floor at tt
XRF2 fs vss vss sky130_fd_pr__res_high_po w=2.82 l=18 $ about 2.2 kOhm, 10x XRR in conductance

* precharge the floor gate after each enable
* The clamp leaves fg at 0 V, and through XRFF alone it settles with about 3 us, well past the first
* band count. For about 0.5 us after en rises, pre shorts XRFF so that fg is near its final value
* before the count opens. Off, these devices only add junctions to the nodes they switch.
XRDL en dly vss sky130_fd_pr__res_high_po w=0.35 l=360 $ about 360 kOhm, with XCDL a pulse of about 0.45 us at tt and 0.65 us at slow
XCDL dly vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ about 1.8 pF
XDLR dly enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ empties XCDL while disabled, so every enable gets a whole pulse
XPN1 pn enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NOR of enb and dly, minimum
XPN2 prx dly pn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum
XNN1 prx enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
XNN2 prx dly vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum

* square up the pulse
* dly rises slowly, so the NOR output does too. Two inverters open the bypass within a few hundred ps.
XPI1 preb prx vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ static, minimum
XNI1 preb prx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static, minimum
XPI2 pre preb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ static, minimum
XNI2 pre preb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static, minimum

* bypass XRFF and speed up the floor amplifier
* Through the bypass the amplifier drives XCF as well, and alone it settles that with about 100 ns.
* A faster amplifier with its own mirror charges fg first. XBS takes its tail away gradually as dly
* rises past about 0.5 V, so that the floor amplifier sets the final value in the rest of the pulse
* and less of the offset of the faster one, up to 5 mV at slow, remains on fg.
XFBN q pre fg vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ bypass of XRFF, under 1 kOhm, so fg trails q by about a mV
XFBP q preb fg vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ completes the gate, cancels most of the charge that XFBN leaves on fg
XBT bt pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74  $ 8x XPT, 80 uA tail, slews q and fg at about 8 V/us
XBS bs dly bt vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ drops under 50 mV at 80 uA while dly is low
XQB1 qb fk bs bs sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74  $ wide and short for gm, standard threshold for the headroom of q as in XQA1
XQB2 qx fr bs bs sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74  $ as XQB1
XQM1 qb qb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ mirror load, near q in voltage at 40 uA, so the faster amplifier adds little offset
XQM2 qx qb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ mirror load
XQS q pre qx vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ disconnects the faster amplifier after the pulse, whose idle pair would leak from q and offset it by 0.3 mV

* build the NMOS starve line
XND nstarve nstarve vss vss sky130_fd_pr__nfet_01v8 w=96 l=12 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9  $ long and large, its thermal and flicker noise reach the ring directly
XCN nstarve vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ holds the line against ring kickback, about 0.5 pF
XCP pstarve vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ same for the PMOS line, bottom plate on vdd

* clamp the lines that a disabled bias leaves floating
* Both amplifier outputs keep their charge when their tails stop, and o alone holds the ring at full
* current. L=0.5 and above keeps each clamp's leakage far below the currents of the lines it holds.
XOFO o enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ empties 1.8 pF in a few ns
XOFP pstarve en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ lifts the line past the diode's threshold within 100 ns
XOFQ q enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ turns XNR off, which would draw from vdd into XRR
XOFF fg enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ long, since its leakage through XRFF offsets the floor gate
XOFN nstarve enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ the diode alone lets the line sag from its threshold only slowly

* wire loads
Cwx x vss 3f $ resistor head and floor drain
Cwo o vss 2f $ amplifier output
Cwtn tn vss 1f $ tail node
Cwtp tp vss 1f $ tail node
Cwn nstarve vss 10f $ line to the ring
Cwp pstarve vss 12f $ line to the ring and to the three v2i copies
Cwf fg vss 2f $ floor gate
Cwq q vss 2f $ floor amplifier output
Cwfr fr vss 1f $ reference source
Cwfk fk vss 1f $ divider tap
Cwfs fs vss 2f $ floor source
Cwfkt fkt vss 1f $ divider switch
Cwenb enb vss 2f $ clamp gates
Cwpre pre vss 2f $ bypass gate
Cwpreb preb vss 2f $ bypass gate
Cwprx prx vss 1f $ pulse gate
Cwbs bs vss 2f $ faster amplifier tail
Cwqb qb vss 1f $ faster amplifier mirror
Cwqx qx vss 1f $ faster amplifier output
Cwdly dly vss 1f $ delay node
.ends v2i
