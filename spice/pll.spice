* Leyphase PLL
.subckt pll ref div_rstb pfd_rstb phase_rstb bias_en pump_en hold tap4 tap3 tap2 tap1 tap0 gear
+ icp3 icp2 icp1 icp0 band2 band1 band0 p3 p2 p1 p0
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 pcnt fb clk vctrl vint vdd vss

* bias and pump current reference
xbias bias_en ib_v2i ib_amp ib_ring vdd vss bias
xiref bias_en vir ib_amp pbias_cp nbias_cp vdd vss iref

* phase detector, pump and filter
xpfd ref fb pfd_rstb up upb dn dnb vdd vss pfd
xpump up upb dn dnb icp3 icp2 icp1 icp0 gear pump_en pbias_cp nbias_cp vctrl vdd vss pump
xfilter gear vctrl vint vdd vss loopfilter
xpreset bias_en hold tap4 tap3 tap2 tap1 tap0 vctrl vint vir vdd vss preset

* oscillator, feedback divider and phases
xvco bias_en vctrl band2 band1 band0 ib_v2i ib_amp ib_ring clk vdd vss vco
xdiv clk p3 p2 p1 p0 div_rstb fb vdd vss divider
xphase clk phase_rstb ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 pcnt vdd vss phasegen

* estimated wire loads between blocks
* The clock runs across the block to the divider and the counter, so it gets the longest wire.
Cwclk clk vss 8f
Cwfb fb vss 4f
Cwup up vss 3f
Cwupb upb vss 3f
Cwdn dn vss 3f
Cwdnb dnb vss 3f
Cwvctrl vctrl vss 5f
Cwvint vint vss 3f
Cwib1 ib_v2i vss 3f
Cwib2 ib_amp vss 5f
Cwib3 ib_ring vss 3f
Cwcp1 pbias_cp vss 3f
Cwcp2 nbias_cp vss 3f
Cwvir vir vss 2f
.ends
