Leyphase power-down bench, whole pll cleared from lock

* The logic clears bias_en, pump_en and phase_rstb 0.5 ns after the reference edge at tedge, sets the
* tap to its top code, then holds the divider on the next rising edge and the pfd on the falling edge
* after it. N, band and pump code stay as in lock at 992 MHz at tt.
.param tref=31.25n tedge=9.5n tout=0.5n
.param toff={tedge+tout} tdiv={tedge+tref+tout} tpfd={tedge+1.5*tref+tout}
.param tstop={toff+400n}
.csparam toff={toff} tstop={tstop}

* Take the parent levels from their schematics, the leaf cells come from the configuration
.include $ROOT/spice/vco.spice
.include $ROOT/spice/divider.spice
.include $ROOT/spice/pll.spice

* Supply the IP alone from vsupply
Vsupply vdd 0 {vdd}

* Drive the reference through a source resistance, first edge at tedge
Vref ref_drive 0 pulse(0 {vdd} {tedge} 100p 100p {0.5*tref-100p} {tref})
Rref ref_drive ref 200

* Drive the logic outputs through 1 kOhm
Vbias bias_en_drive 0 pwl(0 {vdd} {toff} {vdd} {toff+100p} 0)
Rbias bias_en_drive bias_en 1k
Vpump pump_en_drive 0 pwl(0 {vdd} {toff} {vdd} {toff+100p} 0)
Rpump pump_en_drive pump_en 1k
Vphase phase_rstb_drive 0 pwl(0 {vdd} {toff} {vdd} {toff+100p} 0)
Rphase phase_rstb_drive phase_rstb 1k
Vdiv div_rstb_drive 0 pwl(0 {vdd} {tdiv} {vdd} {tdiv+100p} 0)
Rdiv div_rstb_drive div_rstb 1k
Vpfd pfd_rstb_drive 0 pwl(0 {vdd} {tpfd} {vdd} {tpfd+100p} 0)
Rpfd pfd_rstb_drive pfd_rstb 1k

* Step the tap from 16 to 31 at toff, hold and gear low
Vtap tap_drive 0 pwl(0 0 {toff} 0 {toff+100p} {vdd})
Vhigh high 0 {vdd}
Vlow low 0 0
Rtap4 high tap4 1k
Rtap3 tap_drive tap3 1k
Rtap2 tap_drive tap2 1k
Rtap1 tap_drive tap1 1k
Rtap0 tap_drive tap0 1k
Rhold low hold 1k
Rgear low gear 1k

* Set N = 31, band 3 and pump code 8
Rp3 high p3 1k
Rp2 high p2 1k
Rp1 high p1 1k
Rp0 high p0 1k
Rband2 low band2 1k
Rband1 high band1 1k
Rband0 high band0 1k
Ricp3 high icp3 1k
Ricp2 low icp2 1k
Ricp1 low icp1 1k
Ricp0 low icp0 1k

* Place the pll and load its phases as the ADC does
Xpll ref div_rstb pfd_rstb phase_rstb bias_en pump_en hold tap4 tap3 tap2 tap1 tap0 gear
+ icp3 icp2 icp1 icp0 band2 band1 band0 p3 p2 p1 p0
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 pcnt fb clk vctrl vint vdd 0 pll
Cph0 ph0 0 100f
Cph1 ph1 0 100f
Cph2 ph2 0 100f
Cph3 ph3 0 100f
Cph4 ph4 0 100f
Cph5 ph5 0 100f
Cph6 ph6 0 100f
Cph7 ph7 0 100f
Cpcnt pcnt 0 5f

* Start with the filter charged and the ring kicked
.ic v(vint)=1.1 v(vctrl)=1.1 v(xpll.xvco.n1)=0

* Bound the step at 100 ps. The bench reads only the last clk edge and the supply current, and no frequency,
* and the ring stops within 20 ns of the fall. Against a 20 ps bound the last edge moved by at most 1.1 ns and
* the current by under 0.5 % at tt, slow and fast, for 40 % less CPU.
.tran 20p {tstop} 0 100p

.control
set num_threads=1
option method=trap klu
echo powerdown bench: running the transient
run
let vh = 0.5*v(vdd)[0]

* check that the ring ran before the fall
meas tran trun when v(clk)=$&vh rise=3
let clock_ran = trun lt toff

* time the last clk edge from the fall of bias_en
* A clock that stopped before toff gives a negative time, which the row rejects.
meas tran tlast when v(clk)=$&vh cross=LAST
let powerdown_last_edge_ns = (tlast - toff)*1e9
if clock_ran = 0
  let powerdown_last_edge_ns = 1e6
end
echo powerdown_last_edge_ns = $&powerdown_last_edge_ns

* read the supply current over the last 10 ns
let tfrom = tstop - 10e-9
meas tran isupply avg i(vsupply) from=$&tfrom to=$&tstop
let powerdown_current_ua = -isupply*1e6
echo powerdown_current_ua = $&powerdown_current_ua

* report the filter that the off state must keep
meas tran vctrl_end_v find v(vctrl) at=$&tstop
meas tran vint_end_v find v(vint) at=$&tstop

* Print the CPU time of the analyses
rusage time
.endc

.end
