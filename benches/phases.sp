Leyphase phases bench, ring clock through clkbuf into phasegen

.param tvco={1/fvco}
.param trelease={2*tvco}
.param tstart={trelease+11*tvco}
.param tstop={tstart+17*tvco}
.csparam tcycle={8*tvco}

* Supply each block on its own source
Vcb vdd_cb 0 {vdd}
Vpg vdd_pg 0 {vdd}
Vss vss 0 0

* Drive a ring-like clock, 0.1 vdd to 0.9 vdd, through the ring output resistance
* Start it at its low peak, because the operating point with every stage at mid-rail
* failed to converge at fast.
Vring ring_src vss sin({vdd/2} {0.4*vdd} {fvco} 0 0 -90)
Rring ring_src ring 2k
Cring ring vss 5f
Xclkbuf ring clk vdd_cb vss clkbuf

* Take clkbuf from its schematic where the configuration does not list it as a cell
.include $ROOT/spice/clkbuf.spice

* Load the clock with the divider input
Cdivider clk vss 20f

* Release reset through a resistor, after the first two clock edges have set the counter's reset state
Vrst rst_src vss pwl(0 0 {trelease} 0 {trelease+100p} {vdd})
Rrst rst_src rstb 5k

* Place the phase generator
Xphasegen clk rstb ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 pcnt vdd_pg vss phasegen

* Load each phase with 100 fF and pcnt with a counter input and its wire
Cph0 ph0 vss 100f
Cph1 ph1 vss 100f
Cph2 ph2 vss 100f
Cph3 ph3 vss 100f
Cph4 ph4 vss 100f
Cph5 ph5 vss 100f
Cph6 ph6 vss 100f
Cph7 ph7 vss 100f
Cpcnt pcnt vss 20f

* Write 17 periods from 11 periods after release. The counter starts 2.5 to 3.5 periods after release,
* and its first cycle ran up to 1.5 ps off the later ones in spacing (slow, 992 MHz, wiring doubled),
* so the window skips it. The outputs repeat every 8 periods and the post averages whole cycles, so one
* whole cycle of each phase gives the figures, and any 17 periods hold one.
* Hold the step to a 124th of the VCO period (8 ps at 992 MHz). A fixed 8 ps step moved no spacing by more
* than 0.03 ps and no duty by more than 0.002 % against 2 ps at 512 and 992 MHz (tt and slow). At 512 MHz
* the 16 ps step moved the spacing of one mismatch sample by 0.06 ps against 8 ps (tt, scratch run). At
* fast and 512 MHz it read the spacing up to 0.8 ps high against 2 ps, with as much scatter between cycles,
* where an 8 ps step read it 0.03 ps high.
.tran 2p {tstop} {tstart} {tvco/124}

.control
* Run, keeping only the vectors that are written or measured
set num_threads=1
option method=trap klu
save v(clk) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) i(vcb) i(vpg) v(vdd_cb) v(vdd_pg)
run

* Write the settled window
set wr_singlescale
set wr_vecnames
wrdata phases.txt v(clk) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)

* Print the supply power of clkbuf and phasegen over two whole output cycles
let tfirst = time[0]
let tlast = tfirst+2*tcycle
meas tran clkbuf_supply avg i(vcb) from=$&tfirst to=$&tlast
meas tran phasegen_supply avg i(vpg) from=$&tfirst to=$&tlast
let clkbuf_power_mw = -clkbuf_supply*v(vdd_cb)[0]*1e3
let phasegen_power_mw = -phasegen_supply*v(vdd_pg)[0]*1e3
print clkbuf_power_mw
print phasegen_power_mw

* Print the CPU time of the analyses
rusage time
.endc

.end
