* Loop filter
.subckt loopfilter gear vctrl vint vdd vss

* gear control
* minimum inverter, static control line
XMgp gearb gear vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMgn gearb gear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* R = 33 kOhm as two 16.5 kOhm halves
* each segment w=1.41 l=22.7 is 5.5 kOhm at tt, the same segment as the iref resistor
XRa1 vctrl ra1 vss sky130_fd_pr__res_high_po w=1.41 l=22.7
XRa2 ra1 ra2 vss sky130_fd_pr__res_high_po w=1.41 l=22.7
XRa3 ra2 mid vss sky130_fd_pr__res_high_po w=1.41 l=22.7
XRb1 mid rb1 vss sky130_fd_pr__res_high_po w=1.41 l=22.7
XRb2 rb1 rb2 vss sky130_fd_pr__res_high_po w=1.41 l=22.7
XRb3 rb2 vint vss sky130_fd_pr__res_high_po w=1.41 l=22.7

* gear switch across the vint half
* sized for under 0.5 kOhm (3 % of the half) over the window at slow
* placed on the vint half so its junctions load C1, not C2
XMsn mid gear vint vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMsp mid gearb vint vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* dummies on vint, each the size of its switch and driven from the other phase
* The switch's channel and overlap charge at the gear edge left up to 22 fC net on C1 and C2 (fast, 0.6 V),
* a step of the integrator that moved the phase error by about 80 ps after the drop. The dummies take it back
* to within 0.5 fC over the window at tt, slow and fast. Half-size dummies on both sides left more on vctrl.
XMdn vint gearb vint vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMdp vint gear vint vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* C1 = 50 pF integrator, four 12.5 pF plates
XC1a vint vss sky130_fd_pr__cap_mim_m3_1 w=79 l=79
XC1b vint vss sky130_fd_pr__cap_mim_m3_1 w=79 l=79
XC1c vint vss sky130_fd_pr__cap_mim_m3_1 w=79 l=79
XC1d vint vss sky130_fd_pr__cap_mim_m3_1 w=79 l=79

* C2 = 1 pF ripple capacitor
XC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* wire loads
Cwgear gearb vss 1f
Cwmid mid vss 3f
.ends
