* Control voltage preset

* decoder gates
.subckt preset_inv a y vdd vss
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum
XMn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
.ends

.subckt preset_drv a y vdd vss
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 to 2 pF of switch gate in a few ns
XMn y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 to 2 pF of switch gate in a few ns
.ends

.subckt preset_nor2 a b y vdd vss
XMpa m1 a vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.30 ps=7.30 $ stacked pair, 0.4 pF of switch gate
XMpb y b m1 vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.30 ps=7.30 $ stacked pair, 0.4 pF of switch gate
XMna y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ pulls down 0.4 pF of switch gate
XMnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ pulls down 0.4 pF of switch gate
.ends

.subckt preset_nor3 a b c y vdd vss
XMpa m1 a vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ stack of three, one switch gate to drive
XMpb m2 b m1 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ stack of three, one switch gate to drive
XMpc y c m2 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ stack of three, one switch gate to drive
XMna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMnc y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
.ends

.subckt preset_nand3 a b c y vdd vss
XMpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ 0.4 pF of PMOS switch gate
XMpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ 0.4 pF of PMOS switch gate
XMpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ 0.4 pF of PMOS switch gate
XMna y a m1 vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ stack of three, 0.4 pF
XMnb m1 b m2 vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ stack of three, 0.4 pF
XMnc m2 c vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ stack of three, 0.4 pF
.ends

.subckt preset en hold tap4 tap3 tap2 tap1 tap0 vctrl vint vir vdd vss

* vir string, on while en is high
* ten 5.5 kOhm segments (55 kOhm, 33 uA at tt), vir = 0.2 vdd
* The top segment is 0.35 um short, which takes out the 81 Ohm of its switch at tt. Switch and
* segment track within 0.03 per mille of vir at the three corners.
Xenb en enb vdd vss preset_inv
XMvir vtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ small against a segment, so it leaks 60 nA at most when off
XRv0 v1 vss vss sky130_fd_pr__res_high_po w=1.41 l=22.7
XRv1 vir v1 vss sky130_fd_pr__res_high_po w=1.41 l=22.7
XRv2 v3 vir vss sky130_fd_pr__res_high_po w=1.41 l=22.7
XRv3 v4 v3 vss sky130_fd_pr__res_high_po w=1.41 l=22.7
XRv4 v5 v4 vss sky130_fd_pr__res_high_po w=1.41 l=22.7
XRv5 v6 v5 vss sky130_fd_pr__res_high_po w=1.41 l=22.7
XRv6 v7 v6 vss sky130_fd_pr__res_high_po w=1.41 l=22.7
XRv7 v8 v7 vss sky130_fd_pr__res_high_po w=1.41 l=22.7
XRv8 v9 v8 vss sky130_fd_pr__res_high_po w=1.41 l=22.7
XRv9 vtop v9 vss sky130_fd_pr__res_high_po w=1.41 l=22.35
XMvoff v5 enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ empties the parked tap string in under 100 ns, where the vir string alone took about 1 us at tt

* hold and its delayed copies
* the string switches take the delayed pair, so the bus switch is open before the string parks at the fall of hold
Xholdb hold holdb vdd vss preset_drv
Xholdd holdb holdd vdd vss preset_drv
Xholddb holdd holddb vdd vss preset_drv

* tap string power, on only while hold is high
* L=0.5 keeps the off switches from leaking enough to float the parked string
XMtop stop holddb vdd vdd sky130_fd_pr__pfet_01v8 w=420 l=0.5 ad=121.8 as=121.8 pd=840.58 ps=840.58  $ about 1 % of the string, taken out of the top resistor
XMbot sbot holdd vss vss sky130_fd_pr__nfet_01v8 w=168 l=0.5 ad=48.72 as=48.72 pd=336.58 ps=336.58  $ about 1 % of the string, taken out of the bottom resistor

* park the idle string at 0.5 vdd
XMpark sbot holddb v5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ only holds the idle string

* tap string, 0.25 vdd to 0.70 vdd in 31 steps
* a step is seven parallel w=5.73 l=1.28 strips (21 Ohm, 1.43 kOhm in all), which leaves most of the settling budget to the two switch levels
* the end resistors are 17.2 and 20.7 steps less the switch resistance
XRbot1 t0 sbot vss sky130_fd_pr__res_high_po w=5.73 l=17.19
XRbot2 t0 sbot vss sky130_fd_pr__res_high_po w=5.73 l=17.19
XRbot3 t0 sbot vss sky130_fd_pr__res_high_po w=5.73 l=17.19
XRs0 t1 t0 vss sky130_fd_pr__res_high_po w=5.73 l=1.28 m=7
XRs1 t2 t1 vss sky130_fd_pr__res_high_po w=5.73 l=1.28 m=7
XRs2 t3 t2 vss sky130_fd_pr__res_high_po w=5.73 l=1.28 m=7
XRs3 t4 t3 vss sky130_fd_pr__res_high_po w=5.73 l=1.28 m=7
XRs4 t5 t4 vss sky130_fd_pr__res_high_po w=5.73 l=1.28 m=7
XRs5 t6 t5 vss sky130_fd_pr__res_high_po w=5.73 l=1.28 m=7
XRs6 t7 t6 vss sky130_fd_pr__res_high_po w=5.73 l=1.28 m=7
XRs7 t8 t7 vss sky130_fd_pr__res_high_po w=5.73 l=1.28 m=7
XRs8 t9 t8 vss sky130_fd_pr__res_high_po w=5.73 l=1.28 m=7
XRs9 t10 t9 vss sky130_fd_pr__res_high_po w=5.73 l=1.28 m=7
XRs10 t11 t10 vss sky130_fd_pr__res_high_po w=5.73 l=1.28 m=7
XRs11 t12 t11 vss sky130_fd_pr__res_high_po w=5.73 l=1.28 m=7
XRs12 t13 t12 vss sky130_fd_pr__res_high_po w=5.73 l=1.28 m=7
XRs13 t14 t13 vss sky130_fd_pr__res_high_po w=5.73 l=1.28 m=7
XRs14 t15 t14 vss sky130_fd_pr__res_high_po w=5.73 l=1.28 m=7
XRs15 t16 t15 vss sky130_fd_pr__res_high_po w=5.73 l=1.28 m=7
XRs16 t17 t16 vss sky130_fd_pr__res_high_po w=5.73 l=1.28 m=7
XRs17 t18 t17 vss sky130_fd_pr__res_high_po w=5.73 l=1.28 m=7
XRs18 t19 t18 vss sky130_fd_pr__res_high_po w=5.73 l=1.28 m=7
XRs19 t20 t19 vss sky130_fd_pr__res_high_po w=5.73 l=1.28 m=7
XRs20 t21 t20 vss sky130_fd_pr__res_high_po w=5.73 l=1.28 m=7
XRs21 t22 t21 vss sky130_fd_pr__res_high_po w=5.73 l=1.28 m=7
XRs22 t23 t22 vss sky130_fd_pr__res_high_po w=5.73 l=1.28 m=7
XRs23 t24 t23 vss sky130_fd_pr__res_high_po w=5.73 l=1.28 m=7
XRs24 t25 t24 vss sky130_fd_pr__res_high_po w=5.73 l=1.28 m=7
XRs25 t26 t25 vss sky130_fd_pr__res_high_po w=5.73 l=1.28 m=7
XRs26 t27 t26 vss sky130_fd_pr__res_high_po w=5.73 l=1.28 m=7
XRs27 t28 t27 vss sky130_fd_pr__res_high_po w=5.73 l=1.28 m=7
XRs28 t29 t28 vss sky130_fd_pr__res_high_po w=5.73 l=1.28 m=7
XRs29 t30 t29 vss sky130_fd_pr__res_high_po w=5.73 l=1.28 m=7
XRs30 t31 t30 vss sky130_fd_pr__res_high_po w=5.73 l=1.28 m=7
XRtop1 stop t31 vss sky130_fd_pr__res_high_po w=5.73 l=20.52
XRtop2 stop t31 vss sky130_fd_pr__res_high_po w=5.73 l=20.52
XRtop3 stop t31 vss sky130_fd_pr__res_high_po w=5.73 l=20.52

* predecode tap1 and tap0 into four lines and their complements
Xinv0 tap0 tap0b vdd vss preset_inv
Xinv1 tap1 tap1b vdd vss preset_inv
Xlo0 tap1 tap0 lo0 vdd vss preset_nor2
Xlo1 tap1 tap0b lo1 vdd vss preset_nor2
Xlo2 tap1b tap0 lo2 vdd vss preset_nor2
Xlo3 tap1b tap0b lo3 vdd vss preset_nor2
Xlob0 lo0 lob0 vdd vss preset_drv
Xlob1 lo1 lob1 vdd vss preset_drv
Xlob2 lo2 lob2 vdd vss preset_drv
Xlob3 lo3 lob3 vdd vss preset_drv

* decode tap4 to tap2 into eight group lines
Xinv2 tap2 tap2b vdd vss preset_inv
Xinv3 tap3 tap3b vdd vss preset_inv
Xhi0 tap4 tap3 tap2 hi0 vdd vss preset_nor3
Xhi1 tap4 tap3 tap2b hi1 vdd vss preset_nor3
Xhi2 tap4 tap3b tap2 hi2 vdd vss preset_nor3
Xhi3 tap4 tap3b tap2b hi3 vdd vss preset_nor3
Xhib4 tap4 tap3b tap2b hib4 vdd vss preset_nand3
Xhib5 tap4 tap3b tap2 hib5 vdd vss preset_nand3
Xhib6 tap4 tap3 tap2b hib6 vdd vss preset_nand3
Xhib7 tap4 tap3 tap2 hib7 vdd vss preset_nand3
Xhi4 hib4 hi4 vdd vss preset_inv
Xhi5 hib5 hi5 vdd vss preset_inv

* first level, taps onto eight group nodes
* NMOS alone up to tap 15 and PMOS alone from tap 24, with both in between, where neither conducts well at slow
* lvt is safe off here because every switch terminal stays inside the window while hold is low
XMn0 t0 lo0 grp0 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ lvt, about 0.12 kOhm at 0.47 vdd at slow
XMn1 t1 lo1 grp0 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ lvt, about 0.12 kOhm at 0.47 vdd at slow
XMn2 t2 lo2 grp0 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ lvt, about 0.12 kOhm at 0.47 vdd at slow
XMn3 t3 lo3 grp0 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ lvt, about 0.12 kOhm at 0.47 vdd at slow
XMn4 t4 lo0 grp1 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ lvt, about 0.12 kOhm at 0.47 vdd at slow
XMn5 t5 lo1 grp1 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ lvt, about 0.12 kOhm at 0.47 vdd at slow
XMn6 t6 lo2 grp1 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ lvt, about 0.12 kOhm at 0.47 vdd at slow
XMn7 t7 lo3 grp1 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ lvt, about 0.12 kOhm at 0.47 vdd at slow
XMn8 t8 lo0 grp2 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ lvt, about 0.12 kOhm at 0.47 vdd at slow
XMn9 t9 lo1 grp2 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ lvt, about 0.12 kOhm at 0.47 vdd at slow
XMn10 t10 lo2 grp2 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ lvt, about 0.12 kOhm at 0.47 vdd at slow
XMn11 t11 lo3 grp2 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ lvt, about 0.12 kOhm at 0.47 vdd at slow
XMn12 t12 lo0 grp3 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ lvt, about 0.12 kOhm at 0.47 vdd at slow
XMn13 t13 lo1 grp3 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ lvt, about 0.12 kOhm at 0.47 vdd at slow
XMn14 t14 lo2 grp3 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ lvt, about 0.12 kOhm at 0.47 vdd at slow
XMn15 t15 lo3 grp3 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ lvt, about 0.12 kOhm at 0.47 vdd at slow
XMn16 t16 lo0 grp4 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ NMOS half of the pair, lvt
XMp16 t16 lob0 grp4 vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58  $ with the NMOS under 0.15 kOhm from 0.48 to 0.58 vdd at slow
XMn17 t17 lo1 grp4 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ NMOS half of the pair, lvt
XMp17 t17 lob1 grp4 vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58  $ with the NMOS under 0.15 kOhm from 0.48 to 0.58 vdd at slow
XMn18 t18 lo2 grp4 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ NMOS half of the pair, lvt
XMp18 t18 lob2 grp4 vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58  $ with the NMOS under 0.15 kOhm from 0.48 to 0.58 vdd at slow
XMn19 t19 lo3 grp4 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ NMOS half of the pair, lvt
XMp19 t19 lob3 grp4 vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58  $ with the NMOS under 0.15 kOhm from 0.48 to 0.58 vdd at slow
XMn20 t20 lo0 grp5 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ NMOS half of the pair, lvt
XMp20 t20 lob0 grp5 vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58  $ with the NMOS under 0.15 kOhm from 0.48 to 0.58 vdd at slow
XMn21 t21 lo1 grp5 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ NMOS half of the pair, lvt
XMp21 t21 lob1 grp5 vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58  $ with the NMOS under 0.15 kOhm from 0.48 to 0.58 vdd at slow
XMn22 t22 lo2 grp5 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ NMOS half of the pair, lvt
XMp22 t22 lob2 grp5 vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58  $ with the NMOS under 0.15 kOhm from 0.48 to 0.58 vdd at slow
XMn23 t23 lo3 grp5 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ NMOS half of the pair, lvt
XMp23 t23 lob3 grp5 vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58  $ with the NMOS under 0.15 kOhm from 0.48 to 0.58 vdd at slow
XMp24 t24 lob0 grp6 vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 ad=34.8 as=34.8 pd=240.58 ps=240.58  $ about 0.1 kOhm at 0.58 vdd at slow
XMp25 t25 lob1 grp6 vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 ad=34.8 as=34.8 pd=240.58 ps=240.58  $ about 0.1 kOhm at 0.58 vdd at slow
XMp26 t26 lob2 grp6 vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 ad=34.8 as=34.8 pd=240.58 ps=240.58  $ about 0.1 kOhm at 0.58 vdd at slow
XMp27 t27 lob3 grp6 vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 ad=34.8 as=34.8 pd=240.58 ps=240.58  $ about 0.1 kOhm at 0.58 vdd at slow
XMp28 t28 lob0 grp7 vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 ad=34.8 as=34.8 pd=240.58 ps=240.58  $ about 0.1 kOhm at 0.58 vdd at slow
XMp29 t29 lob1 grp7 vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 ad=34.8 as=34.8 pd=240.58 ps=240.58  $ about 0.1 kOhm at 0.58 vdd at slow
XMp30 t30 lob2 grp7 vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 ad=34.8 as=34.8 pd=240.58 ps=240.58  $ about 0.1 kOhm at 0.58 vdd at slow
XMp31 t31 lob3 grp7 vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 ad=34.8 as=34.8 pd=240.58 ps=240.58  $ about 0.1 kOhm at 0.58 vdd at slow

* second level, group nodes onto the bus, typed as the first level
XMgn0 grp0 hi0 bus vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ as the first level
XMgn1 grp1 hi1 bus vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ as the first level
XMgn2 grp2 hi2 bus vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ as the first level
XMgn3 grp3 hi3 bus vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ as the first level
XMgn4 grp4 hi4 bus vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ as the first level
XMgp4 grp4 hib4 bus vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58  $ as the first level
XMgn5 grp5 hi5 bus vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ as the first level
XMgp5 grp5 hib5 bus vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58  $ as the first level
XMgp6 grp6 hib6 bus vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 ad=34.8 as=34.8 pd=240.58 ps=240.58  $ as the first level
XMgp7 grp7 hib7 bus vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 ad=34.8 as=34.8 pd=240.58 ps=240.58  $ as the first level

* bus onto vint while hold is high
* the decoders stay live while hold is low, so the bus and group nodes rest on the parked string and stay still
XMhn bus hold vint vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58  $ under 70 Ohm over the window at slow
XMhp bus holdb vint vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 ad=46.4 as=46.4 pd=320.58 ps=320.58  $ under 70 Ohm over the window at slow

* vint onto vctrl while hold is high
XMcn vint hold vctrl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ small, vctrl carries only 1 pF
XMcp vint holdb vctrl vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ small, vctrl carries only 1 pF

* estimated wire loads, the group nodes and the bus run along their switch columns
Cwvir vir vss 2f
Cwvtop vtop vss 2f
Cwenb enb vss 2f
Cwholdb holdb vss 5f
Cwholdd holdd vss 5f
Cwholddb holddb vss 5f
Cwstop stop vss 3f
Cwsbot sbot vss 3f
Cwlo0 lo0 vss 5f
Cwlo1 lo1 vss 5f
Cwlo2 lo2 vss 5f
Cwlo3 lo3 vss 5f
Cwlob0 lob0 vss 5f
Cwlob1 lob1 vss 5f
Cwlob2 lob2 vss 5f
Cwlob3 lob3 vss 5f
Cwgrp0 grp0 vss 5f
Cwgrp1 grp1 vss 5f
Cwgrp2 grp2 vss 5f
Cwgrp3 grp3 vss 5f
Cwgrp4 grp4 vss 5f
Cwgrp5 grp5 vss 5f
Cwgrp6 grp6 vss 5f
Cwgrp7 grp7 vss 5f
Cwbus bus vss 10f
Cwvint vint vss 20f
.ends
