* extracted phasegen with a capacitor of no readable value
.subckt phasegen clk rstb ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 pcnt vdd vss
C0 zt1 vss high
.ends
