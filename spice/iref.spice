* Pump current reference
.subckt iref en vir ib_amp pbias_cp nbias_cp vdd vss

* invert en
XMep enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ static, minimum
XMen enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static, minimum

* OTA tail, 5 uA copied from ib_amp
* W=2 L=1 copies the bias cell diode 1:1
XMtn ptail ib_amp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PMOS diode and tail, L=1 for output resistance
XMtd ptail ptail vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtp tail ptail vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS input pair, vir near 0.2 vdd is below NMOS input range
* W=10 L=2 sized for an offset of a few mV against 360 mV
XMp1 d1 vir tail vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMp2 out vfb tail vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* NMOS mirror load, L=2 for gain
XMn1 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn2 out d1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* dominant pole on the OTA output, 1 pF
XCc out vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* follower forcing vir on the resistor
* W=4 L=1 keeps the gate well above vfb at 5 uA
XMset pbias_cp out vfb vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* 82.5 kOhm, 15 loop-filter segments (w=1.41 l=22.7), so Icp R tracks the filter
* 15 segments give a 0.43 uA unit at tt. Through the pfd the pump gives 1.27 to 1.42 times its DC current
* a picosecond near lock, so the unit is 13/15 of the 0.50 uA that centred the bandwidth on the DC current.
* 17 segments centred the bandwidth, but the loop's static phase offset, which grows as the current falls,
* reached -130 ps at fast, N = 16 against the 87 ps lock window.
XR1 vfb r1 vss sky130_fd_pr__res_high_po w=1.41 l=22.7
XR2 r1 r2 vss sky130_fd_pr__res_high_po w=1.41 l=22.7
XR3 r2 r3 vss sky130_fd_pr__res_high_po w=1.41 l=22.7
XR4 r3 r4 vss sky130_fd_pr__res_high_po w=1.41 l=22.7
XR5 r4 r5 vss sky130_fd_pr__res_high_po w=1.41 l=22.7
XR6 r5 r6 vss sky130_fd_pr__res_high_po w=1.41 l=22.7
XR7 r6 r7 vss sky130_fd_pr__res_high_po w=1.41 l=22.7
XR8 r7 r8 vss sky130_fd_pr__res_high_po w=1.41 l=22.7
XR9 r8 r9 vss sky130_fd_pr__res_high_po w=1.41 l=22.7
XR10 r9 r10 vss sky130_fd_pr__res_high_po w=1.41 l=22.7
XR11 r10 r11 vss sky130_fd_pr__res_high_po w=1.41 l=22.7
XR12 r11 r12 vss sky130_fd_pr__res_high_po w=1.41 l=22.7
XR13 r12 r13 vss sky130_fd_pr__res_high_po w=1.41 l=22.7
XR14 r13 r14 vss sky130_fd_pr__res_high_po w=1.41 l=22.7
XR15 r14 vss vss sky130_fd_pr__res_high_po w=1.41 l=22.7

* PMOS reference, ten pump up units, so a unit carries Iref/10
* copies use m= of the exact unit because the model bins do not scale with W
XMpref pbias_cp pbias_cp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NMOS reference, ten down units fed by a PMOS copy
* L=8 on the NMOS units holds their output current within 3 % over the window
XMpcopy nbias_cp pbias_cp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnref nbias_cp nbias_cp vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58

* clamp the lines that a disabled bias leaves floating
* The OTA output keeps its charge on 1 pF when ib_amp stops, and the follower would then keep the pump
* bias lines running. L=0.5 holds the leakage of each clamp far below the 5 uA reference while enabled.
XMoff out enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ empties 1 pF in a few ns
XMpoff pbias_cp en vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ lifts about 40 pF of pump gates within 100 ns
XMnoff nbias_cp enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ about 30 pF of pump gates, which the diode alone lets sag from its threshold only slowly

* wire loads
Cwtail tail vss 2f
Cwptail ptail vss 1f
Cwd1 d1 vss 1f
Cwfb vfb vss 2f
Cwp pbias_cp vss 5f
Cwn nbias_cp vss 5f
Cwenb enb vss 1f
.ends
