* Thermometer-decoded MIM bank on one ring node
.subckt capbank node band2 band1 band0 vdd vss

* Unit j is switched in for every band below j. The loaded node stops swinging fully, so the frequency
* falls only as about C^-0.25 and the units grow geometrically to space the band tops evenly. The two
* largest units are above the series so that band 0 reaches below 512 MHz at the fast corner.

* decode band 0, NOR3
XP1A p1a band2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static decode, minimum
XP1B p1b band1 p1a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static decode, minimum
XP1C c1 band0 p1b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static decode, minimum
XN1A c1 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ static decode, minimum
XN1B c1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ static decode, minimum
XN1C c1 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ static decode, minimum

* decode band < 2, NOR2
XP2A p2a band2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static decode, minimum
XP2B c2 band1 p2a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static decode, minimum
XN2A c2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ static decode, minimum
XN2B c2 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ static decode, minimum

* decode band < 3, AOI21
XP3A p3a band2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static decode, minimum
XP3B c3 band1 p3a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static decode, minimum
XP3C c3 band0 p3a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static decode, minimum
XN3A c3 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ static decode, minimum
XN3B c3 band1 n3b vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ static decode, minimum
XN3C n3b band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ static decode, minimum

* decode band < 4, inverter
XP4 c4 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static decode, minimum
XN4 c4 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ static decode, minimum

* decode band < 5, OAI21
XP5A c5 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static decode, minimum
XP5B p5b band1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static decode, minimum
XP5C c5 band0 p5b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static decode, minimum
XN5A c5 band2 n5a vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ static decode, minimum
XN5B n5a band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ static decode, minimum
XN5C n5a band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ static decode, minimum

* decode band < 6, NAND2
XP6A c6 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static decode, minimum
XP6B c6 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static decode, minimum
XN6A c6 band2 n6a vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ static decode, minimum
XN6B n6a band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ static decode, minimum

* decode band < 7, NAND3
XP7A c7 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static decode, minimum
XP7B c7 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static decode, minimum
XP7C c7 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static decode, minimum
XN7A c7 band2 n7a vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ static decode, minimum
XN7B n7a band1 n7b vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ static decode, minimum
XN7C n7b band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ static decode, minimum

* switch the units to vss
* Each switch is sized for 45 ps or less with its unit, from about 1 kOhm um in triode.
XC1 node b1 sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ about 5000 fF, step from band 1 to band 0
XS1 b1 c1 vss vss sky130_fd_pr__nfet_01v8 w=112 l=0.15 nf=8 ad=16.24 as=20.3 pd=114.32 ps=142.9  $ about 9 Ohm, 45 ps with its unit
XC2 node b2 sky130_fd_pr__cap_mim_m3_1 w=34 l=34 $ about 2312 fF, step from band 2 to band 1
XS2 b2 c2 vss vss sky130_fd_pr__nfet_01v8 w=52 l=0.15 nf=4 ad=7.54 as=11.31 pd=53.16 ps=79.74  $ about 19 Ohm, 45 ps with its unit
XC3 node b3 sky130_fd_pr__cap_mim_m3_1 w=23.83 l=23.83 $ about 1150 fF, step from band 3 to band 2
XS3 b3 c3 vss vss sky130_fd_pr__nfet_01v8 w=29 l=0.15 nf=4 ad=4.205 as=6.308 pd=30.16 ps=45.24  $ about 34 Ohm, 39 ps with its unit
XC4 node b4 sky130_fd_pr__cap_mim_m3_1 w=18.82 l=18.82 $ about 720 fF, step from band 4 to band 3
XS4 b4 c4 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ about 50 Ohm, 36 ps with its unit
XC5 node b5 sky130_fd_pr__cap_mim_m3_1 w=15.02 l=15.02 $ about 460 fF, step from band 5 to band 4
XS5 b5 c5 vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16  $ about 71 Ohm, 33 ps with its unit
XC6 node b6 sky130_fd_pr__cap_mim_m3_1 w=11.68 l=11.68 $ about 280 fF, step from band 6 to band 5
XS6 b6 c6 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ about 100 Ohm, 28 ps with its unit
XC7 node b7 sky130_fd_pr__cap_mim_m3_1 w=7.91 l=7.91 $ about 130 fF, step from band 7 to band 6
XS7 b7 c7 vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16  $ about 143 Ohm, 19 ps with its unit

* bleed the switched-out units
* A unit that is switched out has no DC path on its bottom plate, so the plate would keep whatever charge the
* band change left on it and move the band by about 2 %. An NMOS across each MIM, on only while its unit is
* out, returns the plate to the ring node's level. The plate can only start below the node, so the NMOS sees
* its full gate drive then, and it carries only the small bottom-plate current once settled.
XO1 o1 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ complement of c1, minimum
XQ1 o1 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ complement of c1, minimum
XO2 o2 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as c1
XQ2 o2 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as c1
XO3 o3 c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as c1
XQ3 o3 c3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as c1
XO5 o5 c5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as c1
XQ5 o5 c5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as c1
XO6 o6 c6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as c1
XQ6 o6 c6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as c1
XO7 o7 c7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as c1
XQ7 o7 c7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as c1
XB1 node o1 b1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ settles its unit in about 10 ns at tt and 20 ns at slow, and the seven take 0.9 % off the band 7 top
XB2 node o2 b2 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98  $ scaled with its unit from unit 1
XB3 node o3 b3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, faster than unit 1
XB4 node band2 b4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ band2 is the complement of c4, minimum
XB5 node o5 b5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, faster than unit 1
XB6 node o6 b6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, faster than unit 1
XB7 node o7 b7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, faster than unit 1

* add the bottom plates
* The MIM model has no bottom-plate parasitic. Each met3 plate is estimated at 12.4 aF/um2 and 41 aF/um to substrate, with its wire to the switch.
Cbp1 b1 vss 40.2f $ 2500 um2 x 12.4 aF + 200 um x 41 aF + 1 fF wire
Cbp2 b2 vss 20.9f $ 1156 um2 x 12.4 aF + 136 um x 41 aF + 1 fF wire
Cbp3 b3 vss 11.9f $ 568 um2 x 12.4 aF + 95 um x 41 aF + 1 fF wire
Cbp4 b4 vss 8.5f $ 354 um2 x 12.4 aF + 75 um x 41 aF + 1 fF wire
Cbp5 b5 vss 6.3f $ 226 um2 x 12.4 aF + 60 um x 41 aF + 1 fF wire
Cbp6 b6 vss 4.6f $ 136 um2 x 12.4 aF + 47 um x 41 aF + 1 fF wire
Cbp7 b7 vss 3.1f $ 63 um2 x 12.4 aF + 32 um x 41 aF + 1 fF wire

* wire loads
Cwc1 c1 vss 1f $ decode line 1
Cwc2 c2 vss 1f $ decode line 2
Cwc3 c3 vss 1f $ decode line 3
Cwc4 c4 vss 1f $ decode line 4
Cwc5 c5 vss 1f $ decode line 5
Cwc6 c6 vss 1f $ decode line 6
Cwc7 c7 vss 1f $ decode line 7
Cwo1 o1 vss 1f $ bleed gate 1
Cwo2 o2 vss 1f $ bleed gate 2
Cwo3 o3 vss 1f $ bleed gate 3
Cwo5 o5 vss 1f $ bleed gate 5
Cwo6 o6 vss 1f $ bleed gate 6
Cwo7 o7 vss 1f $ bleed gate 7
Cwnode node vss 10f $ top plates spread over about 150 um
.ends capbank
