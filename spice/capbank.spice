* Binary MIM bank on one ring node
.subckt capbank node band2 band1 band0 vdd vss

* invert the band bits, a low bit connects its capacitors
XPB2 sel2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static select, minimum
XNB2 sel2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ static select, minimum
XPB1 sel1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static select, minimum
XNB1 sel1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ static select, minimum
XPB0 sel0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static select, minimum
XNB0 sel0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ static select, minimum

* preload the node
XCF node vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ preload, about 10 fF

* bit 2, four units
XC2A node bot2 sky130_fd_pr__cap_mim_m3_1 w=11.7 l=11.7 $ unit of about 280 fF
XC2B node bot2 sky130_fd_pr__cap_mim_m3_1 w=11.7 l=11.7 $ unit
XC2C node bot2 sky130_fd_pr__cap_mim_m3_1 w=11.7 l=11.7 $ unit
XC2D node bot2 sky130_fd_pr__cap_mim_m3_1 w=11.7 l=11.7 $ unit
XS2 bot2 sel2 vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9  $ 4x the unit switch

* bit 1, two units
XC1A node bot1 sky130_fd_pr__cap_mim_m3_1 w=11.7 l=11.7 $ unit
XC1B node bot1 sky130_fd_pr__cap_mim_m3_1 w=11.7 l=11.7 $ unit
XS1 bot1 sel1 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74  $ 2x the unit switch

* bit 0, one unit
XC0A node bot0 sky130_fd_pr__cap_mim_m3_1 w=11.7 l=11.7 $ unit
XS0 bot0 sel0 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16  $ about 0.15 kOhm, well under the stage delay with 280 fF

* wire loads
Cwb2 bot2 vss 2f $ bottom plates and switch of bit 2
Cwb1 bot1 vss 1f $ bottom plates and switch of bit 1
Cwb0 bot0 vss 1f $ bottom plate and switch of bit 0
Cwnode node vss 3f $ top plates spread along the bank
.ends capbank
