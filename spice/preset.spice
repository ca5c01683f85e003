* Control voltage preset

* decoder gates
* minimum size except the driver, which loads up to 1.3 pF of switch gate
.subckt preset_inv a y vdd vss
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends

.subckt preset_drv a y vdd vss
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMn y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

.subckt preset_nor2 a b y vdd vss
XMpa m1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMpb y b m1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends

.subckt preset_nor3 a b c y vdd vss
XMpa m1 a vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
XMpb m2 b m1 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
XMpc y c m2 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
XMna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMnc y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends

.subckt preset_nand3 a b c y vdd vss
XMpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMna y a m1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10
XMnb m1 b m2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10
XMnc m2 c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10
.ends

* one tap: select gate and switch onto vint
* lvt switch for under 0.2 kOhm over the window at ss and -40 C, so vint (50 pF) settles in 0.3 us
* lvt is safe off because both ends stay inside the window while hold is low
.subckt preset_tap lo hi hold tap vint vdd vss
Xsel lo hi hold selb vdd vss preset_nand3
Xdrv selb sel vdd vss preset_drv
XMn tap sel vint vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.70 as=8.70 pd=60.58 ps=60.58
XMp tap selb vint vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.40 as=17.40 pd=120.58 ps=120.58
Cwsel sel vss 2f
Cwselb selb vss 2f
.ends

.subckt preset hold tap4 tap3 tap2 tap1 tap0 vctrl vint vir vdd vss

* vir string, always on
* ten 5.5 kOhm segments (55 kOhm, 33 uA at tt), vir = 0.2 vdd
XRv0 v1 vss vss sky130_fd_pr__res_high_po w=1.41 l=22.7
XRv1 vir v1 vss sky130_fd_pr__res_high_po w=1.41 l=22.7
XRv2 v3 vir vss sky130_fd_pr__res_high_po w=1.41 l=22.7
XRv3 v4 v3 vss sky130_fd_pr__res_high_po w=1.41 l=22.7
XRv4 v5 v4 vss sky130_fd_pr__res_high_po w=1.41 l=22.7
XRv5 v6 v5 vss sky130_fd_pr__res_high_po w=1.41 l=22.7
XRv6 v7 v6 vss sky130_fd_pr__res_high_po w=1.41 l=22.7
XRv7 v8 v7 vss sky130_fd_pr__res_high_po w=1.41 l=22.7
XRv8 v9 v8 vss sky130_fd_pr__res_high_po w=1.41 l=22.7
XRv9 vdd v9 vss sky130_fd_pr__res_high_po w=1.41 l=22.7

* tap string switches, on only while hold is high
* each about 1 % of the 2 kOhm string, and their drop is taken out of the end resistors
* L=0.5 because at L=0.15 the top switch leaks enough at ff and 125 C to float the string near vdd, and the tap switches then leak 0.4 uA into vint
Xholdb hold holdb vdd vss preset_drv
XMtop stop holdb vdd vdd sky130_fd_pr__pfet_01v8 w=300 l=0.5 ad=87.00 as=87.00 pd=600.58 ps=600.58
XMbot sbot hold vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.5 ad=34.80 as=34.80 pd=240.58 ps=240.58

* park the idle string at 0.5 vdd
* this keeps every tap switch reverse biased (|Vgs| above 0.4 V) while hold is low, whatever the level of vint
XMpark sbot holdb v5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tap string, 0.25 vdd to 0.70 vdd in 31 steps
* a step is five parallel w=5.73 l=1.28 strips (29 Ohm), low enough for the 50 pF settling
* the end resistors are 17.2 and 20.7 steps less the switch resistance
XRbot1 t0 sbot vss sky130_fd_pr__res_high_po w=5.73 l=15.96
XRbot2 t0 sbot vss sky130_fd_pr__res_high_po w=5.73 l=15.96
XRs0 t1 t0 vss sky130_fd_pr__res_high_po w=5.73 l=1.28 m=5
XRs1 t2 t1 vss sky130_fd_pr__res_high_po w=5.73 l=1.28 m=5
XRs2 t3 t2 vss sky130_fd_pr__res_high_po w=5.73 l=1.28 m=5
XRs3 t4 t3 vss sky130_fd_pr__res_high_po w=5.73 l=1.28 m=5
XRs4 t5 t4 vss sky130_fd_pr__res_high_po w=5.73 l=1.28 m=5
XRs5 t6 t5 vss sky130_fd_pr__res_high_po w=5.73 l=1.28 m=5
XRs6 t7 t6 vss sky130_fd_pr__res_high_po w=5.73 l=1.28 m=5
XRs7 t8 t7 vss sky130_fd_pr__res_high_po w=5.73 l=1.28 m=5
XRs8 t9 t8 vss sky130_fd_pr__res_high_po w=5.73 l=1.28 m=5
XRs9 t10 t9 vss sky130_fd_pr__res_high_po w=5.73 l=1.28 m=5
XRs10 t11 t10 vss sky130_fd_pr__res_high_po w=5.73 l=1.28 m=5
XRs11 t12 t11 vss sky130_fd_pr__res_high_po w=5.73 l=1.28 m=5
XRs12 t13 t12 vss sky130_fd_pr__res_high_po w=5.73 l=1.28 m=5
XRs13 t14 t13 vss sky130_fd_pr__res_high_po w=5.73 l=1.28 m=5
XRs14 t15 t14 vss sky130_fd_pr__res_high_po w=5.73 l=1.28 m=5
XRs15 t16 t15 vss sky130_fd_pr__res_high_po w=5.73 l=1.28 m=5
XRs16 t17 t16 vss sky130_fd_pr__res_high_po w=5.73 l=1.28 m=5
XRs17 t18 t17 vss sky130_fd_pr__res_high_po w=5.73 l=1.28 m=5
XRs18 t19 t18 vss sky130_fd_pr__res_high_po w=5.73 l=1.28 m=5
XRs19 t20 t19 vss sky130_fd_pr__res_high_po w=5.73 l=1.28 m=5
XRs20 t21 t20 vss sky130_fd_pr__res_high_po w=5.73 l=1.28 m=5
XRs21 t22 t21 vss sky130_fd_pr__res_high_po w=5.73 l=1.28 m=5
XRs22 t23 t22 vss sky130_fd_pr__res_high_po w=5.73 l=1.28 m=5
XRs23 t24 t23 vss sky130_fd_pr__res_high_po w=5.73 l=1.28 m=5
XRs24 t25 t24 vss sky130_fd_pr__res_high_po w=5.73 l=1.28 m=5
XRs25 t26 t25 vss sky130_fd_pr__res_high_po w=5.73 l=1.28 m=5
XRs26 t27 t26 vss sky130_fd_pr__res_high_po w=5.73 l=1.28 m=5
XRs27 t28 t27 vss sky130_fd_pr__res_high_po w=5.73 l=1.28 m=5
XRs28 t29 t28 vss sky130_fd_pr__res_high_po w=5.73 l=1.28 m=5
XRs29 t30 t29 vss sky130_fd_pr__res_high_po w=5.73 l=1.28 m=5
XRs30 t31 t30 vss sky130_fd_pr__res_high_po w=5.73 l=1.28 m=5
XRtop1 stop t31 vss sky130_fd_pr__res_high_po w=5.73 l=19.07
XRtop2 stop t31 vss sky130_fd_pr__res_high_po w=5.73 l=19.07

* predecode
Xb0 tap0 tap0b vdd vss preset_inv
Xb1 tap1 tap1b vdd vss preset_inv
Xb2 tap2 tap2b vdd vss preset_inv
Xb3 tap3 tap3b vdd vss preset_inv
Xb4 tap4 tap4b vdd vss preset_inv
Xlo0 tap1 tap0 lo0 vdd vss preset_nor2
Xlo1 tap1 tap0b lo1 vdd vss preset_nor2
Xlo2 tap1b tap0 lo2 vdd vss preset_nor2
Xlo3 tap1b tap0b lo3 vdd vss preset_nor2
Xhi0 tap4 tap3 tap2 hi0 vdd vss preset_nor3
Xhi1 tap4 tap3 tap2b hi1 vdd vss preset_nor3
Xhi2 tap4 tap3b tap2 hi2 vdd vss preset_nor3
Xhi3 tap4 tap3b tap2b hi3 vdd vss preset_nor3
Xhi4 tap4b tap3 tap2 hi4 vdd vss preset_nor3
Xhi5 tap4b tap3 tap2b hi5 vdd vss preset_nor3
Xhi6 tap4b tap3b tap2 hi6 vdd vss preset_nor3
Xhi7 tap4b tap3b tap2b hi7 vdd vss preset_nor3

* tap selects and switches onto vint
Xt0 lo0 hi0 hold t0 vint vdd vss preset_tap
Xt1 lo1 hi0 hold t1 vint vdd vss preset_tap
Xt2 lo2 hi0 hold t2 vint vdd vss preset_tap
Xt3 lo3 hi0 hold t3 vint vdd vss preset_tap
Xt4 lo0 hi1 hold t4 vint vdd vss preset_tap
Xt5 lo1 hi1 hold t5 vint vdd vss preset_tap
Xt6 lo2 hi1 hold t6 vint vdd vss preset_tap
Xt7 lo3 hi1 hold t7 vint vdd vss preset_tap
Xt8 lo0 hi2 hold t8 vint vdd vss preset_tap
Xt9 lo1 hi2 hold t9 vint vdd vss preset_tap
Xt10 lo2 hi2 hold t10 vint vdd vss preset_tap
Xt11 lo3 hi2 hold t11 vint vdd vss preset_tap
Xt12 lo0 hi3 hold t12 vint vdd vss preset_tap
Xt13 lo1 hi3 hold t13 vint vdd vss preset_tap
Xt14 lo2 hi3 hold t14 vint vdd vss preset_tap
Xt15 lo3 hi3 hold t15 vint vdd vss preset_tap
Xt16 lo0 hi4 hold t16 vint vdd vss preset_tap
Xt17 lo1 hi4 hold t17 vint vdd vss preset_tap
Xt18 lo2 hi4 hold t18 vint vdd vss preset_tap
Xt19 lo3 hi4 hold t19 vint vdd vss preset_tap
Xt20 lo0 hi5 hold t20 vint vdd vss preset_tap
Xt21 lo1 hi5 hold t21 vint vdd vss preset_tap
Xt22 lo2 hi5 hold t22 vint vdd vss preset_tap
Xt23 lo3 hi5 hold t23 vint vdd vss preset_tap
Xt24 lo0 hi6 hold t24 vint vdd vss preset_tap
Xt25 lo1 hi6 hold t25 vint vdd vss preset_tap
Xt26 lo2 hi6 hold t26 vint vdd vss preset_tap
Xt27 lo3 hi6 hold t27 vint vdd vss preset_tap
Xt28 lo0 hi7 hold t28 vint vdd vss preset_tap
Xt29 lo1 hi7 hold t29 vint vdd vss preset_tap
Xt30 lo2 hi7 hold t30 vint vdd vss preset_tap
Xt31 lo3 hi7 hold t31 vint vdd vss preset_tap

* vint onto vctrl while hold is high
* small, vctrl carries only 1 pF
XMcn vint hold vctrl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcp vint holdb vctrl vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire loads
Cwvir vir vss 2f
Cwholdb holdb vss 5f
Cwstop stop vss 3f
Cwsbot sbot vss 3f
Cwlo0 lo0 vss 5f
Cwlo1 lo1 vss 5f
Cwlo2 lo2 vss 5f
Cwlo3 lo3 vss 5f
Cwhi0 hi0 vss 3f
Cwhi1 hi1 vss 3f
Cwhi2 hi2 vss 3f
Cwhi3 hi3 vss 3f
Cwhi4 hi4 vss 3f
Cwhi5 hi5 vss 3f
Cwhi6 hi6 vss 3f
Cwhi7 hi7 vss 3f
Cwvint vint vss 20f
.ends
