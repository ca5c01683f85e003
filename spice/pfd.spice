* Tri-state phase-frequency detector
.subckt pfd ref fb rstb up upb dn dnb vdd vss

* arm UP while ref is low, set it on the ref edge
XMU1p ua_p rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ series reset device blocks the arming
XMU2p ua ref ua_p vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ arms within the low half of ref
XMU1n ua rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ disarms for the rest of the ref high phase
XMU3p uqb ua vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ clears the flop
XMU2n uqb ref uq_n vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ ref edge sets the flop
XMU3n uq_n ua vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ armed node gates the set
XMU4p uqb uq vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak keeper holds the cleared state for a whole reference period
XMU5p uq uqb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ output of the flop
XMU4n uq uqb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08  $ half of the PMOS

* split UP into up and upb
* An always-on pass gate stands in for one inverter, so both outputs see two stages.
XMU6p u1 uq vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18  $ matches the pass gate delay
XMU5n u1 uq vss vss sky130_fd_pr__nfet_01v8 w=0.47 l=0.15 ad=0.136 as=0.136 pd=1.52 ps=1.52  $ sets the rising-edge alignment
XMU7p up u1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ drives about 12 fF
XMU6n up u1 vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98  $ wider than the upb driver to align the falling edge
XMU7n uq vdd u2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ always on, delays like one inverter
XMU8p uq vss u2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ always on, delays like one inverter
XMU9p upb u2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ drives about 12 fF
XMU8n upb u2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ half of the PMOS

* pull the UP edges together
XMU10p u2 u1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ long channel keeps it weaker than the drivers
XMU9n u2 u1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak
XMU11p u1 u2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak
XMU10n u1 u2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak
XMU12p upb up vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ weak, pulls the two output edges together
XMU11n upb up vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ weak
XMU13p up upb vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ weak
XMU12n up upb vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ weak

* arm DN while fb is low, set it on the fb edge
XMD1p da_p rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ series reset device blocks the arming
XMD2p da fb da_p vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ arms within the low half of fb
XMD1n da rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ disarms for the rest of the fb high phase
XMD3p dqb da vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ clears the flop
XMD2n dqb fb dq_n vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ fb edge sets the flop
XMD3n dq_n da vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ armed node gates the set
XMD4p dqb dq vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak keeper holds the cleared state for a whole reference period
XMD5p dq dqb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ output of the flop
XMD4n dq dqb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08  $ half of the PMOS

* split DN into dn and dnb
XMD6p d1 dq vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18  $ matches the pass gate delay
XMD5n d1 dq vss vss sky130_fd_pr__nfet_01v8 w=0.47 l=0.15 ad=0.136 as=0.136 pd=1.52 ps=1.52  $ sets the rising-edge alignment
XMD7p dn d1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ drives about 12 fF
XMD6n dn d1 vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98  $ wider than the upb driver to align the falling edge
XMD7n dq vdd d2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ always on, delays like one inverter
XMD8p dq vss d2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ always on, delays like one inverter
XMD9p dnb d2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ drives about 12 fF
XMD8n dnb d2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ half of the PMOS

* pull the DN edges together
XMD10p d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ long channel keeps it weaker than the drivers
XMD9n d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak
XMD11p d1 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak
XMD10n d1 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak
XMD12p dnb dn vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ weak, pulls the two output edges together
XMD11n dnb dn vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ weak
XMD13p dn dnb vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ weak
XMD12n dn dnb vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ weak

* detect both flops set
* The NAND channel length centres the reset pulse in its 150 to 400 ps window
* across the corners.
XMR1p bothb uq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ NAND of the two flops, length centres the reset pulse
XMR2p bothb dq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ NAND of the two outputs
XMR1n bothb uq r_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ series pair
XMR2n r_n dq vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ series pair

* clear both flops, or hold them cleared while rstb is low
XMR5p rst bothb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ drives both disarm devices
XMR6p rst rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ holds the flops cleared while rstb is low
XMR5n rst bothb r2_n vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ series pair
XMR6n r2_n rstb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ series pair

* add estimated wire loads
Cwua ua vss 1f $ short local net
Cwuqb uqb vss 1f $ short local net
Cwuq uq vss 1.5f $ feeds both output paths
Cwu1 u1 vss 1f $ short local net
Cwu2 u2 vss 1f $ short local net
Cwda da vss 1f $ short local net
Cwdqb dqb vss 1f $ short local net
Cwdq dq vss 1.5f $ feeds both output paths
Cwd1 d1 vss 1f $ short local net
Cwd2 d2 vss 1f $ short local net
Cwbothb bothb vss 1f $ short local net
Cwrst rst vss 3f $ runs to both flops
.ends
