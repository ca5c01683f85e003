* Charge pump

* control gates
* minimum size, the enables are static
.subckt pump_inv a y vdd vss
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends

* switch drivers
.subckt pump_driver a y vdd vss
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

.subckt pump_driver_slow_rise a y vdd vss
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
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
* A group that is not selected is parked into dump rather than switched off, so its sources conduct whenever
* the bias runs. An off source would change the gate charge on pbias_cp and nbias_cp, which only the iref
* diodes hold, and every gear, code or enable edge would then kick both lines for about 1 us.
* enable and park switches at L=0.5, because at L=0.15 the off groups leak 0.3 uA at ff and 125 C and unbalance code 0
* W sized for the 36-unit group (37 uA at ff) with under 80 mV drop
* park switches the size of the enable switches, so that ps moves only by the small step from pnode to dump
.subckt pump_group pe ne pnode nnode dump pbias_cp nbias_cp vdd vss k=1
XMps ps pbias_cp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m={k} ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpe pnode pe ps vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpp dump ne ps vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMne nnode ne ns vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnp dump pe ns vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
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
Xbase pe en pnode nnode dump pbias_cp nbias_cp vdd vss pump_group k=12
Xbit0 pe0 ne0 pnode nnode dump pbias_cp nbias_cp vdd vss pump_group k=1
Xbit1 pe1 ne1 pnode nnode dump pbias_cp nbias_cp vdd vss pump_group k=2
Xbit2 pe2 ne2 pnode nnode dump pbias_cp nbias_cp vdd vss pump_group k=4
Xbit3 pe3 ne3 pnode nnode dump pbias_cp nbias_cp vdd vss pump_group k=8

* gear groups, three times the normal ones for 4x
Xgbase pg ng pnode nnode dump pbias_cp nbias_cp vdd vss pump_group k=36
Xgbit0 pg0 ng0 pnode nnode dump pbias_cp nbias_cp vdd vss pump_group k=3
Xgbit1 pg1 ng1 pnode nnode dump pbias_cp nbias_cp vdd vss pump_group k=6
Xgbit2 pg2 ng2 pnode nnode dump pbias_cp nbias_cp vdd vss pump_group k=12
Xgbit3 pg3 ng3 pnode nnode dump pbias_cp nbias_cp vdd vss pump_group k=24

* switch gates
* Each side is driven from its own input alone, because the skew between up and upb moved the charge of a reset
* event by about 0.5 fC. The dump switch turns off a stage before its steering switch turns on, up through three
* stages and dn through two, so that both windows open and close on edges of one kind.
Xup1 up up1 vdd vss pump_driver
Xup2 up1 up2 vdd vss pump_driver
Xup3 up2 up3 vdd vss pump_driver
Xdn1 dn dn1 vdd vss pump_driver
Xdn2 dn1 dn2 vdd vss pump_driver
* The weak pull-up turns the down dump switch on together with its steering switch rather than a stage ahead, since
* the early turn-on left up to 0.7 fC of channel charge in vctrl at the bottom of the window.
Xdnd dn dn_dump vdd vss pump_driver_slow_rise

* load upb and dnb like up and dn
Xupb upb upb_load vdd vss pump_driver
Xdnb dnb dnb_load vdd vss pump_driver
Xdnbd dnb dnb_load_slow vdd vss pump_driver_slow_rise

* steering switches
* sized for 86 uA in gear. Near the far rail a switch runs as a common-gate stage, which keeps the source saturated.
XMsu vctrl up3 pnode vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdu dump up2 pnode vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsd vctrl dn2 nnode vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdd dump dn_dump nnode vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* dump follower
* A rail-to-rail folded cascode holds dump within 1.5 mV of vctrl over 0.22 to 0.73 vdd in the normal gear. Two
* plain OTAs on one output drifted 15 to 25 mV from it toward the window ends, and every switching event carried
* that step of pnode and nnode into vctrl.

* input tails, 120 units, so that one pair alone carries a full UP-only or DN-only current in gear
* The follower runs at its gear current in both gears. Switching its tails and folding sources with the gear
* moved the bias lines as much as the pump groups did.
XMnt ntail nbias_cp vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 m=120 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpt ptail pbias_cp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=120 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pairs, lvt to overlap where both work
XMn1 fa vctrl ntail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMn2 fb dump ntail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMp1 ga vctrl ptail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMp2 gb dump ptail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* folding sources
* 180 units a side, half again the NMOS tail, so that no folded branch starves when the pair is fully steered
XMfa fa pbias_cp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=180 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfb fb pbias_cp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=180 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascodes, wide to saturate in under 0.15 V at the window ends
XMca oa vcp fa vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMcb dump vcp fb vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMna oa vcn ga vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMnb dump vcn gb vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58

* summing mirror
* wide so that it stays near saturation in gear, since a triode mirror turns a few mV between ga and gb into offset
XMma ga oa vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMmb gb oa vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* cascode bias, about 0.2 V across the mirror and 0.2 to 0.3 V across the folding sources
XMvcn vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMvcns vcn pbias_cp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMvcp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMvcps vcp nbias_cp vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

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
Cwfa fa vss 1f
Cwfb fb vss 1f
Cwga ga vss 1f
Cwgb gb vss 1f
Cwoa oa vss 2f
Cwvcn vcn vss 1f
Cwvcp vcp vss 1f
Cwup1 up1 vss 1f
Cwup2 up2 vss 2f
Cwup3 up3 vss 2f
Cwdn1 dn1 vss 1f
Cwdn2 dn2 vss 2f
Cwdnd dn_dump vss 2f
Cwnt ntail vss 1f
Cwpt ptail vss 1f
.ends
