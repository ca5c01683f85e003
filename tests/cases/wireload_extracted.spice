* extracted phasegen with three wiring capacitors and its supply capacitor
.subckt clkbuf in out vdd vss
Cload ph0 vss 100f
.ends
.subckt phasegen clk rstb ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 pcnt vdd vss
X0 xstage1_zt1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
C0 xstage1_zt1 vss 2f
C1 ph0 vss 0.12fF
C2 ph1 ph0 5e-17
C3 vdd vss 479f
.ends
