* Charge pump

* control gates
* minimum size, the enables are static
.subckt pump_inv a y vdd vss
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends

.subckt pump_nand2 a b y vdd vss
XMpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMna y a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends

.subckt pump_nand3 a b c y vdd vss
XMpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMna y a m1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMnb m1 b m2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMnc m2 c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
.ends

* one current group of k units
* up unit W=2 L=4 and down unit W=2 L=8 match the iref references, repeated by m= on the kit device
* enable switches at L=0.5, because at L=0.15 the off groups leak 0.3 uA at ff and 125 C and unbalance code 0
* W sized for the 36-unit group (37 uA at ff) with under 80 mV drop
.subckt pump_group pe ne pnode nnode pbias_cp nbias_cp vdd vss k=1
XMps ps pbias_cp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m={k} ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpe pnode pe ps vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMne nnode ne ns vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMns ns nbias_cp vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 m={k} ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwps ps vss 1f
Cwns ns vss 1f
.ends

.subckt pump up upb dn dnb icp3 icp2 icp1 icp0 gear en pbias_cp nbias_cp vctrl vdd vss

* decode enables
* pe* and pg* are active low for the PMOS side, ne* and ng* active high for the NMOS side
Xienb en pe vdd vss pump_inv
Xpg en gear pg vdd vss pump_nand2
Xing pg ng vdd vss pump_inv
Xpe0 en icp0 pe0 vdd vss pump_nand2
Xpe1 en icp1 pe1 vdd vss pump_nand2
Xpe2 en icp2 pe2 vdd vss pump_nand2
Xpe3 en icp3 pe3 vdd vss pump_nand2
Xne0 pe0 ne0 vdd vss pump_inv
Xne1 pe1 ne1 vdd vss pump_inv
Xne2 pe2 ne2 vdd vss pump_inv
Xne3 pe3 ne3 vdd vss pump_inv
Xpg0 en gear icp0 pg0 vdd vss pump_nand3
Xpg1 en gear icp1 pg1 vdd vss pump_nand3
Xpg2 en gear icp2 pg2 vdd vss pump_nand3
Xpg3 en gear icp3 pg3 vdd vss pump_nand3
Xng0 pg0 ng0 vdd vss pump_inv
Xng1 pg1 ng1 vdd vss pump_inv
Xng2 pg2 ng2 vdd vss pump_inv
Xng3 pg3 ng3 vdd vss pump_inv

* normal groups, 12 fixed plus binary 1 2 4 8
Xbase pe en pnode nnode pbias_cp nbias_cp vdd vss pump_group k=12
Xbit0 pe0 ne0 pnode nnode pbias_cp nbias_cp vdd vss pump_group k=1
Xbit1 pe1 ne1 pnode nnode pbias_cp nbias_cp vdd vss pump_group k=2
Xbit2 pe2 ne2 pnode nnode pbias_cp nbias_cp vdd vss pump_group k=4
Xbit3 pe3 ne3 pnode nnode pbias_cp nbias_cp vdd vss pump_group k=8

* gear groups, three times the normal ones for 4x
Xgbase pg ng pnode nnode pbias_cp nbias_cp vdd vss pump_group k=36
Xgbit0 pg0 ng0 pnode nnode pbias_cp nbias_cp vdd vss pump_group k=3
Xgbit1 pg1 ng1 pnode nnode pbias_cp nbias_cp vdd vss pump_group k=6
Xgbit2 pg2 ng2 pnode nnode pbias_cp nbias_cp vdd vss pump_group k=12
Xgbit3 pg3 ng3 pnode nnode pbias_cp nbias_cp vdd vss pump_group k=24

* steering switches
* sized for 86 uA in gear. Near the far rail a switch runs as a common-gate stage, which keeps the source saturated.
XMsu vctrl upb pnode vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdu dump up pnode vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsd vctrl dn nnode vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdd dump dnb nnode vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* dump follower
* an NMOS-input and a PMOS-input OTA share the output, so that one of them follows vctrl over 0.22 to 0.73 vdd
* each tail is 30 pump units, 120 in gear, so that one OTA alone can carry a full UP-only or DN-only current and the sources never collapse
* lvt pairs widen the input range where both OTAs work
XMnt ntail nbias_cp vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 m=30 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMntg ntg nbias_cp vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 m=90 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnte ntail ng ntg vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMn1 na vctrl ntail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMn2 dump dump ntail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* PMOS mirror kept under 0.35 V overdrive at 100 uA, for the top of the window at slow
XMnl1 na na vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMnl2 dump na vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMpt ptail pbias_cp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=30 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMptg ptg pbias_cp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=90 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpte ptail pg ptg vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMp1 pa vctrl ptail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMp2 dump dump ptail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* NMOS mirror near 0.25 V overdrive at 100 uA
XMpl1 pa pa vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpl2 dump pa vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* reservoir on dump, 1 pF, also the follower's dominant pole
XCd dump vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* bias line decoupling
XCpb pbias_cp vdd sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCnb nbias_cp vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* wire loads, vctrl is a long net
Cwp pnode vss 3f
Cwn nnode vss 3f
Cwd dump vss 3f
Cwv vctrl vss 5f
Cwna na vss 1f
Cwpa pa vss 1f
Cwnt ntail vss 1f
Cwpt ptail vss 1f
Cwntg ntg vss 1f
Cwptg ptg vss 1f
.ends
