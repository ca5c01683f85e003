* schematic phasegen without wiring capacitors
.subckt phasegen clk rstb ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 pcnt vdd vss
X0 zt1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends
